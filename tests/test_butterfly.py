import bisect
import math

import pytest

from menvig import butterfly


def inverter(trip, gain, vdd=1.0, points=1001):
    """Piecewise-linear inverter whose output crosses vdd/2 at the input trip."""
    curve = []
    for i in range(points):
        x = vdd * i / (points - 1)
        curve.append((x, min(vdd, max(0.0, vdd / 2 - gain * (x - trip)))))
    return curve


def write(path, curve):
    path.write_text("".join(f" {x:.9e}  {y:.9e}\n" for x, y in curve))
    return path


def write_cell(folder, mode, cell, forward, backward):
    write(folder / f"{mode}_q{cell}.dat", forward)
    write(folder / f"{mode}_qb{cell}.dat", backward)


def figure(capsys, name):
    lines = [l for l in capsys.readouterr().out.splitlines() if l.startswith(name + " = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


# Symmetric inverters of gain k around vdd/2: the largest square in each lobe
# has side vdd/2 * (1 - 1/k).
@pytest.mark.parametrize("gain, side", [(4.0, 0.375), (2.0, 0.25), (10.0, 0.45)])
def test_symmetric_square(gain, side):
    curve = inverter(0.5, gain)
    upper, lower = butterfly.lobes(curve, curve)
    assert upper == pytest.approx(side, abs=1e-3)
    assert lower == pytest.approx(side, abs=1e-3)


def test_square_scales_with_supply():
    curve = inverter(0.6, 4.0, vdd=1.2)
    upper, lower = butterfly.lobes(curve, curve)
    assert min(upper, lower) == pytest.approx(0.45, abs=1e-3)


# Nearly ideal steps: with Q's inverter tripping at ta and QB's at tb, the lobe
# with Q low is min(ta, 1 - tb) and the other min(1 - ta, tb).
def test_unequal_lobes_orientation():
    forward = inverter(0.3, 1000.0)
    backward = inverter(0.6, 1000.0)
    upper, lower = butterfly.lobes(forward, backward)
    assert upper == pytest.approx(0.3, abs=3e-3)
    assert lower == pytest.approx(0.6, abs=3e-3)


def test_unequal_lobes_either_order():
    forward = inverter(0.3, 1000.0)
    backward = inverter(0.6, 1000.0)
    assert butterfly.lobes(backward, forward) == pytest.approx(butterfly.lobes(forward, backward)[::-1], abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_cell_and_lobe_reported(tmp_path, capsys, order):
    weak = (inverter(0.3, 1000.0), inverter(0.6, 1000.0))
    strong = (inverter(0.45, 1000.0), inverter(0.45, 1000.0))
    cells = [weak, strong]
    for cell, source in enumerate(order):
        write_cell(tmp_path, "hold", cell, *cells[source])
    assert butterfly.main(["hold", "--cells", "2", "--dir", str(tmp_path)]) == 0
    assert figure(capsys, "hsnm_mv") == pytest.approx(300, abs=3)


def test_read_mode_figure_name(tmp_path, capsys):
    curve = inverter(0.5, 4.0)
    write_cell(tmp_path, "read", 0, curve, curve)
    assert butterfly.main(["read", "--cells", "1", "--dir", str(tmp_path)]) == 0
    assert figure(capsys, "rsnm_mv") == pytest.approx(375, abs=1)


def test_monostable_cell_has_zero_margin(tmp_path, capsys):
    # QB's inverter stuck high: the curves cross once, so only one lobe remains
    stuck = [(x, 0.9) for x, _ in inverter(0.5, 4.0)]
    write_cell(tmp_path, "hold", 0, inverter(0.5, 4.0), stuck)
    assert butterfly.main(["hold", "--cells", "1", "--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "hsnm_mv = 0.0" in captured.out
    assert "monostable" in captured.err


def test_missing_curve_fails(tmp_path, capsys):
    curve = inverter(0.5, 4.0)
    write(tmp_path / "hold_q0.dat", curve)
    assert butterfly.main(["hold", "--cells", "1", "--dir", str(tmp_path)]) == 1
    assert "hsnm_mv" not in capsys.readouterr().out


def test_missing_cell_fails(tmp_path, capsys):
    curve = inverter(0.5, 4.0)
    write_cell(tmp_path, "hold", 0, curve, curve)
    assert butterfly.main(["hold", "--cells", "2", "--dir", str(tmp_path)]) == 1
    assert "hsnm_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("e-01", "e-0l", 1),       # letter in a number
    lambda text: text[: len(text) // 2 + 7],              # cut in mid-line
    lambda text: text.replace("\n", " 1.0\n", 1),       # extra column
    lambda text: text.replace("5.000000000e-01", "nan", 1),
    lambda text: "".join(reversed(text.splitlines(True))),  # sweep runs backwards
    lambda text: "",
])
def test_garbled_curve_fails(tmp_path, capsys, damage):
    curve = inverter(0.5, 4.0)
    write_cell(tmp_path, "hold", 0, curve, curve)
    path = tmp_path / "hold_qb0.dat"
    path.write_text(damage(path.read_text()))
    assert butterfly.main(["hold", "--cells", "1", "--dir", str(tmp_path)]) == 1
    assert "hsnm_mv" not in capsys.readouterr().out


def test_truncated_sweep_fails(tmp_path, capsys):
    curve = inverter(0.5, 4.0)
    write_cell(tmp_path, "hold", 0, curve, curve[:600])
    assert butterfly.main(["hold", "--cells", "1", "--dir", str(tmp_path)]) == 1
    assert "hsnm_mv" not in capsys.readouterr().out


def test_non_inverting_curve_fails():
    curve = inverter(0.5, 4.0)
    rising = [(x, x) for x, _ in curve]
    with pytest.raises(butterfly.CurveError):
        butterfly.lobes(curve, rising)


def logistic(trip, gain, vdd=1.0, points=601):
    return [(x, vdd / (1.0 + math.exp(gain * (x - trip))))
            for x in (vdd * i / (points - 1) for i in range(points))]


def square_by_search(forward, backward):
    """Largest square with Q low and QB high, found by bisection on its side.

    A square with lower-left corner (x, y) and side s lies in that lobe when its
    lower-left corner is right of the backward curve, x >= g(y), and its
    upper-right corner is below the forward curve, y + s <= f(x + s).
    """
    def f(x):
        return _lookup(forward, x)

    def g(y):
        return _lookup(backward, y)

    best = 0.0
    for i in range(401):
        y = i / 400 * backward[-1][0]
        x = g(y)
        low, high = 0.0, 1.0
        if y > f(x):
            continue
        for _ in range(50):
            side = (low + high) / 2
            if y + side <= f(x + side):
                low = side
            else:
                high = side
        best = max(best, low)
    return best


def _lookup(curve, x):
    xs = [p[0] for p in curve]
    if x <= xs[0]:
        return curve[0][1]
    if x >= xs[-1]:
        return curve[-1][1]
    i = bisect.bisect_right(xs, x) - 1
    (x0, y0), (x1, y1) = curve[i], curve[i + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# Smooth, unequal inverters against an independent geometric search
@pytest.mark.parametrize("forward, backward", [((0.45, 25.0), (0.55, 15.0)),
                                               ((0.35, 12.0), (0.5, 30.0))])
def test_smooth_curves_match_search(forward, backward):
    forward = logistic(*forward)
    backward = logistic(*backward)
    upper, lower = butterfly.lobes(forward, backward)
    assert upper == pytest.approx(square_by_search(forward, backward), abs=2e-3)
    assert lower == pytest.approx(square_by_search(backward, forward), abs=2e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_weaker_lobe_is_the_margin(tmp_path, capsys, swap):
    forward, backward = inverter(0.3, 1000.0), inverter(0.6, 1000.0)
    if swap:
        forward, backward = backward, forward
    write_cell(tmp_path, "read", 0, forward, backward)
    assert butterfly.main(["read", "--cells", "1", "--dir", str(tmp_path)]) == 0
    assert figure(capsys, "rsnm_mv") == pytest.approx(300, abs=3)


def test_short_curve_fails(tmp_path, capsys):
    curve = inverter(0.5, 4.0)
    write_cell(tmp_path, "hold", 0, curve, curve[::100])
    assert butterfly.main(["hold", "--cells", "1", "--dir", str(tmp_path)]) == 1
    assert "hsnm_mv" not in capsys.readouterr().out


def test_reads_signoff_run_folder(tmp_path, capsys, monkeypatch):
    curve = inverter(0.5, 4.0)
    for cell in range(16):
        write_cell(tmp_path, "hold", cell, curve, curve)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path.parent)
    assert butterfly.main(["hold"]) == 0
    assert figure(capsys, "hsnm_mv") == pytest.approx(375, abs=1)
