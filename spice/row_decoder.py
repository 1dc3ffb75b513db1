#!/usr/bin/env python3
"""Types out spice/row_decoder.sp: 2+2 predecode, then a NAND3 and a driver for every SL and WL."""

import sys
from pathlib import Path

ROWS = 16

# predecode and enable lines: 40 um along the rows at about 0.15 fF/um
LINE_FF = 6


def main(path):
    lines = [
        "* row_decoder: 2+2 predecode, a NAND3 and a driver for every SL and WL",
        "* Typed out by spice/row_decoder.py; edit that script, not this file.",
        "",
        ".subckt row_decoder A0 A1 A2 A3 SEL_EN WL_EN",
        "+ " + " ".join(f"SL{r}" for r in range(ROWS)),
        "+ " + " ".join(f"WL{r}" for r in range(ROWS)),
        "+ VDD VSS",
        "",
        "* address complements",
    ]
    lines += [f"xa{k}_inv A{k} a{k}_n VDD VSS inv" for k in range(4)]

    for name, low_bit, high_bit, title in (("low", 0, 1, "A1:A0"), ("high", 2, 3, "A3:A2")):
        lines += ["", f"* {name} predecode from {title}"]
        for k in range(4):
            a = f"A{low_bit}" if k & 1 else f"a{low_bit}_n"
            b = f"A{high_bit}" if k & 2 else f"a{high_bit}_n"
            lines.append(f"x{name}{k} {a} {b} {name}{k}_n VDD VSS nand2")
            lines.append(f"x{name}{k}_inv {name}{k}_n {name}{k} VDD VSS inv")

    lines += ["",
              "* predecode and enable lines run 40 um along the rows at about 0.15 fF/um,",
              "* and their 18 ohm is too small to matter"]
    for name in ("low", "high"):
        lines += [f"c{name}{k} {name}{k} VSS {LINE_FF}f" for k in range(4)]
    lines += [f"csel_en SEL_EN VSS {LINE_FF}f", f"cwl_en WL_EN VSS {LINE_FF}f"]

    lines += ["",
              "* row gates and drivers",
              "* SEL_EN arrives with the address, so the old row's SL can pulse for about",
              "* 0.2 ns while the predecode settles. WL_EN comes a phase later and cannot."]
    for r in range(ROWS):
        low, high = f"low{r % 4}", f"high{r // 4}"
        lines += [f"xsl{r}_nand {low} {high} SEL_EN sl{r}_n VDD VSS nand3",
                  f"xsl{r} sl{r}_n SL{r} VDD VSS sl_driver",
                  f"xwl{r}_nand {low} {high} WL_EN wl{r}_n VDD VSS nand3",
                  f"xwl{r} wl{r}_n WL{r} VDD VSS wl_driver",
                  ""]
    lines.append(".ends row_decoder")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "spice/row_decoder.sp")
