import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from menvig import layout_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "layout_rules.txt"


def read_cases(path):
    layers = {}
    cases = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if fields[0] == "layer" and len(fields) == 4:
            layers[fields[1]] = (int(fields[2]), int(fields[3]))
        elif fields[0] == "case" and len(fields) == 2:
            current = cases.setdefault(fields[1], [])
        elif current is not None and fields[0] in layers and len(fields) == 5:
            current.append((layers[fields[0]], tuple(float(value) for value in fields[1:])))
        else:
            raise ValueError(f"{path}:{number}: cannot parse {line!r}")
    return cases


CASE_SHAPES = read_cases(CASES)


def write_gds(path, shapes, cells=("case",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(capsys, path, *top):
    assert layout_rules.main([str(path), *top]) == 0
    figures = {}
    notes = []
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("note: "):
            notes.append(line[len("note: "):])
        else:
            name, value = line.split(" = ")
            assert name not in figures
            figures[name] = float(value)
    return figures, notes


# LU.b: violations, farthest N+ point (None where no figure is due), note
LUB_EXPECTED = {
    "lub_near": (0, 15.0, None),
    "lub_far": (1, 25.0, None),
    "lub_diagonal": (1, 25.0, None),
    "lub_pair_near_first": (1, 28.0, None),
    "lub_pair_far_first": (1, 28.0, None),
    "lub_both_ends": (1, 25.08, None),
    "lub_nwell_ignored": (0, 15.0, None),
    "lub_pplus_in_nwell": (1, 25.0, None),
    "lub_no_nplus": (0, None, "no N+ area outside a well"),
    "lub_no_tie": (1, None, "no substrate tie"),
}

# Wide lines: violations, smallest space, least margin, note
WIDE_EXPECTED = {
    "m1_clean": (0, 0.23, 0.01, None),
    "m1_at_rule": (0, 0.22, 0.0, None),
    "m1_violation": (1, 0.20, -0.02, None),
    "m1_short_run": (0, None, None, "no space beside a wide line within twice its rule"),
    "m1_long_run": (1, 0.20, -0.02, None),
    "m1_narrow": (0, None, None, "no wide metal"),
    "m1_width_030": (0, None, None, "no wide metal"),
    "m1_width_031": (1, 0.20, -0.02, None),
    "m1_both_wide": (1, 0.20, -0.02, None),
    "m1_pair_above_first": (2, 0.20, -0.02, None),
    "m1_pair_below_first": (2, 0.20, -0.02, None),
    "m2_values": (1, 0.23, -0.01, None),
    "m3_values": (1, 0.23, -0.01, None),
    "m4_values": (1, 0.23, -0.01, None),
    "m5_values": (1, 0.23, -0.01, None),
    "m2_width_035": (0, None, None, "no wide metal"),
    "mixed_metal1_first": (1, 0.23, -0.01, None),
    "mixed_metal2_first": (1, 0.23, -0.01, None),
    "m1_wide_10": (1, 0.50, -0.10, None),
    "m1_wide_10_short_run": (0, 0.50, 0.28, None),
    "m1_wide_9": (0, 0.50, 0.28, None),
    "m3_wide_10": (1, 0.50, -0.10, None),
    "m3_wide_10_short_run": (0, 0.50, 0.26, None),
    "tm2_violation": (1, 4.0, -1.0, None),
    "tm2_short_run": (0, None, None, "no space beside a wide line within twice its rule"),
    "tm2_narrow": (0, None, None, "no wide metal"),
}


def test_every_case_has_an_answer():
    assert set(CASE_SHAPES) == set(LUB_EXPECTED) | set(WIDE_EXPECTED)


@pytest.mark.parametrize("case", sorted(LUB_EXPECTED))
def test_tie_reach(case, tmp_path, capsys):
    violations, worst, note = LUB_EXPECTED[case]
    figures, notes = measure(capsys, write_gds(tmp_path / f"{case}.gds", CASE_SHAPES[case]))
    assert figures["lub_violations"] == violations
    if worst is None:
        assert "lub_worst_um" not in figures
        assert note in notes
    else:
        assert figures["lub_worst_um"] == pytest.approx(worst, abs=0.05)


@pytest.mark.parametrize("case", sorted(WIDE_EXPECTED))
def test_wide_spacing(case, tmp_path, capsys):
    violations, worst, margin, note = WIDE_EXPECTED[case]
    figures, notes = measure(capsys, write_gds(tmp_path / f"{case}.gds", CASE_SHAPES[case]))
    assert figures["wide_space_violations"] == violations
    if worst is None:
        assert "wide_space_worst_um" not in figures
        assert "wide_space_margin_um" not in figures
        assert note in notes
    else:
        assert figures["wide_space_worst_um"] == pytest.approx(worst, abs=1e-3)
        assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-3)


def test_named_top_cell(tmp_path, capsys):
    path = write_gds(tmp_path / "two.gds", CASE_SHAPES["lub_far"], cells=("left", "right"))
    figures, _ = measure(capsys, path, "right")
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.05)


