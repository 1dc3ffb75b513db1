import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from menvig import measure_lines
from menvig.measure_lines import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).resolve().parent / "faults"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMMITTED = json.loads((ROOT / "spice" / "array_lines.json").read_text())


# sheet and cut resistance

def test_kit_resistance_by_style():
    table = measure_lines.read_resistance(PDK_ROOT / measure_lines.EXTRACT_TECH)
    assert table["typical"]["metal1"] == pytest.approx(0.110)
    assert table["typical"]["via1"] == pytest.approx(9.0)
    assert table["high"]["via2"] == pytest.approx(20.0)
    assert table["low"]["cont"] == pytest.approx(8.0)
    # the worst via is over twice typical, the worst sheet a quarter above
    assert table["high"]["via1"] / table["typical"]["via1"] > 2.2
    assert table["high"]["metal1"] / table["typical"]["metal1"] < 1.25


def test_missing_cut_resistance_fails(tmp_path):
    lines = ["style ngspice variants (),(hrhc),(lrlc)", "variants *"]
    lines += [f" resist (allm{k})/metal{k} 100" for k in (1, 2, 3)]
    lines += [" contact alldiffcont 17000", " contact pc 15000", " contact via1 9000"]
    tech = tmp_path / "extract.tech"
    tech.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="via2"):
        measure_lines.read_resistance(tech)
    tech.write_text("\n".join(lines + [" contact via2 9000"]) + "\n")
    assert measure_lines.read_resistance(tech)["high"]["metal2"] == pytest.approx(0.1)


# squares of a line

def line_with_pad():
    region = db.Region(db.Box(0, 0, 4000, 200))
    region.insert(db.Box(1000, -200, 2000, 400))
    return region.merged()


def test_squares_of_a_line_with_a_pad():
    # 3 um at 0.2 um and 1 um at 0.6 um
    expected = 3000 / 200 + 1000 / 600
    assert measure_lines.squares(line_with_pad(), "x", 0, 4000) == pytest.approx(expected)
    assert measure_lines.squares(line_with_pad(), "x", 4000, 0) == pytest.approx(expected)
    assert measure_lines.squares(line_with_pad(), "x", 0, 1000) == pytest.approx(5.0)


def test_squares_along_y():
    assert measure_lines.squares(db.Region(db.Box(0, 0, 200, 3765)), "y", 0, 3765) == pytest.approx(18.825)


def test_broken_line_fails():
    region = db.Region(db.Box(0, 0, 1000, 200))
    region.insert(db.Box(1500, 0, 3000, 200))
    with pytest.raises(MeasureError, match="breaks"):
        measure_lines.squares(region, "x", 0, 3000)


def test_worst_takes_the_fewer_cuts_and_more_squares():
    for values in ([{"via1": 16, "metal2": 2.0}, {"via1": 8, "metal2": 3.0}],
                   [{"via1": 8, "metal2": 3.0}, {"via1": 16, "metal2": 2.0}]):
        assert measure_lines.worst(values) == {"via1": 8, "metal2": 3.0}
    with pytest.raises(MeasureError):
        measure_lines.worst([[1.0, 2.0], [1.0]])


# extracted netlists

def test_netlist_units_and_continuations():
    text = "\n".join(["* from Magic", ".subckt flat", "C0 BL0 BLB0 1.5f", "C1 BL0 VSS 0.002p",
                      "C2 BLB0 VSS 3e-16", "C3 BL0 BLB0 250a",
                      "X0 SRC SL7 VSS VSS sg13_lv_nmos", "+ w=0.75u l=0.13u", ".ends"])
    netlist = measure_lines.parse_netlist(text, "case")
    assert measure_lines.pair(netlist, "BLB0", "BL0") == pytest.approx(1.75)
    assert measure_lines.total(netlist, "BL0") == pytest.approx(3.75)
    assert measure_lines.total(netlist, "BLB0") == pytest.approx(2.05)
    assert netlist["devices"] == [["SRC", "SL7", "VSS", "VSS"]]


def test_garbled_netlist_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        measure_lines.parse_netlist("C0 BL0 BLB0 1.5 fF\n", "case")
    with pytest.raises(MeasureError, match="cannot read"):
        measure_lines.parse_netlist("R0 BL0 BLB0 1\n", "case")


