#!/usr/bin/env python3
"""Types out spice/sram_row.sp and spice/sram_array.sp from the lines measured on the drawn
core (spice/array_lines.json), and spice/sram_array_lvs.sp, the drawn core's cells and footers for LVS."""

import json
import sys
from pathlib import Path

CELLS = 16
ROWS = 16
LINES = Path(__file__).resolve().parent / "array_lines.json"

ROW_HEADER = """\
* sram_row: 16 cells on one source line, footer and clamp at the word-line driver end
* Typed out by spice/array_netlists.py from spice/array_lines.json; edit neither.

* The cells and footer are simulated as extracted, with their own wire
* capacitance. The resistance of the row's lines, and the capacitance that
* the drawn array has beyond its tiled cells, are measured on the drawn core.
* Each resistor is written as squares of metal and cuts, so that it follows
* the kit's resistor corner.
"""

ARRAY_HEADER = """\
* sram_array: 16 rows on shared bitlines, xr0 beside the column periphery
* Typed out by spice/array_netlists.py from spice/array_lines.json; edit neither.

* Bitlines run on Metal3 across the rows, with a tap at each cell, and the
* VSS spine feeds the rows from the row 0 end. The capacitors are what the
* extracted array has beyond its tiled cells: the coupling of BLB to the next
* column's BL, the rest of the BL to BLB coupling, and a ground share that
* is negative where a neighbour takes fringe that a lone cell puts to ground.
"""

LVS_HEADER = """\
* sram_array for LVS: the drawn core's cells and footers, with no wire loads
* Typed out by spice/array_netlists.py; edit that script, not this file.
"""

# The corner comes from the kit's resistor and capacitor sections that every
# run loads: res_bcs, res_typ and res_wcs set rsh_rsil to 6.02, 7.0 and 7.98,
# and cap_bcs, cap_typ and cap_wcs set cap_cpara to 0.9, 1.0 and 1.1.
CORNER_PARAMS = """\
.param line_res = {rsh_rsil > 7.49 ? 1 : (rsh_rsil < 6.51 ? -1 : 0)}
.param line_cap = {cap_cpara > 1.05 ? 1 : (cap_cpara < 0.95 ? -1 : 0)}"""

SHEETS = {"metal1": "ohm_m1", "metal2": "ohm_m2", "metal3": "ohm_m3",
          "cont": "ohm_cont", "pc": "ohm_pc", "via1": "ohm_via1", "via2": "ohm_via2"}


def number(value):
    return f"{value:.6g}"


def corner_params(lines):
    out = ["* kit corner of the lines, and sheet and cut resistance in ohms (Magic's", "* typical, high and low styles)",
           CORNER_PARAMS]
    table = lines["resistance_ohm"]
    for key, name in SHEETS.items():
        high, typical, low = (number(table[style][key]) for style in ("high", "typical", "low"))
        out.append(f".param {name} = {{line_res > 0 ? {high} : (line_res < 0 ? {low} : {typical})}}")
    return out


def wire(layer, count):
    """Squares of a metal, or cuts of a via in parallel, as an expression."""
    if layer in ("metal1", "metal2", "metal3"):
        return f"{number(count)}*{SHEETS[layer]}"
    return SHEETS[layer] if count == 1 else f"{SHEETS[layer]}/{count}"


def series(parts):
    return "{" + " + ".join(wire(layer, count) for layer, count in parts if count) + "}"


def parallel(columns):
    branches = [" + ".join(wire(layer, count) for layer, count in column.items()) for column in columns]
    return "1/(" + " + ".join(f"1/({branch})" for branch in branches) + ")"


def capacitor(lines, key, share, index=None):
    """A capacitor value for each cap corner, in farads."""
    values = {}
    for style in ("high", "typical", "low"):
        value = lines["capacitance_ff"][style][key]
        if index is not None:
            value = value[index]
        values[style] = number(value / share * 1e-15)
    return f"{{line_cap > 0 ? {values['high']} : (line_cap < 0 ? {values['low']} : {values['typical']})}}"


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


