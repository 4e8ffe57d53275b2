# ======================================================================
# test_model_params.py  Tests of the model parameter extraction
# ======================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import model_bench   # noqa: E402
import model_params  # noqa: E402

# ----------------------------------------------------------------------
# Known amplifier and cell
# ----------------------------------------------------------------------
AMPLIFIER = {"gm1": 3.0e-5, "ro1": 2.5e5, "c1": 0.2e-12, "cc": 0.52e-12, "rz": 1.9e4,
             "gm2": 5.0e-4, "ro2": 4.2e4, "cg": 18e-12}
FREQUENCY = np.logspace(1, 9, 161)
KC1       = 8.0e-12
POLE_HZ   = 20e6


def amplifier_network(point):
    """Nodal matrix of out1, the Miller zero node and GATE."""
    a = AMPLIFIER
    s = 2j * math.pi * point
    miller = s * a["cc"]
    return np.array([[s * a["c1"] + 1 / a["ro1"] + miller, -miller, 0],
                     [-miller, miller + 1 / a["rz"], -1 / a["rz"]],
                     [a["gm2"], -1 / a["rz"], s * a["cg"] + 1 / a["ro2"] + 1 / a["rz"]]])


def amplifier_data():
    """out1 over FB, GATE over FB, and GATE's impedance with FB quiet."""
    a = AMPLIFIER
    total = model_params.amplifier_response(FREQUENCY, a["gm1"], a["ro1"], a["c1"], a["cc"], a["rz"],
                                            a["gm2"], a["ro2"], a["cg"])
    first = np.array([np.linalg.solve(amplifier_network(point), np.array([-a["gm1"], 0, 0]))[0]
                      for point in FREQUENCY])
    impedance = np.array([np.linalg.solve(amplifier_network(point), np.array([0, 0, 1.0]))[2]
                          for point in FREQUENCY])
    return first, total, impedance


def test_amplifier_known_answer():
    first, total, impedance = amplifier_data()
    fitted = model_params.fit_amplifier(FREQUENCY, first, total, impedance, AMPLIFIER["cc"], AMPLIFIER["rz"])
    assert fitted["ea_gm1"] == pytest.approx(AMPLIFIER["gm1"], rel=0.03)
    assert fitted["ea_ro1"] == pytest.approx(AMPLIFIER["ro1"], rel=0.03)
    assert fitted["ea_gm2"] == pytest.approx(AMPLIFIER["gm2"], rel=0.03)
    assert fitted["ea_ro2"] == pytest.approx(AMPLIFIER["ro2"], rel=0.03)
    assert fitted["ea_cg"] == pytest.approx(AMPLIFIER["cg"], rel=0.05)


def test_amplifier_doubled_stage_caught():
    first, total, impedance = amplifier_data()
    fitted = model_params.fit_amplifier(FREQUENCY, first, 2 * total, impedance, AMPLIFIER["cc"], AMPLIFIER["rz"])
    assert fitted["ea_gm2"] == pytest.approx(2 * AMPLIFIER["gm2"], rel=0.03)


def test_gmz_known_answer_and_factor_two():
    vout = np.ones_like(FREQUENCY) + 0j
    s = 2j * math.pi * FREQUENCY
    current = KC1 * s / (1 + s / (2 * math.pi * POLE_HZ)) * vout
    kc1, pole = model_params.fit_gmz(FREQUENCY, current, vout)
    assert kc1 == pytest.approx(KC1, rel=0.01)
    assert pole == pytest.approx(POLE_HZ, rel=0.03)
    kc1_half, _ = model_params.fit_gmz(FREQUENCY, current / 2, vout)
    assert kc1_half == pytest.approx(KC1 / 2, rel=0.01)


def test_gmz_reversed_sign_fails():
    vout = np.ones_like(FREQUENCY) + 0j
    s = 2j * math.pi * FREQUENCY
    current = -KC1 * s / (1 + s / (2 * math.pi * POLE_HZ)) * vout
    with pytest.raises(model_params.ParameterError):
        model_params.fit_gmz(FREQUENCY, current, vout)


