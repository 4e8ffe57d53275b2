#!/usr/bin/env python3
# ======================================================================
# model_params.py  Block runs to real-number model parameters
# ======================================================================
"""Reads the data of the model's block runs and writes its parameters.

    model_params.py RUN_FOLDER PARAMETER_FILE --vdd 3.0

RUN_FOLDER holds loop.log, loop_ac.dat, gate_ac.dat, pass_dc.dat,
pass_dc_low.dat and slew_dc.dat from model/decks.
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
SUBTHRESHOLD_SLOPE = 1.4       # n of the input pair
THERMAL_VOLTAGE    = 0.02585   # kT/q at 27 C
PASS_VSG_FIRST     = 0.3       # table start, as pass.sp sweeps
PASS_VSG_STEP      = 0.1
PASS_VSD_RAISE     = 0.2       # second sweep's extra VSD
GMZ_FREQUENCY      = 1.0e4     # K C1 read here
FB_FREQUENCY       = 1.0e6     # FB capacitance read here
LOW_FREQUENCY      = 10.0      # DC gains read here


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


def read_columns(path, complex_vectors):
    """wrdata file: the sweep and each vector, complex ones as pairs."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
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
def amplifier_response(frequency, gm1, ro1, c1, cc, rz, gm2, ro2, cg):
    """GATE over FB of the two-stage Miller amplifier, as in the model."""
    response = []
    for point in np.atleast_1d(frequency):
        s = 2j * math.pi * point
        miller = s * cc
        matrix = np.array([
            [s * c1 + 1 / ro1 + miller, -miller,           0],
            [-miller,                   miller + 1 / rz,   -1 / rz],
            [gm2,                       -1 / rz,           s * cg + 1 / ro2 + 1 / rz]])
        drive = np.array([-gm1, 0, 0])
        response.append(np.linalg.solve(matrix, drive)[2])
    return np.array(response)


def fit_amplifier(frequency, first_stage, total, gate_impedance, cc, rz):
    """gm, ro and capacitances that fit the measured GATE over FB.

    The DC gains of the two stages and the GATE impedance fix ro2, gm2
    and gm1 ro1. gm1, C1 and Cg then come from a least-squares fit of
    log gain and phase from 100 Hz to twice the unity-gain frequency.
    """
    stage_one = abs(value_at(frequency, first_stage, LOW_FREQUENCY).real)
    stage_two = abs((value_at(frequency, total, LOW_FREQUENCY) /
                     value_at(frequency, first_stage, LOW_FREQUENCY)).real)
    ro2 = abs(value_at(frequency, gate_impedance, LOW_FREQUENCY))
    gm2 = stage_two / ro2
    unity = first_crossing(frequency, total, 1.0)
    band = (frequency >= 100.0) & (frequency <= 2 * unity)
    if np.count_nonzero(band) < 8:
        raise ParameterError("too few points below the unity-gain frequency")
    points = frequency[band]
    measured = total[band]

    def residuals(logs):
        gm1, c1, cg = np.exp(logs)
        model = amplifier_response(points, gm1, stage_one / gm1, c1, cc, rz, gm2, ro2, cg)
        ratio = model / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    # Levenberg-Marquardt on the logs of gm1, C1 and Cg
    logs = np.log([2 * math.pi * unity * cc, 0.1e-12, 1.0e-11])
    damping = 1e-3
    error = residuals(logs)
    for _ in range(100):
        jacobian = np.empty((len(error), 3))
        for k in range(3):
            shifted = logs.copy()
            shifted[k] += 1e-4
            jacobian[:, k] = (residuals(shifted) - error) / 1e-4
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = np.clip(logs + step, math.log(1e-17), math.log(1e-3))
        trial_error = residuals(trial)
        if trial_error @ trial_error < error @ error:
            logs, error = trial, trial_error
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(step)) < 1e-7:
                break
        else:
            damping *= 4
    gm1, c1, cg = np.exp(logs)
    if np.sqrt(np.mean(error ** 2)) > 0.2:
        raise ParameterError("two-stage fit misses the measured amplifier by over 20%")
    return {"ea_gm1": gm1, "ea_ro1": stage_one / gm1, "ea_c1": c1, "ea_gm2": gm2, "ea_ro2": ro2, "ea_cg": cg,
            "ea_itail": 2 * SUBTHRESHOLD_SLOPE * THERMAL_VOLTAGE * gm1}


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


def fit_stage_limit(vout, hold_current):
    """Second stage current above balance with the amplifier overdriven."""
    sign_change = np.where(np.diff(np.sign(hold_current)) != 0)[0]
    if len(sign_change) == 0:
        raise ParameterError("GATE hold current never crosses zero")
    k = sign_change[0]
    balance = np.interp(0.0, [hold_current[k], hold_current[k + 1]], [vout[k], vout[k + 1]]) \
        if hold_current[k] < hold_current[k + 1] else \
        np.interp(0.0, [hold_current[k + 1], hold_current[k]], [vout[k + 1], vout[k]])
    if vout[0] > balance - 0.1:
        raise ParameterError("sweep does not reach 0.1 V below balance")
    return abs(hold_current[0])


# ----------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------
def extract(folder, vdd):
    folder = Path(folder)
    op = read_figures(folder / "loop.log")
    for name in ("vout_v", "gate_v", "out1_v", "fb_v", "idiv_a", "rz_ohm"):
        if name not in op:
            raise ParameterError(f"loop.log has no {name}")
    frequency, vectors = read_columns(folder / "loop_ac.dat", True)
    if len(vectors) != 6:
        raise ParameterError(f"loop_ac.dat holds {len(vectors)} vectors, not 6")
    fb, out1, gate, vout, gmz_current, cc_current = vectors
    op["cc_f"] = abs(value_at(frequency, cc_current, GMZ_FREQUENCY).imag) / (2 * math.pi * GMZ_FREQUENCY)
    gate_frequency, gate_vectors = read_columns(folder / "gate_ac.dat", True)
    if len(gate_vectors) != 1:
        raise ParameterError("gate_ac.dat must hold one vector")
    gate_impedance = gate_vectors[0]
    if not np.allclose(frequency, gate_frequency):
        raise ParameterError("the two AC runs have different frequencies")

    parameters = fit_amplifier(frequency, out1 / fb, gate / fb, gate_impedance, op["cc_f"], op["rz_ohm"])
    parameters["ea_cc"] = op["cc_f"]
    parameters["ea_rz"] = op["rz_ohm"]
    parameters["ea_v1"] = op["out1_v"]
    parameters["ea_i2"] = (vdd - op["gate_v"]) / parameters["ea_ro2"]

    rtop = (op["vout_v"] - op["fb_v"]) / op["idiv_a"]
    rbottom = op["fb_v"] / op["idiv_a"]
    parameters["div_rtop"] = rtop
    parameters["div_rbot"] = rbottom
    kc1, pole = fit_gmz(frequency, gmz_current, vout)
    parameters["gmz_kc1"] = kc1
    parameters["gmz_pole_hz"] = pole
    parameters["fb_c"] = fit_fb(frequency, fb, vout, gmz_current, rtop, rbottom)

    vsg, (current,) = read_columns(folder / "pass_dc.dat", False)
    vsg_low, (current_low,) = read_columns(folder / "pass_dc_low.dat", False)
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

    sweep, (hold_current,) = read_columns(folder / "slew_dc.dat", False)
    parameters["ea_i2max"] = parameters["ea_i2"] + fit_stage_limit(sweep, hold_current)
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