def row(lines):
    measured = lines["row"]
    select = measured["select_line"]
    word = measured["word_line"]
    source = measured["source_line"]
    ground = measured["ground"]
    tap = lines["bitline"]["tap"]

    out = [ROW_HEADER,
           f".subckt sram_row {ports('BL', CELLS)}",
           f"+ {ports('BLB', CELLS)}",
           "+ WL SL VDD VSS",
           ""]
    out += corner_params(lines)

    out += ["", "* select line to the footer's gate contacts",
            "rsel SL sl_in " + series([("metal3", select["metal3"]), ("via2", select["via2"]),
                                       ("via1", select["via1"]), ("metal1", select["metal1"]),
                                       ("pc", select["pc"])]),
            f"csel sl_in VSS {capacitor(lines, 'select_line', 1)}"]

    out += ["", "* footer and clamp, their sources through the rail to the spine's vias",
            "xf src sl_in vss_ft row_footer",
            "rvia VSS vss_rail " + series([("via1", ground["spine_via1"])]),
            "rft vss_ft vss_rail " + series([("cont", ground["cont"]), ("metal1", ground["footer_metal1"])])]

    out += ["", "* word line: Metal3 entry and via stack, then Metal1 from gate to gate"]
    entry = word["entry"]
    out.append("rwl_in WL wl_in " + series([("metal3", entry["metal3"]), ("via2", entry["via2"]),
                                            ("metal2", entry["metal2"]), ("via1", entry["via1"])]))
    nodes = ["wl_in"] + [f"wl{k}" for k in range(CELLS)]
    for k in range(CELLS):
        out.append(f"rwl{k} {nodes[k]} {nodes[k + 1]} " + series([("metal1", word["cells"][k])]))
    for node in nodes:
        out.append(f"c{node} {node} VSS {capacitor(lines, 'word_line', len(nodes))}")

    out += ["", "* source line, src at the footer's drains"]
    drains = [{"cont": column["cont"], "via1": column["via1"]} for column in source["footer"]]
    out.append(f"rsl0 src src_l0 {{{parallel(drains)} + {wire('metal2', source['cells'][0])}}}")
    for k in range(1, CELLS):
        out.append(f"rsl{k} src_l{k - 1} src_l{k} " + series([("metal2", source["cells"][k])]))
    for k in range(CELLS):
        out.append(f"csl{k} src_l{k} VSS {capacitor(lines, 'source_line', CELLS)}")

    out += ["", "* VSS rail from the spine's vias"]
    for k in range(CELLS):
        start = "vss_rail" if k == 0 else f"vss{k - 1}"
        out.append(f"rvl{k} {start} vss{k} " + series([("metal1", ground["cells"][k])]))

    out += ["", "* cells, xc0 beside the footer"]
    bitline_tap = series([("cont", tap["cont"]), ("via1", tap["via1"]), ("via2", tap["via2"]),
                          ("metal2", tap["metal2"])])
    source_tap = series([("cont", source["tap"]["cont"]), ("via1", source["tap"]["via1"])])
    for k in range(CELLS):
        cell_source = "src_far" if k == CELLS - 1 else f"src_c{k}"
        out += [f"rbl{k} BL{k} bl_c{k} {bitline_tap}",
                f"rblb{k} BLB{k} blb_c{k} {bitline_tap}",
                f"rsc{k} src_l{k} {cell_source} {source_tap}",
                f"xc{k} bl_c{k} blb_c{k} wl{k} {cell_source} VDD vss{k} sram_cell",
                ""]
    out.append(".ends sram_row")
    return "\n".join(out) + "\n"


def array(lines):
    segments = lines["bitline"]["segments"]
    spine = lines["spine"]
    out = array_ports(ARRAY_HEADER)
    out += corner_params(lines)
    out.append("")
    for c in range(CELLS):
        out.append(f"* column {c}")
        for line, ground in (("bl", "bitline_ground"), ("blb", "bitline_bar_ground")):
            for r in range(ROWS):
                start = f"{line.upper()}{c}" if r == 0 else f"{line}{c}_{r - 1}"
                out.append(f"r{line}{c}_{r} {start} {line}{c}_{r} " + series([("metal3", segments[r])]))
            for r in range(ROWS):
                out.append(f"c{line}{c}_{r} {line}{c}_{r} VSS {capacitor(lines, ground, ROWS, c)}")
        for r in range(ROWS):
            out.append(f"cpair{c}_{r} bl{c}_{r} blb{c}_{r} {capacitor(lines, 'bitline_pair', ROWS, c)}")
        if c < CELLS - 1:
            for r in range(ROWS):
                out.append(f"cnext{c}_{r} blb{c}_{r} bl{c + 1}_{r} {capacitor(lines, 'neighbour', ROWS, c)}")
        out.append("")

    out.append("* VSS spine, a node at each rail that a pair of rows shares")
    for k, squares in enumerate(spine["segments"]):
        start = "VSS" if k == 0 else f"vss_s{k - 1}"
        out.append(f"rspine{k} {start} vss_s{k} " + series([("metal2", squares)]))
    out.append("")
    for r in range(ROWS):
        out += [f"xr{r} " + " ".join(f"bl{c}_{r}" for c in range(CELLS)),
                "+ " + " ".join(f"blb{c}_{r}" for c in range(CELLS)),
                f"+ WL{r} SL{r} VDD vss_s{spine['rows'][r]} sram_row",
                ""]
    out.append(".ends sram_array")
    return "\n".join(out) + "\n"


def array_for_lvs():
    lines = array_ports(LVS_HEADER)
    for r in range(ROWS):
        lines.append(f"xf{r} src{r} SL{r} VSS row_footer")
        lines += [f"xc{r}_{c} BL{c} BLB{c} WL{r} src{r} VDD VSS sram_cell" for c in range(CELLS)]
        lines.append("")
    lines.append(".ends sram_array")
    return "\n".join(lines) + "\n"


def main(folder, measured=LINES):
    lines = json.loads(Path(measured).read_text())
    out = Path(folder)
    (out / "sram_row.sp").write_text(row(lines))
    (out / "sram_array.sp").write_text(array(lines))
    (out / "sram_array_lvs.sp").write_text(array_for_lvs())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "spice")
