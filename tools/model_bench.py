#!/usr/bin/env python3
# ======================================================================
# model_bench.py  Model against transistors on the load step
# ======================================================================
"""Command bench of the row model_undershoot, run by signoff at each corner.

Runs the block decks of model/decks and the transistor load step of
benches/loadstep.sp on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, turns the
block runs into model parameters, runs the model's load step in Icarus
and prints both undershoots and their difference.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT        = Path.cwd()
MODEL       = ROOT / "model" / "navela_model.sv"
MODEL_BENCH = ROOT / "tb" / "navela_loadstep_tb.sv"
DECKS       = ROOT / "model" / "decks"
LOAD_STEP   = ROOT / "benches" / "loadstep.sp"
STEP_NS     = 20.0         # model step while it wakes
SPICE_LIMIT = 1800         # seconds for one ngspice run
MODEL_LIMIT = 600          # seconds for the Icarus run


class BenchError(Exception):
    """A run failed or printed no figure."""


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------
def miller_geometry(netlist_text):
    """Miller capacitor W, L and zero resistor L of the nv_ea in the netlist."""
    match = re.search(r"^\.subckt nv_ea\b.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not match:
        raise BenchError("netlist has no nv_ea")
    body = re.sub(r"\n\+", " ", match.group(0))
    capacitor = resistor = None
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        sizes = dict(re.findall(r"\b([lw])\s*=\s*([0-9.eE+-]+)", line, re.I))
        sizes = {key.lower(): float(value) for key, value in sizes.items()}
        if "cap_mim_m3_1" in line and {fields[1], fields[2]} == {"zero", "out1"}:
            capacitor = (sizes["w"], sizes["l"])
        if "res_high_po_0p35" in line and {fields[1], fields[2]} == {"zero", "GATE"}:
            resistor = sizes["l"]
    if capacitor is None or resistor is None:
        raise BenchError("nv_ea has no Miller capacitor or zero resistor between zero, out1 and GATE")
    return capacitor, resistor


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def write_deck(body_path, folder, name, parameters=""):
    """Deck of a block run: its title, the corner, the cells, its body."""
    lines = Path(body_path).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include benches/")]
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'cells' / 'navela_ldo.spice'}",
            f".include {DECKS / 'model_core.inc'}"]
    if parameters:
        head.append(parameters)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(head + body) + "\n")
    return deck


def run_spice(deck, folder):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=SPICE_LIMIT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error\b|fatal error", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return model_params.read_figures(log)


def output_network(deck_text):
    """Output capacitor and ESR of the transistor load step."""
    capacitor = re.search(r"^cout\s+\S+\s+\S+\s+([0-9.]+)u\s*$", deck_text, re.M | re.I)
    esr = re.search(r"^resr\s+\S+\s+\S+\s+([0-9.]+)\s*$", deck_text, re.M | re.I)
    if not capacitor or not esr:
        raise BenchError("load step deck has no cout in uF or resr in ohm")
    return float(capacitor.group(1)) * 1e-6, float(esr.group(1))


def run_model(folder, parameter_file, vdd):
    binary = folder / "model_loadstep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(MODEL_BENCH)],
                              capture_output=True, text=True, timeout=MODEL_LIMIT)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+vin={vdd}"],
                            cwd=folder, capture_output=True, text=True, timeout=MODEL_LIMIT)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed, see {folder / 'model.log'}")
    return model_params.read_figures(folder / "model.log")


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def undershoot_error(model, transistor):
    """Model's undershoot against the transistors', in percent."""
    if transistor <= 0 or model <= 0:
        raise BenchError(f"undershoot not positive: model {model} mV, transistors {transistor} mV")
    return abs(model - transistor) / transistor * 100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (cc_w, cc_l), rz_l = miller_geometry(netlist)

    loop = run_spice(write_deck(DECKS / "loop.sp", folder, "loop",
                                f".param cc_w={cc_w} cc_l={cc_l} rz_l={rz_l}"), folder)
    if "gate_v" not in loop:
        raise BenchError("loop run printed no gate_v")
    run_spice(write_deck(DECKS / "pass.sp", folder, "pass"), folder)
    run_spice(write_deck(DECKS / "slew.sp", folder, "slew", f".param gate_v={loop['gate_v']}"), folder)

    step_text = LOAD_STEP.read_text()
    transistor = run_spice(write_deck(LOAD_STEP, folder, "loadstep"), folder)
    if "undershoot_mv" not in transistor:
        raise BenchError("transistor load step printed no undershoot")

    try:
        parameters = model_params.extract(folder, vdd)
    except model_params.ParameterError as error:
        raise BenchError(str(error)) from error
    parameters["out_c"], parameters["out_esr"] = output_network(step_text)
    parameters["step_ns"] = STEP_NS
    parameter_file = folder / "model_parameters.txt"
    model_params.write_parameters(parameters, parameter_file)

    model = run_model(folder, parameter_file, vdd)
    for name in ("model_undershoot_mv", "model_fz_khz"):
        if name not in model:
            raise BenchError(f"model printed no {name}")

    error = undershoot_error(model["model_undershoot_mv"], transistor["undershoot_mv"])
    print(f"undershoot_err_pct = {error:.3f}")
    print(f"model_undershoot_mv = {model['model_undershoot_mv']:.4f}")
    print(f"transistor_undershoot_mv = {transistor['undershoot_mv']:.4f}")
    print(f"model_fz_khz = {model['model_fz_khz']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        sys.exit(1)
