#!/usr/bin/env python3
# ======================================================================
# logic_bench.py  Icarus runs of the sequencer bench and reset test
# ======================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT        = pathlib.Path(__file__).resolve().parents[1]
KIT_VERILOG = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
               / "sky130_fd_sc_hd" / "verilog")

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------
BENCH_SOURCES   = ["tb/nv_seq_tb.sv", "rtl/nv_seq.sv", "model/navela_model.sv"]
RESET_SOURCES   = ["tb/nv_seq_reset_tb.sv", "rtl/nv_seq.sv"]
NETLIST_SOURCES = ["tb/nv_seq_reset_tb.sv", "build/seq/nv_seq.v",
                   KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]

# The kit's functional cell models, one unit of delay each; with -gspecify Icarus stops at the
# timing models' power pins
NETLIST_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
SHOWN_FAILURES  = 20


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------
# Each failed check prints one FAIL line, so the lines and the summary must agree
def parse_count(text, name, source):
    """The count on the one NAME = N line of a simulation log."""
    values = re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"{source}: no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{source}: {len(values)} '{name}' lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{source}: '{name} = {values[0]}' is not a count")
    count = int(values[0])
    failed = len(re.findall(r"^FAIL", text, re.MULTILINE))
    if failed != count:
        raise BenchError(f"{source}: {failed} FAIL lines against '{name} = {count}'")
    return count


def read_count(log, name):
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise BenchError(f"{log}: {error.strerror}") from None
    return parse_count(text, name, log)


def failure_lines(log):
    return [line for line in pathlib.Path(log).read_text().splitlines() if line.startswith("FAIL")]


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------
def simulate(label, sources, work, defines=()):
    """Compiles and runs one bench in work, and returns its log."""
    paths = [ROOT / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{label}: {path} is missing")

    binary      = work / f"{label}.vvp"
    log         = work / f"{label}.log"
    compile_log = work / f"{label}.compile.log"
    for stale in (binary, log):
        stale.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, paths)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    compile_log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label}: iverilog failed, see {compile_log}\n{result.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", str(binary)], cwd=work, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label}: vvp exited with {result.returncode}, see {log}")
    return log


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        logs = {"bench":         simulate("bench", BENCH_SOURCES, work),
                "reset_rtl":     simulate("reset_rtl", RESET_SOURCES, work),
                "reset_netlist": simulate("reset_netlist", NETLIST_SOURCES, work, NETLIST_DEFINES)}
        failures        = read_count(logs["bench"], "failures")
        unknown_rtl     = read_count(logs["reset_rtl"], "unknown_outputs")
        unknown_netlist = read_count(logs["reset_netlist"], "unknown_outputs")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for label, log in logs.items():
        lines = failure_lines(log)
        for line in lines[:SHOWN_FAILURES]:
            print(f"{label}: {line}")
        if len(lines) > SHOWN_FAILURES:
            print(f"{label}: {len(lines) - SHOWN_FAILURES} more FAIL lines in {log}")
    print(f"reset test: {unknown_rtl} unknown outputs on the RTL, {unknown_netlist} on the gate netlist")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_rtl + unknown_netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
