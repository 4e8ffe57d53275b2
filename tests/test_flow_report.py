# ======================================================================
# test_flow_report.py  Tests of the sequencer flow's figure reader
# ======================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "flow_report.py"

sys.path.insert(0, str(ROOT / "tools"))
import flow_report  # noqa: E402

KNOWN = {"route": "flow_route.json", "drc": "flow_route_drc.rpt", "corners": "flow_corner_slack.rpt",
         "report": "flow_report.json", "floorplan": "flow_floorplan.json"}


def make_run(tmp_path, **cases):
    """A finished flow's folder holding the known cases, with some replaced or left out (None)."""
    chosen = dict(KNOWN, **cases)
    logs = tmp_path / "logs" / flow_report.DESIGN_FOLDER
    reports = tmp_path / "reports" / flow_report.DESIGN_FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    places = {"route": logs / "5_2_route.json", "drc": reports / "5_route_drc.rpt",
              "corners": reports / "6_corner_slack.rpt", "report": logs / "6_report.json",
              "floorplan": logs / "2_1_floorplan.json"}
    for key, case in chosen.items():
        if case is not None:
            shutil.copy(CASES / case, places[key])
    return tmp_path


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--no-run", str(folder)], capture_output=True, text=True)


def figures_of(stdout):
    lines = stdout.splitlines()
    assert all(" = " in line for line in lines)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def assert_fails(folder, reason):
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------


def test_known_answer(tmp_path):
    result = run(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 0", "setup_slack_ns = 1.2430",
                                          "hold_slack_ns = 0.1426"]


def test_violations_counted(tmp_path):
    result = run(make_run(tmp_path, route="flow_route_three.json", drc="flow_route_drc_three.rpt"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["route_violations"] == 3


def test_picoseconds_converted(tmp_path):
    result = run(make_run(tmp_path, corners="flow_corner_slack_ps.rpt", report="flow_report_ps.json",
                          floorplan="flow_floorplan_ps.json"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == pytest.approx({"route_violations": 0, "setup_slack_ns": 1.243,
                                                       "hold_slack_ns": 0.1426})


# ----------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------
# The known case has its worst setup at the first corner and its worst hold at the second; the
# reversed case has them the other way round


def test_worst_first_corner_setup_second_corner_hold(tmp_path):
    figures = figures_of(run(make_run(tmp_path)).stdout)
    assert figures["setup_slack_ns"] == pytest.approx(1.2430)
    assert figures["hold_slack_ns"] == pytest.approx(0.1426)


def test_worst_second_corner_setup_first_corner_hold(tmp_path):
    result = run(make_run(tmp_path, corners="flow_corner_slack_reversed.rpt", report="flow_report_reversed.json"))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["setup_slack_ns"] == pytest.approx(0.8712)
    assert figures["hold_slack_ns"] == pytest.approx(0.0931)


# ----------------------------------------------------------------------
# Slips caught
# ----------------------------------------------------------------------


def test_picoseconds_read_as_nanoseconds(tmp_path):
    assert_fails(make_run(tmp_path, corners="flow_corner_slack_ps_as_ns.rpt"), "worst setup slack")


def test_metric_unit_ignored(tmp_path):
    assert_fails(make_run(tmp_path, report="flow_report_ps.json"), "worst setup slack")


def test_setup_and_hold_swapped(tmp_path):
    assert_fails(make_run(tmp_path, corners="flow_corner_slack_swapped.rpt"), "worst setup slack")


def test_sign_swapped(tmp_path):
    assert_fails(make_run(tmp_path, corners="flow_corner_slack_sign.rpt"), "worst setup slack")


def test_violations_disagree(tmp_path):
    assert_fails(make_run(tmp_path, drc="flow_route_drc_three.rpt"), "lists 3")


# ----------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------


@pytest.mark.parametrize("missing", sorted(KNOWN))
def test_missing_file(tmp_path, missing):
    assert_fails(make_run(tmp_path, **{missing: None}), "missing")


@pytest.mark.parametrize("cases, reason", [
    ({"corners": "flow_corner_slack_no_fast_hold.rpt"}, "no fast hold"),
    ({"corners": "flow_corner_slack_garbled.rpt"}, "not a number"),
    ({"corners": "flow_corner_slack_no_unit.rpt"}, "no unit"),
    ({"report": "flow_report_no_hold.json"}, "no finish__timing__hold__ws"),
    ({"report": "flow_report_truncated.json"}, "not JSON"),
    ({"floorplan": "flow_report.json"}, "no run__flow__platform__time_units"),
    ({"corners": "flow_corner_slack_unconstrained.rpt", "report": "flow_report_unconstrained.json"},
     "no constrained path"),
])
def test_garbled_input(tmp_path, cases, reason):
    assert_fails(make_run(tmp_path, **cases), reason)


def test_string_value_refused():
    with pytest.raises(flow_report.ReportError, match="not a finite number"):
        flow_report.number("1.24", "case")


def test_unknown_unit_refused():
    with pytest.raises(flow_report.ReportError, match="unknown time unit"):
        flow_report.unit_to_ns("1 fortnight", "case")


# ----------------------------------------------------------------------
# Failed flow
# ----------------------------------------------------------------------


def test_failed_flow_prints_nothing(tmp_path, monkeypatch, capsys):
    make_run(tmp_path)
    monkeypatch.setattr(flow_report, "RUN", pathlib.Path("/bin/false"))
    assert flow_report.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
