#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of one signoff run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from menvig.butterfly import cell_margin, read_curve  # noqa: E402
from menvig.model_bench import parse_print  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
CORNER_VDD = {"tt": 1.20, "ss_cold": 1.08, "ff_hot": 1.32, "sf": 1.08, "fs": 1.08}
CORNER_TEMP = {"tt": 25, "ss_cold": -40, "ff_hot": 125, "sf": -40, "fs": 125}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
CELLS = 16
SIZE = (6.0, 3.6)
DPI = 100

# the marker leaves the sequencer model one clock-to-output after the access
# edge and ramps over 100 ps, as read_access.sp takes it
CLOCK_TO_Q_NS = 0.398282
MARK_HALF_RAMP_NS = 0.05


def folder_of(where):
    """A run's folder name from signoff's 'where' text, 'ff_hot temp=125 sample 14'."""
    return where.replace("=", "_").replace(" ", "_")


def worst_run(spec, row):
    """The 'where' and value of the lowest figure of one row in values.csv."""
    with (spec / "values.csv").open() as handle:
        rows = [r for r in csv.DictReader(handle) if r["row"] == row]
    if not rows:
        sys.exit(f"plots: no values of {row} in {spec / 'values.csv'}")
    worst = min(rows, key=lambda r: float(r["value"]))
    return worst["where"], float(worst["value"])


def idle_versus_temperature(spec, run, out):
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "model" / corner
        with (folder / "idle_curve.csv").open() as handle:
            curve = [(float(r["temp_c"]), float(r["model_idle_ua"])) for r in csv.DictReader(handle)]
        axes.semilogy([c for c, _ in curve], [1000 * i for _, i in curve], color=COLOURS[corner],
                      label=f"{corner}, {CORNER_VDD[corner]:.2f} V")

        # the whole macro by operating point: the model bench's own at the
        # corner's temperature, and the idle bench's at 125 C
        points = [(CORNER_TEMP[corner], parse_print((folder / "macro_idle.log").read_text(), "idle_ua"))]
        hot = spec / "idle" / f"{corner}_temp_125" / "run.log"
        if hot.is_file():
            points.append((125, parse_print(hot.read_text(), "idle_ua")))
        axes.semilogy([c for c, _ in points], [1000 * i for _, i in points], "o", color=COLOURS[corner],
                      markerfacecolor="none")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Idle current (nA)")
    axes.set_title(f"Idle current: model (lines), extracted macro (circles), run {run}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "idle_vs_temperature.png", dpi=DPI)
    plt.close(fig)


def worst_cell(folder, mode):
    margins = []
    for cell in range(CELLS):
        first, second = cell_margin(folder / f"{mode}_q{cell}.dat", folder / f"{mode}_qb{cell}.dat")
        margins.append((min(first, second), cell))
    return min(margins)


def butterflies(spec, run, out):
    fig, panels = plt.subplots(1, 2, figsize=SIZE)
    for axes, (mode, row) in zip(panels, (("hold", "hold_margin"), ("read", "read_margin"))):
        where, value = worst_run(spec, row)
        folder = spec / row / folder_of(where)
        margin, cell = worst_cell(folder, mode)
        forward = read_curve(folder / f"{mode}_q{cell}.dat")
        backward = read_curve(folder / f"{mode}_qb{cell}.dat")
        axes.plot([x for x, _ in forward], [y for _, y in forward], color="tab:blue")
        axes.plot([y for _, y in backward], [x for x, _ in backward], color="tab:red")
        axes.set_aspect("equal")
        axes.set_xlabel("Q (V)")
        axes.set_ylabel("QB (V)")
        axes.set_title(f"{mode}, {where}\ncell {cell}, {1000 * margin:.1f} mV", fontsize=8)
        axes.grid(True, alpha=0.3)
    fig.suptitle(f"Worst butterflies of the mismatch run, extracted cell, run {run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "butterflies.png", dpi=DPI)
    plt.close(fig)


def read_waveform(spec, run, out, where):
    path = spec / "read_access" / folder_of(where) / "read_wave.dat"
    columns = [[float(v) for v in line.split()] for line in path.read_text().splitlines() if line.strip()]
    time_ns = [1e9 * row[0] for row in columns]
    names = ("edge_mark", "WL15", "SRC15", "SAE", "BL15", "BLB15", "Q15")
    traces = {name: [row[2 * k + 1] for row in columns] for k, name in enumerate(names)}

    mark = traces["edge_mark"]
    crossing = next(k for k in range(1, len(mark)) if mark[k - 1] < 0.5 <= mark[k])
    t0, t1 = time_ns[crossing - 1], time_ns[crossing]
    m0, m1 = mark[crossing - 1], mark[crossing]
    edge_ns = t0 + (0.5 - m0) * (t1 - t0) / (m1 - m0) - CLOCK_TO_Q_NS - MARK_HALF_RAMP_NS

    fig, axes = plt.subplots(figsize=SIZE)
    for name in names[1:]:
        axes.plot([t - edge_ns for t in time_ns], traces[name], label=name)
    axes.set_xlim(-0.5, 8)
    axes.set_xlabel("Time from the access edge (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Read of the far word (0x5555), {where}, extracted, run {run}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(out / "read_waveform.png", dpi=DPI)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, build/signoff/menvig/spec")
    parser.add_argument("run", help="the run's name in the datasheet")
    parser.add_argument("--read", default="ss_cold temp=125 vdd=1.08", help="the read_access run to draw")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args()

    idle_versus_temperature(args.spec, args.run, args.out)
    butterflies(args.spec, args.run, args.out)
    read_waveform(args.spec, args.run, args.out, args.read)
    return 0


if __name__ == "__main__":
    sys.exit(main())
