import importlib.util
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def figures(route="flow_route.json", report="flow_report.json", since=0.0):
    return run_flow.read_figures(CASES / route, CASES / report, since)


def test_known_answer():
    found = figures()
    assert found["route_violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(-0.0875, abs=1e-9)
    assert found["hold_slack_ns"] == pytest.approx(0.1425, abs=1e-9)


def test_figure_lines():
    lines = run_flow.figure_lines(figures())
    assert lines == [
        "route_violations = 3",
        "setup_slack_ns = -0.0875",
        "hold_slack_ns = 0.1425",
    ]


def test_missing_key_fails():
    with pytest.raises(run_flow.FlowError, match="finish__timing__hold__ws"):
        figures(report="flow_report_no_hold.json")


def test_garbled_report_fails():
    with pytest.raises(run_flow.FlowError, match="JSON"):
        figures(report="flow_report_garbled.json")


def test_text_count_fails():
    with pytest.raises(run_flow.FlowError, match="not a number"):
        figures(route="flow_route_text.json")


def test_unconstrained_slack_fails():
    with pytest.raises(run_flow.FlowError, match="no path is constrained"):
        figures(report="flow_report_unconstrained.json")


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="no report"):
        run_flow.read_figures(CASES / "flow_route.json", tmp_path / "6_report.json", 0.0)


def test_stale_report_fails(tmp_path):
    report = tmp_path / "6_report.json"
    shutil.copy(CASES / "flow_report.json", report)
    os.utime(report, (1000.0, 1000.0))
    with pytest.raises(run_flow.FlowError, match="older"):
        run_flow.read_figures(CASES / "flow_route.json", report, 2000.0)
    assert run_flow.read_figures(CASES / "flow_route.json", report, 500.0)["hold_slack_ns"] > 0


def test_run_folder():
    assert run_flow.run_folder({}) == ROOT / "build" / "flow"
    assert run_flow.run_folder({"SIGNOFF_DIR": ""}) == ROOT / "build" / "flow"
    assert run_flow.run_folder({"SIGNOFF_DIR": "/tmp/bench"}) == Path("/tmp/bench/orfs")


def test_failed_make_fails(tmp_path, capsys):
    shutil.copy(CASES / "flow_failing.mk", tmp_path / "Makefile")
    log = tmp_path / "flow.log"
    with pytest.raises(run_flow.FlowError, match="make exited with status 2"):
        run_flow.run_make(tmp_path, tmp_path / "work", log)
    assert "placement stopped with an error" in capsys.readouterr().err


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    with pytest.raises(run_flow.FlowError, match="FLOW_HOME"):
        run_flow.main()
    assert not (tmp_path / "signoff").exists()
