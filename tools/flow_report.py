#!/usr/bin/env python3
# ======================================================================
# flow_report.py  Runs the sequencer flow and prints its figures
# ======================================================================
"""Each slack is read twice, per corner from flow/corner_slack.tcl's report and as the worst in the flow's
metrics, and the two must agree. No figure is printed unless every value is read.
"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT          = pathlib.Path(__file__).resolve().parents[1]
RUN           = ROOT / "flow" / "run.sh"
DESIGN_FOLDER = pathlib.PurePath("sky130hd", "nv_seq", "base")
CORNERS       = ("slow", "fast")

# Seconds of each time unit that OpenSTA may report in
UNIT_SECONDS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}

# Metric and report agree to their printed digits
AGREEMENT_NS = 0.001

# OpenSTA's slack where no path is constrained is 1e30
UNCONSTRAINED_NS = 1e20


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------


def read_json(path):
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a JSON object")
    return data


def number(value, where):
    """A finite number; a bool or a string is refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: {value!r} is not a finite number")
    return float(value)


def metric(data, key, path):
    if key not in data:
        raise ReportError(f"{path}: no {key}")
    return number(data[key], f"{path}: {key}")


def unit_to_ns(text, where):
    """Nanoseconds in one unit such as '1ns', '1ps' or '10ps'."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d+)?)?\s*(fs|ps|ns|us)\s*", str(text))
    if not match:
        raise ReportError(f"{where}: unknown time unit {text!r}")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * UNIT_SECONDS[match.group(2)] / UNIT_SECONDS["ns"]


def read_route_violations(route_json, drc_report):
    """Violations after detailed routing, from the metric and the router's report."""
    data = read_json(route_json)
    count = metric(data, "detailedroute__route__drc_errors", route_json)
    if count < 0 or count != int(count):
        raise ReportError(f"{route_json}: {count} is not a count")
    try:
        text = pathlib.Path(drc_report).read_text()
    except FileNotFoundError:
        raise ReportError(f"{drc_report}: missing") from None
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type"))
    if listed != int(count):
        raise ReportError(f"{route_json} counts {int(count)} violations, {drc_report} lists {listed}")
    return int(count)


def read_corner_slack(path):
    """Setup and hold slack of each corner in ns, from the report of flow/corner_slack.tcl."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path}: missing") from None
    values = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+(?: \w+)?)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ReportError(f"{path}: unreadable line {line!r}")
        name, value = match.groups()
        if name in values:
            raise ReportError(f"{path}: {name} given twice")
        values[name] = value
    if "unit" not in values:
        raise ReportError(f"{path}: no unit")
    scale = unit_to_ns(values.pop("unit"), path)
    slack = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            key = f"{corner} {check}"
            if key not in values:
                raise ReportError(f"{path}: no {key}")
            try:
                value = float(values.pop(key))
            except ValueError:
                raise ReportError(f"{path}: {key} is not a number") from None
            slack[corner, check] = number(value, f"{path}: {key}") * scale
    if values:
        raise ReportError(f"{path}: unexpected entries {sorted(values)}")
    return slack


def read_worst_metrics(report_json, floorplan_json):
    """Worst setup and hold slack over all corners in ns, from the flow's final metrics."""
    units = read_json(floorplan_json)
    if "run__flow__platform__time_units" not in units:
        raise ReportError(f"{floorplan_json}: no run__flow__platform__time_units")
    scale = unit_to_ns(units["run__flow__platform__time_units"], floorplan_json)
    data = read_json(report_json)
    return {check: metric(data, f"finish__timing__{check}__ws", report_json) * scale
            for check in ("setup", "hold")}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------


def figures(folder):
    """The three figures of a finished flow in folder, or ReportError."""
    folder = pathlib.Path(folder)
    logs = folder / "logs" / DESIGN_FOLDER
    reports = folder / "reports" / DESIGN_FOLDER

    violations = read_route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    worst = read_worst_metrics(logs / "6_report.json", logs / "2_1_floorplan.json")

    result = {"route_violations": violations}
    for check in ("setup", "hold"):
        corner_worst = min(slack[corner, check] for corner in CORNERS)
        # Catch a unit, sign or setup/hold slip in either source by comparing them
        if abs(corner_worst - worst[check]) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack {corner_worst:.4f} ns over the corners, "
                              f"{worst[check]:.4f} ns in the flow's metrics")
        if abs(corner_worst) >= UNCONSTRAINED_NS:
            raise ReportError(f"worst {check} slack {corner_worst:g} ns: no constrained path")
        result[f"{check}_slack_ns"] = corner_worst
    return result


def format_figures(result):
    return [f"route_violations = {result['route_violations']}",
            f"setup_slack_ns = {result['setup_slack_ns']:.4f}",
            f"hold_slack_ns = {result['hold_slack_ns']:.4f}"]


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer's OpenROAD flow and print its figures.")
    parser.add_argument("folder", nargs="?", help="output folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--no-run", action="store_true", help="read a finished flow without running it")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow_report: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    if not args.no_run:
        # Keep the run script's lines off stdout, where only figures go
        flow = subprocess.run([str(RUN), folder], stdout=subprocess.PIPE, text=True)
        sys.stderr.write(flow.stdout)
        if flow.returncode != 0:
            print(f"flow_report: the flow failed (exit {flow.returncode})", file=sys.stderr)
            return 1

    try:
        result = figures(folder)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
