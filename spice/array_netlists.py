#!/usr/bin/env python3
"""Types out spice/sram_row.sp and spice/sram_array.sp from the wire estimates below."""

import sys
from pathlib import Path

CELLS = 16
ROWS = 16

# Metal3 row lines and Metal2 bitlines, 0.2 um wide on a 2.5 um pitch:
# 0.088 ohm/sq and about 0.53 fF/um with both neighbours
SEGMENT_OHM = 1.1
SEGMENT_FF = 1.3
BITLINE_TAP_OHM = 26
SOURCE_TAP_OHM = 35
FOOTER_VSS_OHM = 4.5

ROW_HEADER = """\
* sram_row: 16 cells on one source line, footer and clamp at the word-line driver end
* Typed out by spice/array_netlists.py; edit that script, not this file.

* Wire estimates for a 40 um row at a 2.5 um cell pitch. WL, SRC and the row's
* VSS run on Metal3, 0.2 um wide at 0.21 um spacing: 0.088 ohm/sq gives 1.1 ohm
* a cell (17.6 ohm end to end), and the kit's Magic extraction rules give about
* 0.53 fF/um with both neighbours, 1.3 fF a cell. Each cell reaches SRC through
* Cont, Via1 and Via2 (35 ohm) and its bitlines through Cont and Via1 (26 ohm).
* The footer source reaches VSS through four Via1-Via2 stacks (4.5 ohm).
"""

ARRAY_HEADER = """\
* sram_array: 16 rows on shared bitlines, xr0 beside the column periphery
* Typed out by spice/array_netlists.py; edit that script, not this file.

* Bitlines run 40 um on Metal2 across the rows, 2.5 um a row, 0.2 um wide:
* 1.1 ohm and 1.3 fF a row (0.53 fF/um from the kit's Magic extraction rules).
"""


def ports(prefix, count):
    return " ".join(f"{prefix}{k}" for k in range(count))


def row():
    lines = [ROW_HEADER,
             f".subckt sram_row {ports('BL', CELLS)}",
             f"+ {ports('BLB', CELLS)}",
             "+ WL SL VDD VSS",
             "",
             "* footer and clamp",
             "xf src SL vss_ft row_footer",
             f"rft vss_ft VSS {FOOTER_VSS_OHM}",
             "",
             "* word line"]
    for k in range(CELLS):
        lines.append(f"rwl{k} {'WL' if k == 0 else f'wl{k - 1}'} wl{k} {SEGMENT_OHM}")
    for k in range(CELLS):
        lines.append(f"cwl{k} wl{k} VSS {SEGMENT_FF}f")

    lines += ["", "* source line, src at the footer"]
    source = ["src"] + [f"src_l{k}" for k in range(1, CELLS)]
    for k in range(1, CELLS):
        lines.append(f"rsl{k} {source[k - 1]} {source[k]} {SEGMENT_OHM}")
    for k in range(CELLS):
        lines.append(f"csl{k} {source[k]} VSS {SEGMENT_FF}f")

    lines += ["", "* VSS line"]
    for k in range(CELLS):
        lines.append(f"rvl{k} {'VSS' if k == 0 else f'vss{k - 1}'} vss{k} {SEGMENT_OHM}")
    for k in range(CELLS):
        lines.append(f"cvl{k} vss{k} VSS {SEGMENT_FF}f")

    lines += ["", "* cells, xc0 beside the footer"]
    for k in range(CELLS):
        cell_source = "src_far" if k == CELLS - 1 else f"src_c{k}"
        lines += [f"rbl{k} BL{k} bl_c{k} {BITLINE_TAP_OHM}",
                  f"rblb{k} BLB{k} blb_c{k} {BITLINE_TAP_OHM}",
                  f"rsc{k} {source[k]} {cell_source} {SOURCE_TAP_OHM}",
                  f"xc{k} bl_c{k} blb_c{k} wl{k} {cell_source} VDD vss{k} sram_cell",
                  ""]
    lines.append(".ends sram_row")
    return "\n".join(lines) + "\n"


def array():
    lines = [ARRAY_HEADER,
             f".subckt sram_array {ports('BL', CELLS)}",
             f"+ {ports('BLB', CELLS)}",
             f"+ {ports('WL', ROWS)}",
             f"+ {ports('SL', ROWS)}",
             "+ VDD VSS",
             ""]
    for c in range(CELLS):
        lines.append(f"* column {c}")
        for line in ("bl", "blb"):
            for r in range(ROWS):
                start = f"{line.upper()}{c}" if r == 0 else f"{line}{c}_{r - 1}"
                lines.append(f"r{line}{c}_{r} {start} {line}{c}_{r} {SEGMENT_OHM}")
                lines.append(f"c{line}{c}_{r} {line}{c}_{r} VSS {SEGMENT_FF}f")
        lines.append("")
    for r in range(ROWS):
        lines += [f"xr{r} " + " ".join(f"bl{c}_{r}" for c in range(CELLS)),
                  "+ " + " ".join(f"blb{c}_{r}" for c in range(CELLS)),
                  f"+ WL{r} SL{r} VDD VSS sram_row",
                  ""]
    lines.append(".ends sram_array")
    return "\n".join(lines) + "\n"


def main(folder):
    out = Path(folder)
    (out / "sram_row.sp").write_text(row())
    (out / "sram_array.sp").write_text(array())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "spice")
