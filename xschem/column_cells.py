#!/usr/bin/env python3
"""Types out the write driver, sense amplifier and output latch, schematic and symbol each."""

import sys

HDR = ("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
       "T {Typed out by xschem/column_cells.py; edit that script, not this file} -400 -380 0 0 0.2 0.2 {}\n")

def sch(devices, ports):
    notes, comps = [], []
    k = 1
    for name, kind, x, y, w, l, g, d, s, b, note in devices:
        notes.append(f"T {{{note}}} {x + 140} {y - 10} 0 0 0.25 0.25 {{}}")
        comps.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 "
                     f"{{name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_{kind} spiceprefix=X}}")
        upper, lower = (s, d) if kind == "pmos" else (d, s)
        for px, py, rot, lab in ((x - 20, y, "0 0", g), (x + 20, y - 30, "0 1", upper),
                                 (x + 20, y, "0 1", b), (x + 20, y + 30, "0 1", lower)):
            comps.append(f"C {{lab_pin.sym}} {px} {py} {rot} {{name=l{k} lab={lab}}}")
            k += 1
    p = 1
    for i, (kind, lab) in enumerate(ports):
        comps.append(f"C {{{kind}.sym}} -400 {-300 + 30 * i} 0 0 {{name=p{p} lab={lab}}}")
        p += 1
    return HDR + "\n".join(notes + comps) + "\n"

def sym(left, right, top, bottom, label_w=60):
    # pins on a box; left/right lists of (name, dir); top/bottom likewise
    n = max(len(left), len(right), 1)
    h = 20 * n + 20
    hw = max(label_w, 20 * max(len(top), len(bottom)) + 20)
    y0 = -h // 2
    y0 -= y0 % 20 if y0 % 20 else 0
    lines, boxes, texts = [], [], []
    top_y, bot_y = -h // 2 // 20 * 20, (h // 2 + 19) // 20 * 20
    lines += [f"L 4 {-hw} {top_y} {hw} {top_y} {{}}", f"L 4 {-hw} {bot_y} {hw} {bot_y} {{}}",
              f"L 4 {-hw} {top_y} {-hw} {bot_y} {{}}", f"L 4 {hw} {top_y} {hw} {bot_y} {{}}"]
    pins = []
    for i, (nm, dr) in enumerate(left):
        y = top_y + 20 + 20 * i
        lines.append(f"L 4 {-hw - 20} {y} {-hw} {y} {{}}")
        pins.append((nm, dr, -hw - 20, y))
        texts.append(f"T {{{nm}}} {-hw + 4} {y - 6} 0 0 0.2 0.2 {{}}")
    for i, (nm, dr) in enumerate(right):
        y = top_y + 20 + 20 * i
        lines.append(f"L 4 {hw} {y} {hw + 20} {y} {{}}")
        pins.append((nm, dr, hw + 20, y))
        texts.append(f"T {{{nm}}} {hw - 4} {y - 6} 0 1 0.2 0.2 {{}}")
    for i, (nm, dr) in enumerate(top):
        x = -hw + 40 + 40 * i
        lines.append(f"L 4 {x} {top_y - 20} {x} {top_y} {{}}")
        pins.append((nm, dr, x, top_y - 20))
        texts.append(f"T {{{nm}}} {x - 8} {top_y + 4} 0 0 0.2 0.2 {{}}")
    for i, (nm, dr) in enumerate(bottom):
        x = -hw + 40 + 40 * i
        lines.append(f"L 4 {x} {bot_y} {x} {bot_y + 20} {{}}")
        pins.append((nm, dr, x, bot_y + 20))
        texts.append(f"T {{{nm}}} {x - 8} {bot_y - 16} 0 0 0.2 0.2 {{}}")
    return pins, lines, texts, top_y, bot_y, hw

def write_sym(path, order, left, right, top, bottom):
    pins, lines, texts, top_y, bot_y, hw = sym(left, right, top, bottom)
    where = {nm: (dr, x, y) for nm, dr, x, y in pins}
    boxes = []
    for nm in order:
        dr, x, y = where[nm]
        boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={nm} dir={dr}}}")
    out = ("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\n"
           "format=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n")
    out += "\n".join(lines + boxes + texts)
    out += f"\nT {{@symname}} {-hw} {top_y - 40} 0 0 0.2 0.2 {{}}\nT {{@name}} {-hw} {bot_y + 25} 0 0 0.2 0.2 {{}}\n"
    out += f"T {{Typed out by xschem/column_cells.py}} {-hw} {bot_y + 45} 0 0 0.1 0.1 {{}}\n"
    open(path, "w").write(out)