def test_fb_capacitance_known_answer():
    s = 2j * math.pi * FREQUENCY
    rtop, rbottom, capacitance = 1.0e5, 5.0e4, 0.3e-12
    vout = np.ones_like(FREQUENCY) + 0j
    fb = (vout / rtop) / (1 / rtop + 1 / rbottom + s * capacitance)
    gmz = np.zeros_like(FREQUENCY) + 0j
    assert model_params.fit_fb(FREQUENCY, fb, vout, gmz, rtop, rbottom) == pytest.approx(capacitance, rel=0.01)


# ----------------------------------------------------------------------
# Pass device and second stage
# ----------------------------------------------------------------------
def test_pass_table_and_slope():
    vsg = 0.3 + 0.1 * np.arange(16)
    current = 1e-9 * np.exp(vsg / 0.05)
    current = np.minimum(current, 1e-3 * (vsg - 0.3) ** 2 * 20 + 1e-9 * np.exp(vsg / 0.05) * (vsg < 0.8))
    current = np.maximum.accumulate(current) + np.arange(16) * 1e-12
    table, slope = model_params.fit_pass(vsg, -current, -current * 1.04)
    assert np.all(table > 0)
    assert slope == pytest.approx(0.2, rel=0.01)


def test_pass_sweep_must_rise():
    vsg = 0.3 + 0.1 * np.arange(16)
    current = np.linspace(1e-3, 1e-6, 16)
    with pytest.raises(model_params.ParameterError):
        model_params.fit_pass(vsg, current, current)


def test_pass_sweep_wrong_start_fails():
    vsg = 0.4 + 0.1 * np.arange(16)
    current = np.linspace(1e-6, 1e-2, 16)
    with pytest.raises(model_params.ParameterError):
        model_params.fit_pass(vsg, current, current)


def test_stage_limit_known_answer():
    vout = np.linspace(1.65, 1.85, 101)
    hold = -2e-4 + 2e-4 * (vout - 1.65) / 0.14
    assert model_params.fit_stage_limit(vout, hold) == pytest.approx(2e-4, rel=1e-6)


def test_stage_limit_without_balance_fails():
    vout = np.linspace(1.65, 1.85, 101)
    with pytest.raises(model_params.ParameterError):
        model_params.fit_stage_limit(vout, -np.ones_like(vout))


# ----------------------------------------------------------------------
# Readers and bench helpers
# ----------------------------------------------------------------------
def test_garbled_data_fails():
    with pytest.raises(model_params.ParameterError):
        model_params.read_columns(CASES / "model_loop_garbled.dat", True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_params.ParameterError):
        model_params.read_columns(tmp_path / "absent.dat", True)
    with pytest.raises(model_params.ParameterError):
        model_params.extract(tmp_path, 3.0)


def test_odd_complex_columns_fail(tmp_path):
    path = tmp_path / "odd.dat"
    path.write_text(" frequency v(a) v(a) v(b)\n 1 2 3 4\n 2 3 4 5\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read_columns(path, True)


def test_figures_garbled_value_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("gate_v = 1.76\nout1_v = nonsense\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures(path)


def test_undershoot_error_both_orders():
    assert model_bench.undershoot_error(14.0, 10.0) == pytest.approx(40.0)
    assert model_bench.undershoot_error(6.0, 10.0) == pytest.approx(40.0)
    assert model_bench.undershoot_error(10.0, 14.0) == pytest.approx(100 * 4 / 14)
    with pytest.raises(model_bench.BenchError):
        model_bench.undershoot_error(10.0, -10.0)


def test_miller_geometry_known_and_missing():
    netlist = (".subckt nv_ea VIN GND GATE\n"
               "X88 zero GATE GND sky130_fd_pr__res_high_po_0p35 l=18\n"
               "X89 zero out1 sky130_fd_pr__cap_mim_m3_1 l=16 w=12\n"
               ".ends\n")
    assert model_bench.miller_geometry(netlist) == ((12.0, 16.0), 18.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.miller_geometry(netlist.replace("zero out1", "zero other"))
