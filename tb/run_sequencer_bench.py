#!/usr/bin/env python3
"""Runs the sequencer's self-checking bench in Icarus and prints its failure count."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/menvig_seq.sv", "model/menvig_model.sv", "tb/menvig_seq_bench.sv"]
TOP = "menvig_seq_bench"
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-sensitivity-entire-array"]

SUMMARY = re.compile(r"failures = (\d+)")
SEVERE = re.compile(r"(fatal|error)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def parse_log(text):
    """Failure count from the bench's stdout.

    Signoff reads every "name = value" line as a figure, so a line with "="
    other than the one summary is an error, as is any $fatal or $error.
    """
    counts = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if SEVERE.match(stripped):
            raise BenchError(f"line {number}: {stripped}")
        if "=" not in stripped and "failures" not in stripped:
            continue
        match = SUMMARY.fullmatch(stripped)
        if not match:
            raise BenchError(f"line {number} unreadable: {stripped}")
        counts.append(int(match.group(1)))

    if not counts:
        raise BenchError("no summary line")
    if len(counts) > 1:
        raise BenchError(f"{len(counts)} summary lines")
    return counts[0]


def run(command, cwd):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, help="seed of the random accesses (the bench has its own default)")
    args = parser.parse_args()

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_bench")
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / f"{TOP}.vvp"
    log = run_dir / "sequencer_bench.log"

    try:
        build = run(["iverilog", *IVERILOG_FLAGS, "-s", TOP, "-o", str(image),
                     *(str(ROOT / source) for source in SOURCES)], run_dir)
        sys.stderr.write(build.stderr)
        if build.returncode != 0:
            raise BenchError(f"iverilog exited with {build.returncode}")

        plusargs = [] if args.seed is None else [f"+seed={args.seed}"]
        sim = run(["vvp", "-N", str(image), *plusargs], run_dir)
        log.write_text(sim.stdout + sim.stderr)
        sys.stderr.write(sim.stderr)
        if sim.returncode != 0:
            raise BenchError(f"vvp exited with {sim.returncode}, log in {log}")

        failures = parse_log(sim.stdout)
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1

    for line in sim.stdout.splitlines():
        if not SUMMARY.fullmatch(line.strip()):
            print(line)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
