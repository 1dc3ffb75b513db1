#!/usr/bin/env python3
"""Types out the gates and row drivers of the decoder, schematic and symbol each."""

import sys
HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NOTE = "T {Typed out by xschem/logic_cells.py; edit that script, not this file} -400 -380 0 0 0.2 0.2 {}"

def sch(path, devices, ports, notes):
    lines = [HDR.rstrip("\n"), NOTE]
    for text, x, y in notes:
        lines.append("T {%s} %d %d 0 0 0.25 0.25 {}" % (text, x, y))
    n = 0
    for kind, name, x, y, w, l, ng, g, d, s, b in devices:
        lines.append("C {sg13g2_pr/sg13_lv_%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=sg13_lv_%s spiceprefix=X}"
                     % (kind, x, y, name, l, w, ng, kind))
        top, bottom = (s, d) if kind == "pmos" else (d, s)
        for px, py, net, rot in ((x - 20, y, g, "0 0"), (x + 20, y - 30, top, "0 1"),
                                 (x + 20, y, b, "0 1"), (x + 20, y + 30, bottom, "0 1")):
            n += 1
            lines.append("C {lab_pin.sym} %d %d %s {name=l%d lab=%s}" % (px, py, rot, n, net))
    y = -300
    for i, (net, kind) in enumerate(ports):
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[kind]
        lines.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (sym, y + 30 * i, i + 1, net))
    open(path, "w").write("\n".join(lines) + "\n")

def sym(path, ports, label):
    ins = [p for p, k in ports if k == "in"]
    h = max(2, len(ins)) * 20 + 20
    top, bot = -h // 2 // 10 * 10, h // 2 // 10 * 10
    top = min(top, -30); bot = max(bot, 30)
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    out += ["L 4 -40 %d 40 %d {}" % (top, top), "L 4 -40 %d 40 %d {}" % (bot, bot),
            "L 4 -40 %d -40 %d {}" % (top, bot), "L 4 40 %d 40 %d {}" % (top, bot)]
    boxes, texts = [], []
    y0 = -(len(ins) - 1) * 10
    yi = [y0 + 20 * i for i in range(len(ins))]
    for p, k in ports:
        if k == "in":
            y = yi.pop(0)
            out.append("L 4 -60 %d -40 %d {}" % (y, y))
            boxes.append("B 5 -62.5 %.1f -57.5 %.1f {name=%s dir=in}" % (y - 2.5, y + 2.5, p))
            texts.append("T {%s} -36 %d 0 0 0.2 0.2 {}" % (p, y - 6))
        elif k == "out":
            out.append("L 4 40 0 60 0 {}")
            boxes.append("B 5 57.5 -2.5 62.5 2.5 {name=%s dir=out}" % p)
            texts.append("T {%s} 36 -6 0 1 0.2 0.2 {}" % p)
        elif p == "VDD":
            out.append("L 4 0 %d 0 %d {}" % (top - 20, top))
            boxes.append("B 5 -2.5 %.1f 2.5 %.1f {name=VDD dir=inout}" % (top - 22.5, top - 17.5))
        else:
            out.append("L 4 0 %d 0 %d {}" % (bot, bot + 20))
            boxes.append("B 5 -2.5 %.1f 2.5 %.1f {name=VSS dir=inout}" % (bot + 17.5, bot + 22.5))
    out += boxes + texts
    out.append("T {%s} -20 -6 0 0 0.2 0.2 {}" % label)
    out.append("T {@symname} -40 %d 0 0 0.2 0.2 {}" % (top - 45))
    out.append("T {@name} -40 %d 0 0 0.2 0.2 {}" % (bot + 25))
    out.append("T {Typed out by xschem/logic_cells.py} -40 %d 0 0 0.1 0.1 {}" % (bot + 45))
    open(path, "w").write("\n".join(out) + "\n")


P1 = [("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")]
P2 = [("A", "in"), ("B", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")]
P3 = [("A", "in"), ("B", "in"), ("C", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")]


def main(folder):
    sch(folder + "nand2.sch", [
        ("pmos", "M1", 0, -60, "0.30u", "0.25u", 1, "A", "Y", "VDD", "VDD"),
        ("pmos", "M2", 200, -60, "0.30u", "0.25u", 1, "B", "Y", "VDD", "VDD"),
        ("nmos", "M3", 0, 60, "0.30u", "0.13u", 1, "B", "Y", "mid", "VSS"),
        ("nmos", "M4", 0, 180, "0.30u", "0.13u", 1, "A", "mid", "VSS", "VSS"),
    ], P2, [("long pull-ups: one NAND2 a group is low in idle", 60, -160),
            ("2x width for the series pair", 60, 240)])
    sym(folder + "nand2.sym", P2, "&")

    # C nearest the output, since the enables arrive last
    sch(folder + "nand3.sch", [
        ("pmos", "M1", 0, -60, "0.15u", "0.13u", 1, "A", "Y", "VDD", "VDD"),
        ("pmos", "M2", 200, -60, "0.15u", "0.13u", 1, "B", "Y", "VDD", "VDD"),
        ("pmos", "M3", 400, -60, "0.3u", "0.13u", 1, "C", "Y", "VDD", "VDD"),
        ("nmos", "M4", 0, 60, "0.45u", "0.13u", 1, "C", "Y", "mid_c", "VSS"),
        ("nmos", "M5", 0, 180, "0.45u", "0.13u", 1, "B", "mid_c", "mid_b", "VSS"),
        ("nmos", "M6", 0, 300, "0.45u", "0.13u", 1, "A", "mid_b", "VSS", "VSS"),
    ], P3, [("on in idle, so minimum length", 60, -160),
            ("narrow stack: leaks in idle, enable nearest Y", 60, 360)])
    sym(folder + "nand3.sym", P3, "&")

    drivers = (
        ("sl_driver", ("0.8u", "0.35u", "long pull-up: off in idle, 13 fF load"),
         ("0.3u", "0.13u", "holds SL low")),
        ("wl_driver", ("2.8u", "0.35u", "long pull-up: off in idle, 42 fF word line, wide for the split at SAE"),
         ("0.6u", "0.13u", "word line fall")),
        ("inv", ("0.6u", "0.25u", "long pull-up: low idle leakage"),
         ("0.15u", "0.13u", "minimum width")),
    )
    for cell, (pw, pl, pnote), (nw, nl, nnote) in drivers:
        sch(folder + cell + ".sch", [
            ("pmos", "M1", 0, -60, pw, pl, 1, "A", "Y", "VDD", "VDD"),
            ("nmos", "M2", 0, 60, nw, nl, 1, "A", "Y", "VSS", "VSS"),
        ], P1, [(pnote, 60, -130), (nnote, 60, 60)])
        if cell != "inv":
            sym(folder + cell + ".sym", P1, "drv")


if __name__ == "__main__":
    main((sys.argv[1] if len(sys.argv) > 1 else "xschem") + "/")
