"""Static noise margin of bit cells from their butterfly curves."""

import argparse
import math
import os
import sys
from pathlib import Path

MIN_POINTS = 20

# A lobe is only counted once the curves cross between the two lobes by more
# than this, so a monostable cell is not credited with the sliver left by the
# finite sweep step at its one stable point.
CROSSING_TOLERANCE_V = 1e-3

FIGURES = {"hold": "hsnm_mv", "read": "rsnm_mv"}


class CurveError(ValueError):
    """A transfer curve that is missing, unreadable or incomplete."""


def read_curve(path):
    """Two columns as the benches write them: the forced node, then the node it drives."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such curve")
    points = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise CurveError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            try:
                x, y = float(fields[0]), float(fields[1])
            except ValueError:
                raise CurveError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(x) and math.isfinite(y)):
                raise CurveError(f"{path}:{number}: not finite: {line.strip()!r}")
            points.append((x, y))
    if len(points) < MIN_POINTS:
        raise CurveError(f"{path}: {len(points)} points, at least {MIN_POINTS} needed")
    for (x0, _), (x1, _) in zip(points, points[1:]):
        if not x1 > x0:
            raise CurveError(f"{path}: sweep does not rise at {x0!r} -> {x1!r}")
    return points


def check_pair(forward, backward, names=("forward", "backward")):
    """Both sweeps must cover the same range, and that range every output."""
    for (curve, name), (other, _) in zip(((forward, names[0]), (backward, names[1])),
                                          ((backward, names[1]), (forward, names[0]))):
        low, high = curve[0][0], curve[-1][0]
        step = (high - low) / (len(curve) - 1)
        if abs(low - other[0][0]) > step / 2 or abs(high - other[-1][0]) > step / 2:
            raise CurveError(f"{name}: sweep {low:g}..{high:g} V differs from "
                             f"{other[0][0]:g}..{other[-1][0]:g} V, truncated?")
        outputs = [y for _, y in curve]
        if min(outputs) < low - 2 * step or max(outputs) > high + 2 * step:
            raise CurveError(f"{name}: output {min(outputs):g}..{max(outputs):g} V leaves "
                             f"the sweep {low:g}..{high:g} V, truncated?")


def _diagonal_positions(points, swap):
    """Position c = y - x of each point along the 45 degree lines, with its x."""
    pairs = [((x, y) if not swap else (y, x)) for x, y in points]
    cs = [y - x for x, y in pairs]
    xs = [x for x, _ in pairs]
    rising = cs[-1] > cs[0]
    for c0, c1 in zip(cs, cs[1:]):
        if (c1 > c0) != rising or c1 == c0:
            raise CurveError("curve is not an inverting transfer curve (gain above 1 somewhere)")
    if not rising:
        cs.reverse()
        xs.reverse()
    return cs, xs


def _interpolate(cs, xs, c):
    low, high = 0, len(cs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if cs[middle] <= c:
            low = middle
        else:
            high = middle
    c0, c1 = cs[low], cs[high]
    t = (c - c0) / (c1 - c0)
    return xs[low] + t * (xs[high] - xs[low])


def lobes(forward, backward):
    """Largest squares, in volts, of the two lobes.

    forward holds (Q, QB) with Q forced, backward holds (QB, Q) with QB forced.
    Along each line QB = Q + c the square's diagonal joins the two curves, so its
    side is the difference of their Q coordinates there (Seevinck's method).
    The first lobe is the one with Q low and QB high. A lobe that does not exist
    is returned as 0.
    """
    c_forward, x_forward = _diagonal_positions(forward, swap=False)
    c_backward, x_backward = _diagonal_positions(backward, swap=True)
    low = max(c_forward[0], c_backward[0])
    high = min(c_forward[-1], c_backward[-1])
    if not high > low:
        raise CurveError("the two curves do not overlap")
    grid = sorted({c for c in c_forward + c_backward if low <= c <= high})
    gaps = [_interpolate(c_forward, x_forward, c) - _interpolate(c_backward, x_backward, c)
            for c in grid]
    upper = max([0.0] + gaps)
    lower = max([0.0] + [-d for d in gaps])
    signs = [d > 0 for d in gaps if abs(d) > CROSSING_TOLERANCE_V]
    crossings = sum(1 for s0, s1 in zip(signs, signs[1:]) if s0 != s1)
    if crossings == 0:
        return (upper, 0.0) if upper > lower else (0.0, lower)
    return upper, lower


def cell_margin(forward_path, backward_path):
    forward = read_curve(forward_path)
    backward = read_curve(backward_path)
    check_pair(forward, backward, (str(forward_path), str(backward_path)))
    return lobes(forward, backward)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menvig.butterfly",
                                     description="Static noise margin of every cell from its butterfly curves.")
    parser.add_argument("mode", choices=sorted(FIGURES), help="curve prefix and figure name")
    parser.add_argument("--cells", type=int, default=16, help="number of cells written (default 16)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder holding the curves (default $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    worst = None
    try:
        for cell in range(args.cells):
            forward = folder / f"{args.mode}_q{cell}.dat"
            backward = folder / f"{args.mode}_qb{cell}.dat"
            first, second = cell_margin(forward, backward)
            margin = min(first, second)
            if margin == 0.0:
                print(f"cell {cell}: only one lobe, the cell is monostable", file=sys.stderr)
            print(f"cell {cell}: lobes {1000 * first:.1f} mV and {1000 * second:.1f} mV", file=sys.stderr)
            if worst is None or margin < worst[0]:
                worst = (margin, cell)
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    if worst is None:
        print("butterfly: no cells", file=sys.stderr)
        return 1
    print(f"lowest margin in cell {worst[1]}")
    print(f"{FIGURES[args.mode]} = {1000 * worst[0]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
