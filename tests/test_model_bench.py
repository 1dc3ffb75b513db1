import pytest

from menvig import model_bench as mb


def grid_log(skip=None, row_na=2.0):
    lines = []
    for s, supply in enumerate(mb.SUPPLIES):
        for t, temp in enumerate(mb.TEMPS):
            if (s, t) == skip:
                continue
            lines.append(f"grid {s} {t} {supply} {temp} row_na {row_na} footer_na 0.2 decoder_na 6 "
                         f"column_na 0.5 buffer_na 1.5 src_mv 180")
    return "\n".join(lines + ["grid done"])


def edges_log(**changed):
    times = {"sel_pin": 1.15e-9, "sel_inner": 1.3e-9, "wl_pin": 2.4e-9, "wl_inner": 2.55e-9,
             "wl_near": 2.8e-9, "wl_far": 2.85e-9, "src_low": 1.7e-9, "split": 3.2e-9,
             "sae_pin": 3.65e-9, "sae_inner": 3.9e-9, "sae_far": 3.95e-9, "latch": 4.15e-9,
             "data": 4.2e-9, "q_end": 1e-5, "supply": 1.2}
    times.update(changed)
    return "edges " + " ".join(f"{name} {times[name]:.6E}" for name in mb.EDGE_NAMES)


def test_grid_known_answer():
    grid = mb.parse_grid(grid_log())
    assert len(grid) == 18
    blocks = mb.block_idle(grid, 2, 5)
    assert blocks["rows_ua"] == pytest.approx(0.032)
    assert blocks["columns_ua"] == pytest.approx(0.008)
    assert blocks["decoder_ua"] == pytest.approx(0.006)


def test_grid_missing_point_fails():
    with pytest.raises(mb.BenchError):
        mb.parse_grid(grid_log(skip=(1, 3)))


def test_grid_garbled_fails():
    with pytest.raises(mb.BenchError):
        mb.parse_grid(grid_log().replace("row_na 2.0 footer_na", "row_na nan footer_na", 1))
    with pytest.raises(mb.BenchError):
        mb.parse_grid(grid_log().replace("decoder_na 6 ", "", 1))


def test_grid_negative_leakage_fails():
    with pytest.raises(mb.BenchError):
        mb.parse_grid(grid_log(row_na=-2.0))


def test_grid_without_end_fails():
    with pytest.raises(mb.BenchError):
        mb.parse_grid(grid_log().replace("grid done", ""))


def test_read_delays_known_answer():
    delays = mb.read_delays(mb.parse_edges(edges_log()))
    assert delays["wl_ns"] == pytest.approx(0.6)
    assert delays["src_ns"] == pytest.approx(0.7)
    assert delays["split_ns"] == pytest.approx(0.35)
    assert delays["sae_ns"] == pytest.approx(0.45)
    assert delays["sense_ns"] == pytest.approx(0.25)
    assert delays["split_before_sae_ns"] == pytest.approx(0.75)
    # the access edge is a clock-to-output ahead of the ramps
    assert delays["slice_access_ns"] == pytest.approx(4.2 - 1.0 + 0.398282)
    parts = ("driver_sae_ns", "buffer_sae_ns", "ladder_sae_ns", "sense_latch_ns", "output_wire_ns")
    assert sum(delays[p] for p in parts) + mb.CLOCK_TO_Q_NS + 2 * mb.PHASE_NS == pytest.approx(
        delays["slice_access_ns"])


def test_read_edges_out_of_order_fail():
    with pytest.raises(mb.BenchError):
        mb.read_delays(mb.parse_edges(edges_log(split=2.7e-9)))
    with pytest.raises(mb.BenchError):
        mb.read_delays(mb.parse_edges(edges_log(data=4.0e-9)))


def test_read_without_data_fails():
    with pytest.raises(mb.BenchError):
        mb.read_delays(mb.parse_edges(edges_log(q_end=1.2)))


def test_edges_garbled_or_missing_fail():
    with pytest.raises(mb.BenchError):
        mb.parse_edges("no edges here")
    with pytest.raises(mb.BenchError):
        mb.parse_edges(edges_log().replace("split 3.2", "split", 1))
    with pytest.raises(mb.BenchError):
        mb.parse_edges(edges_log() + "\n" + edges_log())


def test_error_pct_both_orders():
    assert mb.error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert mb.error_pct(1.0, 1.2) == pytest.approx(100 * 0.2 / 1.2)
    assert mb.error_pct(0.8, 1.0) == pytest.approx(20.0)
    with pytest.raises(mb.BenchError):
        mb.error_pct(1.0, 0.0)