# Bad input, through the command line as a bench runs it

def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "menvig.layout_rules", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )


def test_command_line(tmp_path):
    result = run(write_gds(tmp_path / "far.gds", CASE_SHAPES["lub_far"]))
    assert result.returncode == 0
    assert "lub_worst_um = 25.00" in result.stdout.splitlines()


def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\n")
    result = run(path)
    assert result.returncode != 0
    assert "not a GDS file" in result.stderr


def test_truncated_gds(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", CASE_SHAPES["lub_far"]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_empty_gds(tmp_path):
    result = run(write_gds(tmp_path / "empty.gds", [], cells=()))
    assert result.returncode != 0
    assert "no cells" in result.stderr


def test_cell_without_shapes(tmp_path):
    result = run(write_gds(tmp_path / "blank.gds", []))
    assert result.returncode != 0
    assert "holds no shapes" in result.stderr


def test_unknown_top_cell(tmp_path):
    result = run(write_gds(tmp_path / "far.gds", CASE_SHAPES["lub_far"]), "sram_array")
    assert result.returncode != 0
    assert "no cell named sram_array" in result.stderr


def test_several_top_cells(tmp_path):
    result = run(write_gds(tmp_path / "two.gds", CASE_SHAPES["lub_far"], cells=("left", "right")))
    assert result.returncode != 0
    assert "several top cells" in result.stderr


# The netlist of the circuit against the top cell's labels

def labelled_gds(path, texts):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sram_array")
    metal = layout.layer(8, 0)
    cell.shapes(metal).insert(db.DBox(0, 0, 10, 1))
    for k, text in enumerate(texts):
        cell.shapes(metal).insert(db.DText(text, db.DTrans(db.DVector(k, 0.5))))
    layout.write(str(path))
    return path


def test_netlist_ports_labelled(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt sram_array BL0 BLB0\n+ VDD VSS\nX0 a b c d sg13_lv_nmos w=1u\n.ends\n")
    result = run(labelled_gds(tmp_path / "core.gds", ["VSS", "BL0", "VDD", "BLB0"]), "sram_array", "--netlist", netlist)
    assert result.returncode == 0
    assert "ports_labelled = 4" in result.stdout.splitlines()


def test_netlist_port_without_label(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sram_array BL0 BLB0\n+ VDD VSS\n.ends\n")
    result = run(labelled_gds(tmp_path / "core.gds", ["BL0", "VDD", "VSS"]), "sram_array", "--netlist", netlist)
    assert result.returncode != 0
    assert "BLB0" in result.stderr


def test_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sram_row BL0\n.ends\n")
    result = run(labelled_gds(tmp_path / "core.gds", ["BL0"]), "sram_array", "--netlist", netlist)
    assert result.returncode != 0
    assert "no .subckt sram_array" in result.stderr


def test_missing_netlist(tmp_path):
    result = run(labelled_gds(tmp_path / "core.gds", ["BL0"]), "sram_array", "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