def synthetic_netlists(neighbour, reverse):
    """A cell, a footer and arrays in which every line carries known extra capacitance."""
    cell = {"pairs": {("BL", "BLB"): 0.25, ("BL", "VSS"): 0.75, ("BLB", "VSS"): 0.75,
                      ("VSS", "WL"): 2.0, ("SRC", "VSS"): 3.0}, "devices": []}
    footer = {"pairs": {("SL", "VSS"): 1.0, ("SRC", "VSS"): 2.0}, "devices": []}
    pairs = {}
    devices = []
    for c in range(16):
        pairs[(f"BL{c}", f"BLB{c}")] = 16 * 0.25 + 0.1
        pairs[(f"BL{c}", "VSS")] = 16 * 0.75 + 0.5
        pairs[(f"BLB{c}", "VSS")] = 16 * 0.75 + 0.5
    for c in range(15):
        pairs[(f"BLB{c}", f"BL{c + 1}")] = neighbour
        pairs[tuple(sorted((f"BL{c}", f"BLB{c + 1}")))] = reverse
    for r in range(16):
        pairs[("VSS", f"WL{r}")] = 16 * 2.0 + 1.5
        pairs[(f"SL{r}", "VSS")] = 1.25
        pairs[(f"SRC{r}", "VSS")] = 16 * 3.0 + 2.0 + 9.0
        devices.append([f"SRC{r}", f"SL{r}", "VSS", "VSS"])
    array = {"pairs": {tuple(sorted(k)): v for k, v in pairs.items()}, "devices": devices}
    netlists = {("sram_cell", "typical"): cell, ("row_footer", "typical"): footer}
    for style in measure_lines.STYLES:
        netlists[("sram_array", style)] = array
    return netlists


def test_capacitance_beyond_the_cells():
    found = measure_lines.measure_capacitance(synthetic_netlists(1.2, 0.3))["typical"]
    assert found["neighbour"] == pytest.approx([1.2] * 15)
    assert found["bitline_pair"] == pytest.approx([0.1] * 16)
    assert found["word_line"] == pytest.approx(1.5)
    assert found["select_line"] == pytest.approx(0.25)
    assert found["source_line"] == pytest.approx(9.0)
    # every BL keeps its ground share and the coupling that no capacitor models
    assert found["bitline_ground"][5] == pytest.approx(0.5 + 0.3)
    assert found["bitline_ground"][0] == pytest.approx(0.5 + 0.3)
    assert found["bitline_bar_ground"][15] == pytest.approx(0.5 + 0.3)
    swapped = measure_lines.measure_capacitance(synthetic_netlists(0.3, 1.2))["typical"]
    assert swapped["neighbour"] == pytest.approx([0.3] * 15)


def test_source_line_must_be_one_net():
    netlists = synthetic_netlists(1.2, 0.3)
    netlists[("sram_array", "typical")]["devices"].append(["SRCX", "SL3", "VSS", "VSS"])
    with pytest.raises(MeasureError, match="SL3"):
        measure_lines.measure_capacitance(netlists)


# the drawn core

def draw(folder, patch=None):
    """Draw the core from a copy of its script, patched or not, in a folder."""
    source = folder / "layout"
    source.mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "sram_core.tcl", source)
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=folder, check=True)
    out = folder / "build"
    out.mkdir()
    magicrc = PDK_ROOT / measure_lines.MAGICRC
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(source / "sram_core.tcl")],
                   cwd=out, stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=120)
    return out


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return measure_lines.measure_geometry(draw(tmp_path_factory.mktemp("core")) / "sram_array.gds")