def test_parse_print():
    assert mb.parse_print("idle_ua = 1.632720e+00\n", "idle_ua") == pytest.approx(1.63272)
    with pytest.raises(mb.BenchError):
        mb.parse_print("idle_ua = \n", "idle_ua")
    with pytest.raises(mb.BenchError):
        mb.parse_print("idle_ua = 1\nidle_ua = 2\n", "idle_ua")


def model_log(read="5555"):
    lines = [f"read_word {read}", "expected_word 5555", "model_access_ns 3.54",
             "model_idle_ua 1.66", "model_hold_mv 318.2"]
    lines += [f"idle_curve {c} {0.01 * (c + 50)}" for c in range(-40, 130, 5)]
    return "\n".join(lines)


def test_parse_model():
    single, curve = mb.parse_model(model_log())
    assert single["model_idle_ua"] == pytest.approx(1.66)
    assert curve[0] == (-40.0, pytest.approx(0.1))
    assert single["model_read_errors"] == 0
    assert mb.parse_model(model_log(read="xxxx"))[0]["model_read_errors"] == 16
    with pytest.raises(mb.BenchError):
        mb.parse_model(model_log().replace("model_hold_mv 318.2", ""))


def test_word_errors():
    assert mb.word_errors("5554", "5555") == 1
    assert mb.word_errors("aaaa", "5555") == 16
    assert mb.word_errors("5X55", "5555") == 4
    assert mb.word_errors("0000", "5555") == 8
    with pytest.raises(mb.BenchError):
        mb.word_errors("555", "5555")
    with pytest.raises(mb.BenchError):
        mb.word_errors("55?5", "5555")


def test_params_count_matches_model():
    grid = mb.parse_grid(grid_log())
    hold = {point: 300.0 for point in grid}
    delays = mb.read_delays(mb.parse_edges(edges_log()))
    text = mb.params_text(grid, hold, delays, 1.2, 25)
    assert len(text.splitlines()) == 7 * 18 + 5 + 3
    assert "row_na(2,5) 2\n" in text


def test_grid_point():
    assert mb.grid_point(1.32, 125.0) == (2, 5)
    assert mb.grid_point(1.08, -40.0) == (0, 0)
    with pytest.raises(mb.BenchError):
        mb.grid_point(1.25, 25.0)


def test_first_point():
    deck = "* idle\nv1 a 0 1\n.control\nop\nprint x\n\n* every footer on\nalterparam f=1\n.endc\n.end\n"
    cut = mb.first_point(deck)
    assert "alterparam" not in cut and "print x" in cut
    assert cut.endswith(".endc\n\n.end\n")
    with pytest.raises(mb.BenchError):
        mb.first_point(deck.replace("* every footer on", "* footers"))


def test_macro_idle_needs_settled_nodes():
    log = "idle_ua = 1.632720e+00\nunsettled_nodes = 0.000000e+00\n"
    assert mb.macro_idle(log) == pytest.approx(1.63272)
    with pytest.raises(mb.BenchError):
        mb.macro_idle(log.replace("unsettled_nodes = 0.000000e+00", "unsettled_nodes = 3.000000e+00"))
    with pytest.raises(mb.BenchError):
        mb.macro_idle("idle_ua = 1.632720e+00\n")


def test_offgrid_point_known_answer():
    assert mb.offgrid_point(1, 2) == (pytest.approx(1.26), pytest.approx(40.0))
    assert mb.offgrid_point(0, 0) == (pytest.approx(1.14), pytest.approx(-20.0))
    assert mb.offgrid_point(2, 5) == (pytest.approx(1.26), pytest.approx(105.0))
    # never on the grid, so the model has to blend
    for s in range(len(mb.SUPPLIES)):
        for t in range(len(mb.TEMPS)):
            supply, temp = mb.offgrid_point(s, t)
            with pytest.raises(mb.BenchError):
                mb.grid_point(supply, temp)


HEADER = ("* tt\n.lib /pdk/cornerMOSlv.lib mos_tt\n.lib /pdk/cornerRES.lib res_typ\n"
          ".option seed=1\n.temp 25\n.param vdd=1.2\n")


def test_header_at_keeps_process():
    moved = mb.header_at(HEADER, 1.26, 40.0)
    assert ".temp 40\n" in moved and ".param vdd=1.26\n" in moved
    assert ".temp 25" not in moved and "vdd=1.2\n" not in moved
    assert "mos_tt" in moved and "res_typ" in moved


def test_header_at_needs_one_of_each():
    with pytest.raises(mb.BenchError):
        mb.header_at(HEADER.replace(".temp 25\n", ""), 1.26, 40.0)
    with pytest.raises(mb.BenchError):
        mb.header_at(HEADER + ".param vdd=1.2\n", 1.26, 40.0)


