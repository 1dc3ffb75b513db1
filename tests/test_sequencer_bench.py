import importlib.util
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("run_sequencer_bench", ROOT / "tb" / "run_sequencer_bench.py")
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def clean_log():
    return (CASES / "sequencer_bench_clean.log").read_text()


def test_clean_log():
    assert runner.parse_log(clean_log()) == 0


def test_known_failure_count():
    assert runner.parse_log((CASES / "sequencer_bench_faulty.log").read_text()) == 3378


def test_missing_summary_fails():
    text = clean_log().replace("failures = 0\n", "")
    with pytest.raises(runner.BenchError, match="no summary"):
        runner.parse_log(text)


def test_empty_log_fails():
    with pytest.raises(runner.BenchError, match="no summary"):
        runner.parse_log("")


@pytest.mark.parametrize("summary", ["failures = twelve", "failures = -3", "failures: 3",
                                     "failures = 3 4", "failures = 3.0", "failure = 3"])
def test_garbled_summary_fails(summary):
    text = clean_log().replace("failures = 0", summary)
    with pytest.raises(runner.BenchError):
        runner.parse_log(text)


@pytest.mark.parametrize("second", ["failures = 0", "failures = 5"])
def test_two_summaries_fail(second):
    text = clean_log() + second + "\n"
    with pytest.raises(runner.BenchError, match="2 summary lines"):
        runner.parse_log(text)


def test_stray_figure_fails():
    text = "reads = 12\n" + clean_log()
    with pytest.raises(runner.BenchError, match="unreadable"):
        runner.parse_log(text)


@pytest.mark.parametrize("line", ["FATAL: model/menvig_model.sv:101: menvig_model: cannot open p.txt",
                                  "ERROR: tb/menvig_seq_bench.sv:12: assertion"])
def test_fatal_or_error_fails(line):
    text = line + "\n       Time: 0  Scope: menvig_seq_bench.macro\n" + clean_log()
    with pytest.raises(runner.BenchError, match="line 1"):
        runner.parse_log(text)


def tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def run_main(tmp_path, monkeypatch, vvp_body, iverilog_body="exit 0"):
    """The runner's exit status with stand-in iverilog and vvp."""
    tools = tmp_path / "tools"
    tools.mkdir()
    tool(tools, "iverilog", iverilog_body)
    tool(tools, "vvp", vvp_body)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(sys, "argv", ["run_sequencer_bench.py"])
    return runner.main()


def test_runner_prints_the_count(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "echo 'bench: one line'; echo 'failures = 7'") == 0
    assert capsys.readouterr().out.splitlines() == ["bench: one line", "failures = 7"]


def test_compile_error_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "echo 'failures = 0'", "echo 'syntax error' >&2; exit 2") == 1


def test_vvp_status_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "echo 'failures = 0'; exit 1") == 1


def test_vvp_crash_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "echo 'failures = 0'; kill -SEGV $$") == 1


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(sys, "argv", ["run_sequencer_bench.py"])
    assert runner.main() == 1