def test_drawn_lines_against_their_widths(drawn):
    assert drawn["pitch_um"] == {"row": pytest.approx(4.9), "column": pytest.approx(3.765)}
    row = drawn["row"]
    # Metal1 word line 0.22 um wide, Metal2 source line 2.24 um, Metal1 rail 0.3 um
    assert row["word_line"]["cells"][1] == pytest.approx(4.9 / 0.22, rel=1e-3)
    assert row["source_line"]["cells"][1] == pytest.approx(4.9 / 2.24, rel=1e-3)
    assert row["ground"]["cells"][1] == pytest.approx(4.9 / 0.3, rel=1e-3)
    assert row["word_line"]["entry"]["via1"] == 2 and row["word_line"]["entry"]["via2"] == 2
    assert row["source_line"]["tap"] == {"cont": 2, "via1": 16}
    assert row["select_line"]["pc"] == 4
    # Metal3 bitlines 0.2 um wide: two rows share a pair of taps
    segments = drawn["bitline"]["segments"]
    assert len(segments) == 16
    assert segments[1] + segments[2] == pytest.approx(2 * 3.765 / 0.2, rel=1e-3)
    assert drawn["bitline"]["tap"] == {"cont": 1, "via1": 1, "via2": 1, "metal2": pytest.approx(2.4167, abs=1e-3)}
    assert drawn["spine"]["rows"] == [r // 2 for r in range(16)]


def test_committed_lines_match_the_drawing(drawn):
    for key in ("pitch_um", "row", "bitline", "spine"):
        assert measure_lines.rounded(drawn[key], 4) == COMMITTED[key]


def test_moved_word_line_no_longer_matches(tmp_path):
    out = draw(tmp_path, FAULTS / "narrow_word_line.patch")
    moved = measure_lines.measure_geometry(out / "sram_array.gds")
    assert moved["row"]["word_line"]["cells"][1] == pytest.approx(4.9 / 0.17, rel=1e-3)
    assert measure_lines.rounded(moved["row"], 4) != COMMITTED["row"]


def test_missing_layout_fails(tmp_path, capsys):
    assert measure_lines.main([str(tmp_path), str(tmp_path / "lines.json")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "lines.json").exists()


def test_layout_without_the_array_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("sram_cell").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "sram_array.gds"))
    with pytest.raises(Exception, match="sram_array"):
        measure_lines.measure_geometry(tmp_path / "sram_array.gds")


# the netlists follow the kit's corner sections

def corner_values(tmp_path, corner):
    row = (ROOT / "spice" / "sram_row.sp").resolve()
    ports = " ".join(f"bl{c}" for c in range(16)) + " " + " ".join(f"blb{c}" for c in range(16))
    models = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    deck = tmp_path / f"{corner}.sp"
    deck.write_text(f"""lines at {corner}
.lib {models}/cornerRES.lib res_{corner}
.lib {models}/cornerCAP.lib cap_{corner}
.subckt sram_cell BL BLB WL SRC VDD VSS
r1 BL VSS 1meg
.ends
.subckt row_footer SRC SL VSS
r1 SRC VSS 1meg
.ends
.include {row}
xrow {ports} wl sl vdd 0 sram_row
vdd vdd 0 1
.control
op
print @r.xrow.rwl1[resistance] @r.xrow.rbl0[resistance] @c.xrow.cwl0[capacitance]
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("@"):
            name, value = line.split(" = ")
            values[name.split(".")[2].split("[")[0]] = float(value)
    assert set(values) == {"rwl1", "rbl0", "cwl0"}, result.stdout + result.stderr
    return values


def test_row_follows_the_kit_corner(tmp_path):
    typical = corner_values(tmp_path, "typ")
    slow = corner_values(tmp_path, "wcs")
    fast = corner_values(tmp_path, "bcs")
    resistance = COMMITTED["resistance_ohm"]
    squares = COMMITTED["row"]["word_line"]["cells"][1]
    assert typical["rwl1"] == pytest.approx(squares * resistance["typical"]["metal1"], rel=1e-4)
    assert slow["rwl1"] == pytest.approx(squares * resistance["high"]["metal1"], rel=1e-4)
    assert fast["rwl1"] == pytest.approx(squares * resistance["low"]["metal1"], rel=1e-4)
    # the bitline tap is three cuts, so it moves with the vias' 2.2 times
    assert slow["rbl0"] / typical["rbl0"] > 1.7
    assert fast["rbl0"] < typical["rbl0"] < slow["rbl0"]
    capacitance = COMMITTED["capacitance_ff"]
    for values, style in ((typical, "typical"), (slow, "high"), (fast, "low")):
        assert values["cwl0"] * 1e15 == pytest.approx(capacitance[style]["word_line"] / 17, rel=1e-4)
