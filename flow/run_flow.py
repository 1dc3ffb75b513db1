#!/usr/bin/env python3
"""Stock OpenROAD flow on menvig_seq, with its route and slack figures."""

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "menvig_seq"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORES = 2
LOG_TAIL = 40

# OpenSTA reports 1e39 ns when no path is constrained
UNCONSTRAINED = 1e30

ROUTE_KEY = "detailedroute__route__drc_errors"
SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"


class FlowError(Exception):
    pass


def run_folder(environ):
    signoff_dir = environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir).resolve() / "orfs"
    return ROOT / "build" / "flow"


def read_number(path, key, since):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    if path.stat().st_mtime < since:
        raise FlowError(f"{path} is older than this run")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise FlowError(f"{path} can't be read as JSON ({error})") from error
    if not isinstance(data, dict) or key not in data:
        raise FlowError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    return value


def read_slack(path, key, since):
    slack = read_number(path, key, since)
    if abs(slack) >= UNCONSTRAINED:
        raise FlowError(f"{key} in {path} is {slack:g}, so no path is constrained")
    return float(slack)


def read_figures(route_json, report_json, since):
    violations = read_number(route_json, ROUTE_KEY, since)
    if violations < 0 or violations != int(violations):
        raise FlowError(f"{ROUTE_KEY} in {route_json} is not a count: {violations!r}")
    return {
        "route_violations": int(violations),
        "setup_slack_ns": read_slack(report_json, SETUP_KEY, since),
        "hold_slack_ns": read_slack(report_json, HOLD_KEY, since),
    }


def figure_lines(figures):
    return [
        f"route_violations = {figures['route_violations']}",
        f"setup_slack_ns = {figures['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {figures['hold_slack_ns']:.4f}",
    ]


def run_make(flow_home, work, log):
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    environ = dict(os.environ, NUM_CORES=str(CORES))
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environ).returncode
    if status != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-LOG_TAIL:]) + "\n")
        raise FlowError(f"make exited with status {status}, log in {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow's folder")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")

    # Reports of an earlier run must never be read as this one's.
    work = run_folder(os.environ)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    since = time.time()

    run_make(flow_home, work, work / "flow.log")

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    figures = read_figures(logs / "5_2_route.json", logs / "6_report.json", since)
    print("\n".join(figure_lines(figures)))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow failed: {error}")
