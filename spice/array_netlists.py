#!/usr/bin/env python3
"""Types out spice/sram_row.sp and spice/sram_array.sp from the wire estimates below,
and spice/sram_array_lvs.sp, the drawn core's cells and footers for LVS."""

import sys
from pathlib import Path

CELLS = 16
ROWS = 16

# Wire resistance from the drawn core's widths and the kit's typical sheet and
# contact values (Magic extraction rules): Metal1 0.110 ohm/sq, Metal2 and
# Metal3 0.088 ohm/sq, Cont 17 ohm, poly contact 15 ohm, Via1 and Via2 9 ohm.
# The cell pitch is 4.9 um along a row and 3.765 um along a column.
WL_CELL_OHM = 2.45          # Metal1 0.22 um wide, 4.9 um
WL_ENTRY_OHM = 13.6         # Metal3 0.22 x 11.6 um past footer and dummy, 2 Via2 and 2 Via1
SRC_CELL_OHM = 0.19         # Metal2 2.24 um wide, 4.9 um
SRC_TAP_OHM = 9.1           # 2 Cont to a Metal1 bar, 16 Via1 up to the line
FOOTER_SRC_OHM = 4.5        # line over the dummy column, 3 drain columns of 2 Cont and 2 Via1
FOOTER_VSS_OHM = 6.5        # 2 source columns of 2 Cont, 4 Via1 to the VSS spine
VSS_CELL_OHM = 1.8          # Metal1 rail 0.3 um wide, 4.9 um
BITLINE_ROW_OHM = 1.66      # Metal3 0.2 um wide, 3.765 um
BITLINE_TAP_OHM = 35        # Cont, Via1 and Via2 stacked
SPINE_ROW_OHM = 0.28        # VSS spine, Metal2 1.2 um wide, 3.765 um

# Wires that are drawn but lie outside the extracted cells: the word line's
# Metal3 entry, the source line over the dummy column and each bitline over the
# two dummy rows. Their capacitance is estimated from the extracted cell (1.0 fF
# of bitline a row).
WL_ENTRY_FF = 1.2
SRC_DUMMY_FF = 1.5
BITLINE_DUMMY_FF = 1.0

ROW_HEADER = """\
* sram_row: 16 cells on one source line, footer and clamp at the word-line driver end
* Typed out by spice/array_netlists.py; edit that script, not this file.

* The cells are drawn and simulated as extracted, with their own wire
* capacitance. Only the resistance of the row's lines is added here, from the
* drawn widths: word line 2.45 ohm a cell after a 13.6 ohm entry, source line
* 0.19 ohm a cell with a 9.1 ohm tap to each cell and 4.5 ohm to the footer,
* and the footer's source 6.5 ohm from the VSS spine.
"""

ARRAY_HEADER = """\
* sram_array: 16 rows on shared bitlines, xr0 beside the column periphery
* Typed out by spice/array_netlists.py; edit that script, not this file.

* Bitlines run on Metal3 across the rows, 1.66 ohm a row, with a 35 ohm tap
* to each cell and a dummy row at each end. The VSS spine feeds the rows from
* the row 0 end, 0.28 ohm a row.
"""

LVS_HEADER = """\
* sram_array for LVS: the drawn core's cells and footers, with no wire loads
* Typed out by spice/array_netlists.py; edit that script, not this file.
"""


def ports(prefix, count):
    return " ".join(f"{prefix}{k}" for k in range(count))


def array_ports(header):
    return [header,
            f".subckt sram_array {ports('BL', CELLS)}",
            f"+ {ports('BLB', CELLS)}",
            f"+ {ports('WL', ROWS)}",
            f"+ {ports('SL', ROWS)}",
            "+ VDD VSS",
            ""]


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
    lines.append(f"rwl_in WL wl_in {WL_ENTRY_OHM}")
    lines.append(f"cwl_in wl_in VSS {WL_ENTRY_FF}f")
    for k in range(CELLS):
        lines.append(f"rwl{k} {'wl_in' if k == 0 else f'wl{k - 1}'} wl{k} {WL_CELL_OHM}")

    lines += ["", "* source line, src at the footer"]
    source = [f"src_l{k}" for k in range(CELLS)]
    lines.append(f"rsl0 src src_l0 {FOOTER_SRC_OHM}")
    lines.append(f"csl_dummy src_l0 VSS {SRC_DUMMY_FF}f")
    for k in range(1, CELLS):
        lines.append(f"rsl{k} {source[k - 1]} {source[k]} {SRC_CELL_OHM}")

    lines += ["", "* VSS line"]
    for k in range(CELLS):
        lines.append(f"rvl{k} {'VSS' if k == 0 else f'vss{k - 1}'} vss{k} {VSS_CELL_OHM}")

    lines += ["", "* cells, xc0 beside the footer"]
    for k in range(CELLS):
        cell_source = "src_far" if k == CELLS - 1 else f"src_c{k}"
        lines += [f"rbl{k} BL{k} bl_c{k} {BITLINE_TAP_OHM}",
                  f"rblb{k} BLB{k} blb_c{k} {BITLINE_TAP_OHM}",
                  f"rsc{k} {source[k]} {cell_source} {SRC_TAP_OHM}",
                  f"xc{k} bl_c{k} blb_c{k} wl{k} {cell_source} VDD vss{k} sram_cell",
                  ""]
    lines.append(".ends sram_row")
    return "\n".join(lines) + "\n"


def array():
    lines = array_ports(ARRAY_HEADER)
    for c in range(CELLS):
        lines.append(f"* column {c}")
        for line in ("bl", "blb"):
            lines.append(f"r{line}{c}_d {line.upper()}{c} {line}{c}_d {BITLINE_ROW_OHM}")
            lines.append(f"c{line}{c}_d {line}{c}_d VSS {BITLINE_DUMMY_FF}f")
            for r in range(ROWS):
                start = f"{line}{c}_d" if r == 0 else f"{line}{c}_{r - 1}"
                lines.append(f"r{line}{c}_{r} {start} {line}{c}_{r} {BITLINE_ROW_OHM}")
            lines.append(f"c{line}{c}_e {line}{c}_{ROWS - 1} VSS {BITLINE_DUMMY_FF}f")
        lines.append("")
    lines.append("* VSS spine")
    lines.append(f"rspine_d VSS vss_d {SPINE_ROW_OHM}")
    for r in range(ROWS):
        lines.append(f"rspine{r} {'vss_d' if r == 0 else f'vss_s{r - 1}'} vss_s{r} {SPINE_ROW_OHM}")
    lines.append("")
    for r in range(ROWS):
        lines += [f"xr{r} " + " ".join(f"bl{c}_{r}" for c in range(CELLS)),
                  "+ " + " ".join(f"blb{c}_{r}" for c in range(CELLS)),
                  f"+ WL{r} SL{r} VDD vss_s{r} sram_row",
                  ""]
    lines.append(".ends sram_array")
    return "\n".join(lines) + "\n"


def array_for_lvs():
    lines = array_ports(LVS_HEADER)
    for r in range(ROWS):
        lines.append(f"xf{r} src{r} SL{r} VSS row_footer")
        lines += [f"xc{r}_{c} BL{c} BLB{c} WL{r} src{r} VDD VSS sram_cell" for c in range(CELLS)]
        lines.append("")
    lines.append(".ends sram_array")
    return "\n".join(lines) + "\n"


def main(folder):
    out = Path(folder)
    (out / "sram_row.sp").write_text(row())
    (out / "sram_array.sp").write_text(array())
    (out / "sram_array_lvs.sp").write_text(array_for_lvs())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "spice")
