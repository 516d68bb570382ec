import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import seq_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq_bench"


def log(name):
    return (CASES / name).read_text()


def fake_vvp(tmp_path, case, status=0):
    """A stand-in for vvp that prints a case's log and exits with the given status."""
    script = tmp_path / f"vvp_{status}"
    script.write_text(f"#!/bin/sh\ncat '{CASES / case}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


# PARSING

def test_figures_of_a_good_log():
    assert seq_bench.read_figures(log("good.log")) == {"failures": 3, "unknown_outputs": 1}


@pytest.mark.parametrize("case, message", [
    ("missing_figure.log", "no figure line for unknown_outputs"),
    ("garbled.log", "garbled figure line: 'failures = 3 of 716'"),
    ("garbled_unknown.log", "garbled figure line: 'unknown_outputs = x'"),
    ("repeated_figure.log", "failures printed twice"),
    ("no_end.log", "did not finish"),
])
def test_bad_logs_fail(case, message):
    with pytest.raises(seq_bench.BenchError, match=message):
        seq_bench.read_figures(log(case))


def test_empty_log_fails():
    with pytest.raises(seq_bench.BenchError, match="no figure line for failures, unknown_outputs"):
        seq_bench.read_figures("")


def test_report_keeps_scenarios_mismatches_figures_and_end():
    lines = seq_bench.report_lines(log("good.log"))
    assert lines[0] == "scenario power_up: 349 checks, 0 mismatches"
    assert sum(line.startswith("mismatch ") for line in lines) == 3
    assert lines[-3:] == ["failures = 3", "unknown_outputs = 1", "end of seq_bench, 716 checks in 3 scenarios"]
    assert not any("$finish" in line for line in lines)


# EXIT STATUS

def test_good_run_exits_zero_and_prints_figures(tmp_path, capsys):
    assert seq_bench.main(["--out", str(tmp_path), "--iverilog", "true", "--vvp", fake_vvp(tmp_path, "good.log")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 3" in out and "unknown_outputs = 1" in out
    assert (tmp_path / "seq_bench.log").read_text() == log("good.log")


def test_run_folder_from_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq_bench.main(["--iverilog", "true", "--vvp", fake_vvp(tmp_path, "good.log")]) == 0
    assert (tmp_path / "seq_bench.log").is_file()


@pytest.mark.parametrize("iverilog, case, status", [
    ("false", "good.log", 0),
    ("true", "good.log", 1),
    ("true", "missing_figure.log", 0),
    ("true", "garbled.log", 0),
    ("true", "no_end.log", 0),
])
def test_failed_runs_exit_non_zero(tmp_path, iverilog, case, status):
    vvp = fake_vvp(tmp_path, case, status)
    assert seq_bench.main(["--out", str(tmp_path), "--iverilog", iverilog, "--vvp", vvp]) == 1


def test_missing_simulator_exits_non_zero(tmp_path):
    assert seq_bench.main(["--out", str(tmp_path), "--iverilog", "true", "--vvp", str(tmp_path / "nothing")]) == 1
