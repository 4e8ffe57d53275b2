#!/usr/bin/env python3
# ======================================================================
# model_params.py  Block runs to real-number model parameters
# ======================================================================
"""Reads the data of the model's block runs and writes its parameters.

Each parameter comes from its own measurement: an operating point, a DC
sweep or an AC run. None is fitted.

    model_params.py RUN_FOLDER PARAMETER_FILE --vdd 3.0

RUN_FOLDER holds loop.log, loop_ac.dat, out1_ac.dat, gate_ac.dat,
pass_dc.dat, pass_dc_low.dat and slew_dc.dat from model/decks.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------
PASS_VSG_FIRST        = 0.3       # table start, as pass.sp sweeps
PASS_VSG_STEP         = 0.1
PASS_VSD_RAISE        = 0.2       # second sweep's extra VSD
GMZ_FREQUENCY         = 1.0e4     # K C1 and Cc read here
FB_FREQUENCY          = 1.0e6     # FB capacitance read here
LOW_FREQUENCY         = 10.0      # conductances and gm read here
CAPACITANCE_FREQUENCY = 1.0e5     # out1 and GATE capacitances read here

# Vectors of the block runs' data files, as model/decks writes them
LOOP_VECTORS      = ("v(xcore.fb)", "v(xcore.xea.out1)", "v(gate)", "v(vsense)",
                     "v.xcore.vgmz_sense#branch", "i(vcc_test)")
INJECTION_VECTORS = ("v(xcore.xea.out1)", "v(gate)")
PASS_VECTORS      = ("i(vout_src)",)
SLEW_VECTORS      = ("i(vhold)", "v.xcore.xea.vstage_probe#branch")


class ParameterError(Exception):
    """A block run's data is missing, garbled or out of range."""


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------
def read_figures(path):
    """Lines 'name = number' of an ngspice log."""
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise ParameterError(f"{path}: unreadable value in '{line.strip()}'") from error
    return figures


