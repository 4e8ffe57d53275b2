# ======================================================================
# test_logic_bench.py  Tests of the sequencer logic bench script
# ======================================================================

import pathlib
import sys

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402


# ----------------------------------------------------------------------
# Logs with a known answer
# ----------------------------------------------------------------------
def test_failure_count_read():
    assert logic_bench.read_count(CASES / "logic_bench_failures.log", "failures") == 3


def test_unknown_outputs_read():
    assert logic_bench.read_count(CASES / "logic_reset_rtl.log", "unknown_outputs") == 1
    assert logic_bench.read_count(CASES / "logic_reset_netlist.log", "unknown_outputs") == 2


def test_figures_add_the_two_reset_runs(tmp_path, monkeypatch, capsys):
    logs = {"bench": "logic_bench_failures.log", "reset_rtl": "logic_reset_rtl.log",
            "reset_netlist": "logic_reset_netlist.log"}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", lambda label, *rest: CASES / logs[label])
    assert logic_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 3" in lines
    assert "unknown_outputs = 3" in lines
    assert sum(line.startswith("bench: FAIL") for line in lines) == 3


# ----------------------------------------------------------------------
# Bad logs must fail
# ----------------------------------------------------------------------
@pytest.mark.parametrize("log, message", [
    ("logic_bench_truncated.log", "no 'failures = N' line"),
    ("logic_bench_garbled.log", "is not a count"),
    ("logic_bench_twice.log", "2 'failures' lines"),
    ("logic_bench_mismatch.log", "2 FAIL lines against 'failures = 0'"),
    ("logic_reset_rtl.log", "no 'failures = N' line"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.read_count(CASES / log, "failures")


def test_missing_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_count(CASES / "logic_absent.log", "failures")


def test_failed_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    def broken(label, *rest):
        raise logic_bench.BenchError(f"{label}: iverilog failed")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", broken)
    assert logic_bench.main() != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "iverilog failed" in captured.err


# ----------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------
def test_reset_test_counts_unreset_flops(tmp_path):
    sources = ["tb/nv_seq_reset_tb.sv", CASES / "logic_seq_no_reset.sv"]
    log = logic_bench.simulate("reset", sources, tmp_path)
    # Three outputs unknown at five reads with EN low, then two and one after the first EN-high edges
    assert logic_bench.read_count(log, "unknown_outputs") == 18


def test_reset_test_passes_on_the_sequencer(tmp_path):
    log = logic_bench.simulate("reset", logic_bench.RESET_SOURCES, tmp_path)
    assert logic_bench.read_count(log, "unknown_outputs") == 0


def test_source_that_does_not_compile_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        logic_bench.simulate("garbled", [CASES / "logic_garbled.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="is missing"):
        logic_bench.simulate("absent", [CASES / "logic_absent.sv"], tmp_path)


def test_run_without_summary_fails(tmp_path):
    log = logic_bench.simulate("no_summary", [CASES / "logic_no_summary.sv"], tmp_path)
    with pytest.raises(logic_bench.BenchError, match="no 'failures = N' line"):
        logic_bench.read_count(log, "failures")
