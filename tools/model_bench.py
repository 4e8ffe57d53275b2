#!/usr/bin/env python3
# ======================================================================
# model_bench.py  Model against transistors on two load steps
# ======================================================================
"""Command bench of the rows model_undershoot, model_zero and
model_loop_undershoot, run by signoff at each corner.

Runs the block decks of model/decks on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, with nv_ea rewritten to carry sense sources, turns the
block runs into model parameters and prints them as a table. Then runs
two load steps on transistors and on the model in Icarus: the locked
one of benches/loadstep.sp (1 uF, 1 ohm) and model/decks/loop_step.sp
(4.7 uF, no ESR), and prints each pair of undershoots and their gap.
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
LOOP_STEP   = DECKS / "loop_step.sp"
PROBE_FILE  = "nv_ea_probe.inc"
STEP_NS     = 20.0         # model step while it wakes
SPICE_LIMIT = 1800         # seconds for one ngspice run
MODEL_LIMIT = 600          # seconds for one Icarus run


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


# Sense sources of the probed amplifier: name, gate net, channel net, new
# net, and whether the devices source current into the channel net
PROBES = (("vtail_probe",  "IB_EA", "tail", "tail_probe", True),
          ("vstage_probe", "out1",  "GATE", "gate_probe", False))


def probed_amplifier(netlist_text):
    """nv_ea as nv_ea_probe, with a zero-volt source in the tail and second stage.

    Each MOS whose gate is on the probe's gate net has its channel end on
    the channel net moved to a new net, and the source joins the two, so
    its current is the sum of every finger's drain current. Device names
    and finger counts are read here, as extraction renumbers them.
    """
    match = re.search(r"^\.subckt\s+nv_ea\b.*?^\.ends\b[^\n]*", netlist_text, re.S | re.M | re.I)
    if not match:
        raise BenchError("netlist has no nv_ea")
    lines = re.sub(r"\n\+", " ", match.group(0)).splitlines()
    moved = {name: 0 for name, *_ in PROBES}
    body = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = "nv_ea_probe"
            line = " ".join(fields)
        elif len(fields) > 5 and fields[0][0] in "xX" and re.search(r"_[np]fet_", fields[5]):
            for name, gate, channel, new_net, _ in PROBES:
                if fields[2].lower() != gate.lower():
                    continue
                for position in (1, 3):
                    if fields[position].lower() == channel.lower():
                        fields[position] = new_net
                        moved[name] += 1
                        break
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".ends":
            # Positive branch current for the current the devices carry
            for name, _, channel, new_net, sourcing in PROBES:
                body.append(f"{name} {new_net} {channel} 0" if sourcing else f"{name} {channel} {new_net} 0")
            line = ".ends nv_ea_probe"
        body.append(line)
    for name, gate, channel, _, _ in PROBES:
        if moved[name] == 0:
            raise BenchError(f"nv_ea has no MOS with its gate on {gate} and a channel end on {channel}")
    return "\n".join(body) + "\n"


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
            f".include {folder / PROBE_FILE}",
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


def compile_model(folder):
    binary = folder / "model_loadstep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(MODEL_BENCH)],
                              capture_output=True, text=True, timeout=MODEL_LIMIT)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    return binary


def run_model(binary, folder, name, parameter_file, vdd):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+vin={vdd}"],
                            cwd=folder, capture_output=True, text=True, timeout=MODEL_LIMIT)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed, see {log}")
    figures = model_params.read_figures(log)
    for figure in ("model_undershoot_mv", "model_fz_khz"):
        if figure not in figures:
            raise BenchError(f"model printed no {figure}, see {log}")
    return figures


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
# Extracted parameters for the log: name, scale, unit, what it is
LOG_PARAMETERS = (
    ("ea_itail",    1e6,  "uA",   "tail current, operating point"),
    ("ea_i2",       1e6,  "uA",   "second stage current, operating point"),
    ("ea_i2max",    1e6,  "uA",   "second stage at VOUT 1.65 V, GATE held, DC sweep"),
    ("ea_gm1",      1e6,  "uS",   "input pair into out1, AC"),
    ("ea_ro1",      1e-3, "kohm", "out1, AC"),
    ("ea_c1",       1e12, "pF",   "out1, AC"),
    ("ea_v1",       1,    "V",    "out1, operating point"),
    ("ea_gm2",      1e6,  "uS",   "second stage, AC"),
    ("ea_ro2",      1e-3, "kohm", "GATE to VIN, AC"),
    ("ea_cg",       1e12, "pF",   "GATE, AC"),
    ("ea_cx",       1e12, "pF",   "out1 to GATE beside Cc, AC"),
    ("ea_cc",       1e12, "pF",   "Miller capacitor as drawn, AC"),
    ("ea_rz",       1e-3, "kohm", "zero resistor as drawn, DC"),
    ("gmz_kc1",     1e12, "pF",   "Gm(s) K C1, AC"),
    ("gmz_pole_hz", 1e-6, "MHz",  "Gm(s) current pole, AC"),
    ("fb_c",        1e12, "pF",   "FB, AC"),
    ("div_rtop",    1e-3, "kohm", "divider VOUT to FB, operating point"),
    ("pass_lambda", 1,    "1/V",  "pass current rise with VSD, DC sweep"),
)


def parameter_table(parameters, corner):
    """Parameters as a table for the bench log, free of 'name = number' lines."""
    lines = [f"model_bench: parameters at {corner}"]
    for name, scale, unit, what in LOG_PARAMETERS:
        lines.append(f"  {name:<12} {parameters[name] * scale:10.4g} {unit:<5} {what}")
    return "\n".join(lines)


def undershoot_error(model, transistor):
    """Model's undershoot against the transistors', in percent."""
    if transistor <= 0 or model <= 0:
        raise BenchError(f"undershoot not positive: model {model} mV, transistors {transistor} mV")
    return abs(model - transistor) / transistor * 100


def transistor_step(deck_path, folder, name):
    """Transistor figures and the output network of one load-step deck."""
    figures = run_spice(write_deck(deck_path, folder, name), folder)
    if "undershoot_mv" not in figures:
        raise BenchError(f"{name} printed no undershoot")
    return figures, output_network(Path(deck_path).read_text())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (cc_w, cc_l), rz_l = miller_geometry(netlist)
    (folder / PROBE_FILE).write_text(probed_amplifier(netlist))

    loop = run_spice(write_deck(DECKS / "loop.sp", folder, "loop",
                                f".param cc_w={cc_w} cc_l={cc_l} rz_l={rz_l}"), folder)
    if "gate_v" not in loop:
        raise BenchError("loop run printed no gate_v")
    run_spice(write_deck(DECKS / "pass.sp", folder, "pass"), folder)
    run_spice(write_deck(DECKS / "slew.sp", folder, "slew", f".param gate_v={loop['gate_v']}"), folder)

    try:
        parameters = model_params.extract(folder, vdd)
        # Check the header here too, since GATE and FB are taken by position
        frequency, vectors = model_params.read_columns(folder / "loop_ac.dat", True, model_params.LOOP_VECTORS)
        fb, _, gate = vectors[:3]
        gain_db, phase_deg = model_params.amplifier_mismatch(frequency, gate / fb, parameters)
    except model_params.ParameterError as error:
        raise BenchError(str(error)) from error
    parameters["step_ns"] = STEP_NS
    print(parameter_table(parameters, os.environ.get("SIGNOFF_CORNER", "this corner")))
    print(f"  amplifier against its measured GATE/FB up to unity gain: {gain_db:.2f} dB, {phase_deg:.1f} deg")

    # Locked step: 1 uF with 1 ohm. Loop step: 4.7 uF, no ESR, loop alone sets the dip
    binary = compile_model(folder)
    results = {}
    for name, deck in (("loadstep", LOAD_STEP), ("loop_step", LOOP_STEP)):
        transistor, (parameters["out_c"], parameters["out_esr"]) = transistor_step(deck, folder, name)
        parameter_file = folder / f"model_{name}.txt"
        model_params.write_parameters(parameters, parameter_file)
        results[name] = transistor, run_model(binary, folder, f"model_{name}", parameter_file, vdd)

    transistor, model = results["loadstep"]
    error = undershoot_error(model["model_undershoot_mv"], transistor["undershoot_mv"])
    print(f"undershoot_err_pct = {error:.3f}")
    print(f"model_undershoot_mv = {model['model_undershoot_mv']:.4f}")
    print(f"transistor_undershoot_mv = {transistor['undershoot_mv']:.4f}")
    print(f"model_fz_khz = {model['model_fz_khz']:.3f}")
    transistor, model = results["loop_step"]
    if "settled_mv" not in transistor or "model_settled_mv" not in model:
        raise BenchError("loop step printed no settled level")
    error = undershoot_error(model["model_undershoot_mv"], transistor["undershoot_mv"])
    print(f"loop_undershoot_err_pct = {error:.3f}")
    print(f"model_loop_undershoot_mv = {model['model_undershoot_mv']:.4f}")
    print(f"transistor_loop_undershoot_mv = {transistor['undershoot_mv']:.4f}")
    # Output's fall still standing 35 us after the step, at 10 mA
    print(f"model_loop_settled_mv = {model['model_settled_mv']:.4f}")
    print(f"transistor_loop_settled_mv = {transistor['settled_mv']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        sys.exit(1)
