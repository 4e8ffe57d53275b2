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
import model_params  # noqa: E402

# ----------------------------------------------------------------------
# Known amplifier and cell
# ----------------------------------------------------------------------
AMPLIFIER = {"gm1": 3.9e-5, "ro1": 1.8e5, "c1": 1.1e-12, "cc": 0.30e-12, "rz": 1.9e4,
             "gm2": 4.9e-4, "ro2": 4.2e4, "cg": 2.6e-12, "cx": 0.10e-12}
FREQUENCY = np.logspace(1, 9, 81)
FB_LEVEL  = 0.3333 + 1e-5j
KC1       = 8.0e-12
POLE_HZ   = 20e6


def admittance(amplifier=AMPLIFIER):
    """Y of out1 and GATE at each frequency, as the model's nodes see it."""
    a = amplifier
    s = 2j * math.pi * FREQUENCY
    miller = 1 / (a["rz"] + 1 / (s * a["cc"]))
    y = np.empty((len(FREQUENCY), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / a["ro1"] + s * (a["c1"] + a["cx"]) + miller
    y[:, 0, 1] = -miller - s * a["cx"]
    y[:, 1, 0] = a["gm2"] - miller - s * a["cx"]
    y[:, 1, 1] = 1 / a["ro2"] + s * (a["cg"] + a["cx"]) + miller
    return y


def amplifier_runs(amplifier=AMPLIFIER):
    """The two injection runs and the FB drive run: out1 and GATE voltages."""
    z = np.linalg.inv(admittance(amplifier))
    out1_run = (z[:, 0, 0], z[:, 1, 0])
    gate_run = (z[:, 0, 1], z[:, 1, 1])
    fb = np.full(len(FREQUENCY), FB_LEVEL)
    driven = np.einsum("kij,kj->ki", z, np.stack([-amplifier["gm1"] * fb, 0 * fb], axis=1))
    return out1_run, gate_run, fb, driven[:, 0], driven[:, 1]


def measured(amplifier=AMPLIFIER, fb_sign=1.0):
    out1_run, gate_run, fb, out1, gate = amplifier_runs(amplifier)
    y = model_params.admittance_matrix(out1_run, gate_run)
    return model_params.amplifier_parameters(FREQUENCY, y, fb_sign * fb, out1, gate,
                                             amplifier["cc"], amplifier["rz"])


# ----------------------------------------------------------------------
# Error amplifier
# ----------------------------------------------------------------------
def test_amplifier_known_answer():
    values = measured()
    for name in ("gm1", "ro1", "c1", "gm2", "ro2", "cg", "cx"):
        assert values[f"ea_{name}"] == pytest.approx(AMPLIFIER[name], rel=0.01), name


def test_amplifier_doubled_capacitors_and_gm_follow():
    doubled = dict(AMPLIFIER, c1=2 * AMPLIFIER["c1"], cg=2 * AMPLIFIER["cg"], gm1=2 * AMPLIFIER["gm1"])
    values = measured(doubled)
    assert values["ea_c1"] == pytest.approx(2 * AMPLIFIER["c1"], rel=0.01)
    assert values["ea_cg"] == pytest.approx(2 * AMPLIFIER["cg"], rel=0.01)
    assert values["ea_gm1"] == pytest.approx(2 * AMPLIFIER["gm1"], rel=0.01)
    assert values["ea_cx"] == pytest.approx(AMPLIFIER["cx"], rel=0.01)


def test_amplifier_reversed_feedback_fails():
    with pytest.raises(model_params.ParameterError):
        measured(fb_sign=-1.0)


def test_amplifier_swapped_injections_fail():
    out1_run, gate_run, fb, out1, gate = amplifier_runs()
    y = model_params.admittance_matrix(gate_run, out1_run)
    with pytest.raises(model_params.ParameterError):
        model_params.amplifier_parameters(FREQUENCY, y, fb, out1, gate, AMPLIFIER["cc"], AMPLIFIER["rz"])


def test_amplifier_singular_injection_fails():
    zero = np.zeros(len(FREQUENCY), dtype=complex)
    with pytest.raises(model_params.ParameterError):
        model_params.admittance_matrix((zero, zero), (zero, zero))


def test_amplifier_mismatch_zero_and_doubled():
    values = dict(measured(), ea_cc=AMPLIFIER["cc"], ea_rz=AMPLIFIER["rz"])
    a = AMPLIFIER
    total = model_params.amplifier_response(FREQUENCY, a["gm1"], a["ro1"], a["c1"], a["cc"], a["rz"],
                                            a["gm2"], a["ro2"], a["cg"], a["cx"])
    gain, phase = model_params.amplifier_mismatch(FREQUENCY, total, values)
    assert gain < 0.1 and phase < 1.0
    gain, phase = model_params.amplifier_mismatch(FREQUENCY, 2 * total, values)
    assert gain == pytest.approx(20 * math.log10(2), abs=0.1)


def test_amplifier_response_matches_matrix():
    _, _, fb, _, gate = amplifier_runs()
    a = AMPLIFIER
    total = model_params.amplifier_response(FREQUENCY, a["gm1"], a["ro1"], a["c1"], a["cc"], a["rz"],
                                            a["gm2"], a["ro2"], a["cg"], a["cx"])
    assert np.allclose(total, gate / fb, rtol=1e-6)


# ----------------------------------------------------------------------
# Gm(s) cell and FB
# ----------------------------------------------------------------------
def test_gmz_known_answer_and_factor_two():
    vout = np.ones_like(FREQUENCY) + 0j
    s = 2j * math.pi * FREQUENCY
    current = KC1 * s / (1 + s / (2 * math.pi * POLE_HZ)) * vout
    kc1, pole = model_params.fit_gmz(FREQUENCY, current, vout)
    assert kc1 == pytest.approx(KC1, rel=0.01)
    assert pole == pytest.approx(POLE_HZ, rel=0.05)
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


def stage_sweep():
    vout = np.linspace(1.65, 1.85, 9)
    hold = -7e-4 + 7.3e-4 * (vout - 1.65) / 0.15
    stage = 7.5e-4 * np.exp(-(vout - 1.65) / 0.04)
    return vout, hold, stage


def test_stage_limit_known_answer():
    vout, hold, stage = stage_sweep()
    assert model_params.fit_stage_limit(vout, hold, stage) == pytest.approx(7.5e-4, rel=1e-9)


def test_stage_limit_without_balance_fails():
    vout, _, stage = stage_sweep()
    with pytest.raises(model_params.ParameterError):
        model_params.fit_stage_limit(vout, -np.ones_like(vout), stage)


def test_stage_limit_falling_current_fails():
    vout, hold, stage = stage_sweep()
    with pytest.raises(model_params.ParameterError):
        model_params.fit_stage_limit(vout, hold, stage[::-1])
    with pytest.raises(model_params.ParameterError):
        model_params.fit_stage_limit(vout, hold, -stage)


# ----------------------------------------------------------------------
# Whole set from files
# ----------------------------------------------------------------------
LOOP_LOG = {"vout_v": 1.7924, "gate_v": 1.767, "out1_v": 0.8244, "fb_v": 0.5975, "idiv_a": 1.167e-5,
            "rz_ohm": 1.9e4, "itail_a": 5.935e-6, "istage_a": 2.904e-5}


def write_data(path, sweep_name, sweep, names, vectors):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    complex_data = np.iscomplexobj(vectors[0])
    header = [sweep_name] + [name for name in names for _ in range(2 if complex_data else 1)]
    lines = [" ".join(header)]
    for k, point in enumerate(sweep):
        fields = [point]
        for vector in vectors:
            fields += [vector[k].real, vector[k].imag] if complex_data else [vector[k]]
        lines.append(" ".join(f"{field:.10e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, log=LOOP_LOG):
    folder.mkdir(exist_ok=True)
    (folder / "loop.log").write_text("".join(f"{name} = {value}\n" for name, value in log.items()))
    out1_run, gate_run, fb, out1, gate = amplifier_runs()
    s = 2j * math.pi * FREQUENCY
    vout = 3 * fb
    gmz = KC1 * s / (1 + s / (2 * math.pi * POLE_HZ)) * vout
    cc_current = s * AMPLIFIER["cc"]
    write_data(folder / "loop_ac.dat", "frequency", FREQUENCY, model_params.LOOP_VECTORS,
               [fb, out1, gate, vout, gmz, cc_current])
    write_data(folder / "out1_ac.dat", "frequency", FREQUENCY, model_params.INJECTION_VECTORS, list(out1_run))
    write_data(folder / "gate_ac.dat", "frequency", FREQUENCY, model_params.INJECTION_VECTORS, list(gate_run))
    vsg = 0.3 + 0.1 * np.arange(16)
    current = -1e-6 * np.exp(vsg / 0.15)
    write_data(folder / "pass_dc.dat", "v-sweep", vsg, model_params.PASS_VECTORS, [current])
    write_data(folder / "pass_dc_low.dat", "v-sweep", vsg, model_params.PASS_VECTORS, [current * 1.04])
    write_data(folder / "slew_dc.dat", "v-sweep", stage_sweep()[0], model_params.SLEW_VECTORS,
               list(stage_sweep()[1:]))
    return folder


def test_extract_known_answer(tmp_path):
    values = model_params.extract(write_run(tmp_path / "run"), 3.0)
    assert values["ea_itail"] == pytest.approx(5.935e-6, rel=1e-9)
    assert values["ea_i2"] == pytest.approx(2.904e-5, rel=1e-9)
    assert values["ea_i2max"] == pytest.approx(7.5e-4, rel=1e-9)
    assert values["ea_cc"] == pytest.approx(AMPLIFIER["cc"], rel=0.01)
    for name in ("gm1", "ro1", "c1", "gm2", "ro2", "cg", "cx"):
        assert values[f"ea_{name}"] == pytest.approx(AMPLIFIER[name], rel=0.01), name
    assert values["gmz_kc1"] == pytest.approx(KC1, rel=0.01)


def test_extract_swapped_columns_fail(tmp_path):
    folder = write_run(tmp_path / "run")
    out1_run, _, _, _, _ = amplifier_runs()
    write_data(folder / "out1_ac.dat", "frequency", FREQUENCY, model_params.INJECTION_VECTORS[::-1],
               list(out1_run[::-1]))
    with pytest.raises(model_params.ParameterError):
        model_params.extract(folder, 3.0)


@pytest.mark.parametrize("missing", ["itail_a", "istage_a"])
def test_extract_without_current_fails(tmp_path, missing):
    log = {name: value for name, value in LOOP_LOG.items() if name != missing}
    with pytest.raises(model_params.ParameterError):
        model_params.extract(write_run(tmp_path / "run", log), 3.0)


def test_extract_reversed_tail_current_fails(tmp_path):
    log = dict(LOOP_LOG, itail_a=-LOOP_LOG["itail_a"])
    with pytest.raises(model_params.ParameterError):
        model_params.extract(write_run(tmp_path / "run", log), 3.0)


def test_extract_short_injection_run_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    lines = (folder / "gate_ac.dat").read_text().splitlines()
    (folder / "gate_ac.dat").write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(model_params.ParameterError):
        model_params.extract(folder, 3.0)


# ----------------------------------------------------------------------
# Readers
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


def test_wrong_vector_names_fail(tmp_path):
    path = tmp_path / "named.dat"
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n 1 2 3 4 5\n 2 3 4 5 6\n")
    _, vectors = model_params.read_columns(path, True, ("v(a)", "v(b)"))
    assert vectors[1][0] == 4 + 5j
    with pytest.raises(model_params.ParameterError):
        model_params.read_columns(path, True, ("v(b)", "v(a)"))


def test_figures_garbled_value_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("gate_v = 1.76\nout1_v = nonsense\n")
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures(path)