def test_idle_deck_saves_what_it_reads():
    deck = mb.idle_deck("header.spice", "cells.spice")
    control = deck[deck.index(".control"):]
    saves = [line for line in control.splitlines() if line.startswith("save ")]
    nodes = [node for line in saves for node in line.split()[1:]]
    assert len(nodes) == len(set(nodes)) == 2 + mb.ROWS * (1 + 2 * mb.COLUMNS) + 2 * mb.COLUMNS
    for node in ("vdd#branch", "xm.xarr.xr15.src", "xm.xarr.xr0.xc15.qb", "q15", "xm.xcol0.xlat.qb"):
        assert node in nodes
    assert control.index("save ") < control.index("dc vset 1 0")
    assert "every footer on" not in deck and deck.startswith("* Menvig idle")
    assert ".include header.spice\n.include cells.spice\n" in deck


def test_macro_read():
    log = "access_fall_ns = 3.7\naccess_ns = 3.758100e+00\nq_errors = 0.000000e+00\n"
    assert mb.macro_read(log) == (0, pytest.approx(3.7581))
    # a wrong word has no access time, even where the deck printed one
    assert mb.macro_read(log.replace("q_errors = 0.0", "q_errors = 2.0")) == (2, None)


def test_macro_read_missing_or_garbled_fails():
    with pytest.raises(mb.BenchError):
        mb.macro_read("access_ns = 3.7\n")
    with pytest.raises(mb.BenchError):
        mb.macro_read("q_errors = 0\n")
    with pytest.raises(mb.BenchError):
        mb.macro_read("access_ns = 3.7\nq_errors = many\n")
    with pytest.raises(mb.BenchError):
        mb.macro_read("access_ns = 3.7\nq_errors = 0.5\n")


def test_macro_read_that_stops_short_gives_no_access(monkeypatch, tmp_path):
    def stopped(folder, name, text):
        raise mb.BenchError(f"{name}: ngspice ended with status 1")
    monkeypatch.setattr(mb, "ngspice", stopped)
    assert mb.macro_read_run(tmp_path, "deck") == (None, None)

    monkeypatch.setattr(mb, "ngspice", lambda folder, name, text: "access_ns = 4.1\nq_errors = 0\n")
    assert mb.macro_read_run(tmp_path, "deck") == (0, pytest.approx(4.1))


def step_inverter(trip, vdd=1.0, points=241):
    """Output at vdd below the trip and 0 above it, with a steep ramp between."""
    curve = []
    for i in range(points):
        x = vdd * i / (points - 1)
        curve.append((x, min(vdd, max(0.0, vdd / 2 - 1000.0 * (x - trip)))))
    return curve


def write_hold_cell(folder, cell, forward, backward):
    for name, curve in ((f"hold_q{cell}.dat", forward), (f"hold_qb{cell}.dat", backward)):
        (folder / name).write_text("".join(f" {x:.9e}  {y:.9e}\n" for x, y in curve))


# With Q's inverter tripping at 0.3 V and QB's at 0.6 V the lobes are 0.3 V and
# 0.6 V (1 V supply); every other cell has two 0.45 V lobes.
@pytest.mark.parametrize("weak_cell", [0, mb.HOLD_CELLS - 1])
@pytest.mark.parametrize("swap", [False, True])
def test_row_hold_lowest(tmp_path, weak_cell, swap):
    even = step_inverter(0.45)
    weak = (step_inverter(0.3), step_inverter(0.6))
    if swap:
        weak = weak[::-1]
    for cell in range(mb.HOLD_CELLS):
        write_hold_cell(tmp_path, cell, *(weak if cell == weak_cell else (even, even)))
    assert mb.row_hold(tmp_path) == pytest.approx(300.0, abs=5.0)


def test_row_hold_missing_or_garbled_fails(tmp_path):
    even = step_inverter(0.45)
    for cell in range(mb.HOLD_CELLS - 1):
        write_hold_cell(tmp_path, cell, even, even)
    with pytest.raises(mb.BenchError):
        mb.row_hold(tmp_path)
    write_hold_cell(tmp_path, mb.HOLD_CELLS - 1, even, even)
    assert mb.row_hold(tmp_path) == pytest.approx(450.0, abs=5.0)
    (tmp_path / "hold_qb3.dat").write_text(" 0.0 1.0\n 0.1 x\n")
    with pytest.raises(mb.BenchError):
        mb.row_hold(tmp_path)


def test_hold_error_sign():
    assert mb.hold_error_mv(395.0, 391.0) == pytest.approx(4.0)
    assert mb.hold_error_mv(391.0, 395.0) == pytest.approx(-4.0)