def main(folder):
    wd = [
        ("M1", "pmos", 0, -200, "0.15u", "0.5u", "D", "d_n", "VDD", "VDD", "long: low idle leakage, a phase to settle"),
        ("M2", "nmos", 0, 0, "0.15u", "0.13u", "D", "d_n", "VSS", "VSS", "minimum size"),
        ("M3", "nmos", 600, -200, "0.6u", "0.13u", "WEN", "BL", "bl_enable", "VSS", "enable next to BL: D never loads a bitline"),
        ("M4", "nmos", 600, 0, "0.6u", "0.13u", "WEN", "bl_enable", "bl_data", "VSS", "second enable: two off devices leak a quarter"),
        ("M5", "nmos", 600, 200, "0.6u", "0.13u", "d_n", "bl_data", "VSS", "VSS", "stack empties BL in 0.5 ns at ss_cold"),
        ("M6", "nmos", 1200, -200, "0.6u", "0.13u", "WEN", "BLB", "blb_enable", "VSS", "as M3"),
        ("M7", "nmos", 1200, 0, "0.6u", "0.13u", "WEN", "blb_enable", "blb_data", "VSS", "as M4"),
        ("M8", "nmos", 1200, 200, "0.6u", "0.13u", "D", "blb_data", "VSS", "VSS", "as M5"),
    ]
    open(folder + "write_driver.sch", "w").write(sch(wd, [
        ("iopin", "BL"), ("iopin", "BLB"), ("ipin", "D"), ("ipin", "WEN"), ("iopin", "VDD"), ("iopin", "VSS")]))
    write_sym(folder + "write_driver.sym", ["BL", "BLB", "D", "WEN", "VDD", "VSS"],
              [("D", "in"), ("WEN", "in")], [], [("BL", "inout"), ("BLB", "inout"), ("VDD", "inout")],
              [("VSS", "inout")])

    sa = [
        ("M1", "nmos", 0, 400, "1.5u", "0.13u", "SAE", "tail", "VSS", "VSS", "single tail: a stack costs 50 ps at ss_cold"),
        ("M2", "nmos", 0, 200, "2.4u", "0.18u", "BL", "x_bl", "tail", "VSS", "input pair: 0.43 um2, 8 mV sigma of the pair"),
        ("M3", "nmos", 600, 200, "2.4u", "0.18u", "BLB", "x_blb", "tail", "VSS", "matched to M2"),
        ("M4", "nmos", 0, 0, "1.6u", "0.26u", "OUT", "OUTB", "x_bl", "VSS", "long: its mismatch reaches the input amplified"),
        ("M5", "nmos", 600, 0, "1.6u", "0.26u", "OUTB", "OUT", "x_blb", "VSS", "matched to M4"),
        ("M6", "pmos", 0, -200, "0.5u", "0.13u", "OUT", "OUTB", "VDD", "VDD", "restores the losing side"),
        ("M7", "pmos", 600, -200, "0.5u", "0.13u", "OUTB", "OUT", "VDD", "VDD", "restores the losing side"),
        ("M8", "pmos", 1200, -200, "0.3u", "0.13u", "SAE", "OUTB", "VDD", "VDD", "output reset"),
        ("M9", "pmos", 1800, -200, "0.3u", "0.13u", "SAE", "OUT", "VDD", "VDD", "output reset"),
        ("M10", "pmos", 1200, 200, "0.15u", "0.13u", "SAE", "x_bl", "VDD", "VDD", "clears the last decision"),
        ("M11", "pmos", 1800, 200, "0.15u", "0.13u", "SAE", "x_blb", "VDD", "VDD", "clears the last decision"),
    ]
    open(folder + "sense_amp.sch", "w").write(sch(sa, [
        ("ipin", "BL"), ("ipin", "BLB"), ("ipin", "SAE"), ("opin", "OUT"), ("opin", "OUTB"),
        ("iopin", "VDD"), ("iopin", "VSS")]))
    write_sym(folder + "sense_amp.sym", ["BL", "BLB", "SAE", "OUT", "OUTB", "VDD", "VSS"],
              [("SAE", "in")], [("OUT", "out"), ("OUTB", "out")], [("BL", "in"), ("BLB", "in"), ("VDD", "inout")],
              [("VSS", "inout")])

    lat = [
        ("M1", "pmos", 0, -200, "0.8u", "0.2u", "S_N", "Q", "VDD", "VDD", "drives the output wire, 0.2 um for idle leakage"),
        ("M2", "pmos", 600, -200, "0.15u", "0.3u", "qb", "Q", "VDD", "VDD", "hold only"),
        ("M3", "nmos", 0, 0, "0.8u", "0.13u", "qb", "Q", "q_stack", "VSS", "late input next to Q"),
        ("M4", "nmos", 0, 200, "0.8u", "0.13u", "S_N", "q_stack", "VSS", "VSS", "drives the output wire"),
        ("M5", "pmos", 1200, -200, "0.8u", "0.2u", "R_N", "qb", "VDD", "VDD", "as M1: equal loads on OUT and OUTB"),
        ("M6", "pmos", 1800, -200, "0.15u", "0.3u", "Q", "qb", "VDD", "VDD", "hold only"),
        ("M7", "nmos", 1200, 0, "0.15u", "0.13u", "Q", "qb", "qb_stack", "VSS", "minimum: light load on Q"),
        ("M8", "nmos", 1200, 200, "0.8u", "0.13u", "R_N", "qb_stack", "VSS", "VSS", "as M4: equal loads on OUT and OUTB"),
    ]
    open(folder + "out_latch.sch", "w").write(sch(lat, [
        ("ipin", "S_N"), ("ipin", "R_N"), ("opin", "Q"), ("iopin", "VDD"), ("iopin", "VSS")]))
    write_sym(folder + "out_latch.sym", ["S_N", "R_N", "Q", "VDD", "VSS"],
              [("S_N", "in"), ("R_N", "in")], [("Q", "out")], [("VDD", "inout")], [("VSS", "inout")])


if __name__ == "__main__":
    main((sys.argv[1] if len(sys.argv) > 1 else "xschem") + "/")