def read_columns(path, complex_vectors, names=None):
    """wrdata file: the sweep and each vector, complex ones as pairs.

    names, if given, are the vectors the header must list, in order.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    if names is not None:
        header = [field.lower() for field in (lines[0].split() if lines else [])[1:]]
        expected = [name.lower() for name in names for _ in range(2 if complex_vectors else 1)]
        if header != expected:
            raise ParameterError(f"{path}: vectors {' '.join(header)}, not {' '.join(expected)}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise ParameterError(f"{path}: unreadable line '{line.strip()}'") from error
    if len(rows) < 2:
        raise ParameterError(f"{path}: fewer than two data lines")
    if len({len(row) for row in rows}) != 1:
        raise ParameterError(f"{path}: lines of different lengths")
    table = np.array(rows)
    if table.shape[1] < 2 or (complex_vectors and (table.shape[1] - 1) % 2):
        raise ParameterError(f"{path}: {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise ParameterError(f"{path}: a value is not finite")
    sweep = table[:, 0]
    if complex_vectors:
        vectors = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range((table.shape[1] - 1) // 2)]
    else:
        vectors = [table[:, k] for k in range(1, table.shape[1])]
    return sweep, vectors


def value_at(frequency, values, point):
    """Complex value at one frequency, log-interpolated."""
    if point < frequency[0] or point > frequency[-1]:
        raise ParameterError(f"{point} Hz lies outside the sweep")
    log_frequency = np.log(frequency)
    real = np.interp(math.log(point), log_frequency, values.real)
    imaginary = np.interp(math.log(point), log_frequency, values.imag)
    return real + 1j * imaginary


def first_crossing(frequency, values, level):
    """First frequency where a falling magnitude passes the level."""
    magnitude = np.abs(values)
    for k in range(1, len(frequency)):
        if magnitude[k - 1] >= level > magnitude[k]:
            fraction = (math.log(magnitude[k - 1]) - math.log(level)) / \
                       (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
            return math.exp(math.log(frequency[k - 1]) +
                            fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    raise ParameterError(f"magnitude never falls through {level:g}")


# ----------------------------------------------------------------------
# Error amplifier
# ----------------------------------------------------------------------
# Every amplifier parameter is measured, none is fitted. The two current
# injections of loop.sp give the admittance matrix of out1 and GATE with
# FB quiet, and the FB drive then gives the input pair's short-circuit
# current. The model's nodes are the same two, so each entry maps to one
# parameter:
#   Y11 = 1/ro1 + s C1 + Ycc + s Cx     Y12 = -Ycc - s Cx
#   Y21 = gm2 - Ycc - s Cx              Y22 = 1/ro2 + s Cg + Ycc + s Cx
# with Ycc the drawn Miller capacitor in series with its zero resistor,
# and Cx the direct out1 to GATE capacitance (second stage Cgd, wiring).
def admittance_matrix(out1_run, gate_run):
    """Y of (out1, GATE) from unit injections into out1 and into GATE."""
    impedance = np.empty((len(out1_run[0]), 2, 2), dtype=complex)
    impedance[:, 0, 0], impedance[:, 1, 0] = out1_run
    impedance[:, 0, 1], impedance[:, 1, 1] = gate_run
    determinant = impedance[:, 0, 0] * impedance[:, 1, 1] - impedance[:, 0, 1] * impedance[:, 1, 0]
    if np.any(np.abs(determinant) == 0):
        raise ParameterError("injection runs give a singular impedance matrix")
    return np.linalg.inv(impedance)


def amplifier_parameters(frequency, admittance, fb, out1, gate, cc, rz):
    """gm, ro and capacitances of the two stages from the admittance matrix.

    Conductances and transconductances are read at LOW_FREQUENCY,
    capacitances at CAPACITANCE_FREQUENCY, above the output's load pole
    and below the current mirror's pole.
    """
    if cc <= 0 or rz <= 0:
        raise ParameterError(f"Miller capacitor {cc:g} F or zero resistor {rz:g} ohm is not positive")

    def entry(row, column, point):
        return value_at(frequency, admittance[:, row, column], point)

    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    miller = 1 / (rz + 1 / (1j * omega * cc))
    cx = -(entry(0, 1, CAPACITANCE_FREQUENCY) + miller).imag / omega
    c1 = (entry(0, 0, CAPACITANCE_FREQUENCY) - miller).imag / omega - cx
    cg = (entry(1, 1, CAPACITANCE_FREQUENCY) - miller).imag / omega - cx
    ro1 = 1 / entry(0, 0, LOW_FREQUENCY).real
    ro2 = 1 / entry(1, 1, LOW_FREQUENCY).real
    gm2 = entry(1, 0, LOW_FREQUENCY).real

    # Input pair: the current its FB drive sources into out1 with both nodes as run
    source = np.einsum("kij,kj->ki", admittance, np.stack([out1, gate], axis=1))
    gm1 = -(value_at(frequency, source[:, 0], LOW_FREQUENCY) / value_at(frequency, fb, LOW_FREQUENCY)).real

    values = {"ea_gm1": gm1, "ea_ro1": ro1, "ea_c1": c1, "ea_gm2": gm2, "ea_ro2": ro2, "ea_cg": cg, "ea_cx": cx}
    for name in ("ea_gm1", "ea_ro1", "ea_c1", "ea_gm2", "ea_ro2", "ea_cg"):
        if not values[name] > 0:
            raise ParameterError(f"{name} = {values[name]:g} is not positive")
    if cx < -0.01 * cc:
        raise ParameterError(f"out1 to GATE capacitance {cx:g} F is negative")
    return values


def amplifier_response(frequency, gm1, ro1, c1, cc, rz, gm2, ro2, cg, cx=0.0):
    """GATE over FB of the two-stage Miller amplifier, as in the model."""
    response = []
    for point in np.atleast_1d(frequency):
        s = 2j * math.pi * point
        miller = s * cc
        matrix = np.array([
            [s * (c1 + cx) + 1 / ro1 + miller, -miller,         -s * cx],
            [-miller,                          miller + 1 / rz, -1 / rz],
            [gm2 - s * cx,                     -1 / rz,         s * (cg + cx) + 1 / ro2 + 1 / rz]])
        drive = np.array([-gm1, 0, 0])
        response.append(np.linalg.solve(matrix, drive)[2])
    return np.array(response)


def amplifier_mismatch(frequency, total, parameters):
    """Largest gain (dB) and phase (degrees) gap of the model's GATE over FB.

    Compared from LOW_FREQUENCY to the measured unity-gain frequency; a
    check of the measured set for the log, not a fit. The model has no
    pole of the input stage's current mirror, which lies above 1 MHz.
    """
    unity = first_crossing(frequency, total, 1.0)
    band = frequency <= unity
    p = parameters
    model = amplifier_response(frequency[band], p["ea_gm1"], p["ea_ro1"], p["ea_c1"], p["ea_cc"], p["ea_rz"],
                               p["ea_gm2"], p["ea_ro2"], p["ea_cg"], p["ea_cx"])
    ratio = model / total[band]
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


# ----------------------------------------------------------------------
# Gm(s) cell and FB
# ----------------------------------------------------------------------
def fit_gmz(frequency, gmz_current, vout):
    """K C1 at 10 kHz and the frequency where it has fallen 3 dB."""
    capacitance = gmz_current / vout / (2j * math.pi * frequency)
    kc1 = value_at(frequency, capacitance, GMZ_FREQUENCY).real
    if kc1 <= 0:
        raise ParameterError(f"Gm(s) capacitance {kc1:g} F is not positive")
    above = frequency >= GMZ_FREQUENCY
    pole = first_crossing(frequency[above], capacitance[above], kc1 / math.sqrt(2))
    return kc1, pole


def fit_fb(frequency, fb, vout, gmz_current, rtop, rbottom):
    """FB capacitance from the currents that meet there."""
    admittance = ((vout - fb) / rtop - fb / rbottom + gmz_current) / fb
    value = value_at(frequency, admittance, FB_FREQUENCY)
    capacitance = value.imag / (2 * math.pi * FB_FREQUENCY)
    if capacitance <= 0:
        raise ParameterError(f"FB capacitance {capacitance:g} F is not positive")
    return capacitance


# ----------------------------------------------------------------------
# Pass device and second stage
# ----------------------------------------------------------------------
def fit_pass(vsg, current, current_low):
    """Drain current table at 0.1 V pitch and its rise with VSD."""
    if not np.allclose(np.diff(vsg), PASS_VSG_STEP, atol=1e-6) or abs(vsg[0] - PASS_VSG_FIRST) > 1e-6:
        raise ParameterError("pass sweep is not 0.3 V upwards by 0.1 V")
    current = np.abs(current)
    current_low = np.abs(current_low)
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise ParameterError("pass current does not rise with VSG")
    near = int(np.argmin(np.abs(current - 10e-3)))
    slope = (current_low[near] / current[near] - 1) / PASS_VSD_RAISE
    return current, slope


def fit_stage_limit(vout, hold_current, stage_current):
    """Second stage current with the amplifier overdriven, GATE held.

    The sweep must start at least 0.1 V below the output where the hold
    current crosses zero, so that the first point is overdriven.
    """
    sign_change = np.where(np.diff(np.sign(hold_current)) != 0)[0]
    if len(sign_change) == 0:
        raise ParameterError("GATE hold current never crosses zero")
    k = sign_change[0]
    balance = np.interp(0.0, [hold_current[k], hold_current[k + 1]], [vout[k], vout[k + 1]]) \
        if hold_current[k] < hold_current[k + 1] else \
        np.interp(0.0, [hold_current[k + 1], hold_current[k]], [vout[k + 1], vout[k]])
    if vout[0] > balance - 0.1:
        raise ParameterError("sweep does not reach 0.1 V below balance")
    if not stage_current[0] > stage_current[k + 1] > 0:
        raise ParameterError("second stage current does not rise with the overdrive")
    return stage_current[0]


# ----------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------
def extract(folder, vdd):
    folder = Path(folder)
    op = read_figures(folder / "loop.log")
    for name in ("vout_v", "gate_v", "out1_v", "fb_v", "idiv_a", "rz_ohm", "itail_a", "istage_a"):
        if name not in op:
            raise ParameterError(f"loop.log has no {name}")
    for name in ("itail_a", "istage_a", "idiv_a"):
        if not op[name] > 0:
            raise ParameterError(f"{name} = {op[name]:g} is not positive")
    frequency, vectors = read_columns(folder / "loop_ac.dat", True, LOOP_VECTORS)
    fb, out1, gate, vout, gmz_current, cc_current = vectors
    runs = []
    for name in ("out1_ac.dat", "gate_ac.dat"):
        run_frequency, run = read_columns(folder / name, True, INJECTION_VECTORS)
        if len(run_frequency) != len(frequency) or not np.allclose(frequency, run_frequency):
            raise ParameterError(f"{name} and loop_ac.dat have different frequencies")
        runs.append(run)
    cc = abs(value_at(frequency, cc_current, GMZ_FREQUENCY).imag) / (2 * math.pi * GMZ_FREQUENCY)

    parameters = amplifier_parameters(frequency, admittance_matrix(*runs), fb, out1, gate, cc, op["rz_ohm"])
    parameters["ea_cc"] = cc
    parameters["ea_rz"] = op["rz_ohm"]
    parameters["ea_v1"] = op["out1_v"]
    parameters["ea_itail"] = op["itail_a"]
    parameters["ea_i2"] = op["istage_a"]

    rtop = (op["vout_v"] - op["fb_v"]) / op["idiv_a"]
    rbottom = op["fb_v"] / op["idiv_a"]
    parameters["div_rtop"] = rtop
    parameters["div_rbot"] = rbottom
    kc1, pole = fit_gmz(frequency, gmz_current, vout)
    parameters["gmz_kc1"] = kc1
    parameters["gmz_pole_hz"] = pole
    parameters["fb_c"] = fit_fb(frequency, fb, vout, gmz_current, rtop, rbottom)

    vsg, (current,) = read_columns(folder / "pass_dc.dat", False, PASS_VECTORS)
    vsg_low, (current_low,) = read_columns(folder / "pass_dc_low.dat", False, PASS_VECTORS)
    if not np.allclose(vsg, vsg_low):
        raise ParameterError("the two pass sweeps differ")
    table, slope = fit_pass(vsg, current, current_low)
    parameters["pass_vsd"] = vdd - 1.8
    parameters["pass_lambda"] = slope
    parameters["pass_vsg_first"] = PASS_VSG_FIRST
    parameters["pass_vsg_step"] = PASS_VSG_STEP
    parameters["pass_points"] = len(table)
    for k, value in enumerate(table):
        parameters[f"pass_id_{k}"] = value

    sweep, (hold_current, stage_current) = read_columns(folder / "slew_dc.dat", False, SLEW_VECTORS)
    parameters["ea_i2max"] = fit_stage_limit(sweep, hold_current, stage_current)
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
    return parameters


def write_parameters(parameters, path):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from block runs")
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        parameters = extract(arguments.folder, arguments.vdd)
    except ParameterError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    write_parameters(parameters, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
