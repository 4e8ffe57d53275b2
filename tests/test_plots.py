# ======================================================================
# test_plots.py  Tests of the datasheet plot script
# ======================================================================

import math
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "plots.py"

sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def run(kind, source, target):
    return subprocess.run([sys.executable, str(SCRIPT), kind, str(source), str(target)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------
# Good data
# ----------------------------------------------------------------------
def test_loop_plot_written(tmp_path):
    target = tmp_path / "loop.png"
    result = run("loop", CASES / "plots_loop.dat", target)
    assert result.returncode == 0, result.stderr
    assert target.read_bytes()[:4] == b"\x89PNG"


def test_gmz_plot_written(tmp_path):
    target = tmp_path / "gmz.png"
    result = run("gmz", CASES / "plots_gmz.dat", target)
    assert result.returncode == 0, result.stderr
    assert target.read_bytes()[:4] == b"\x89PNG"


def test_loop_columns_in_order():
    frequency, gain_gmz, phase_gmz, gain_plain, phase_plain = plots.loop_curves(CASES / "plots_loop.dat")
    assert frequency == (100.0, 1e4, 1e6)
    assert phase_gmz == (-90.0, -120.0, -150.0)
    assert phase_plain == (-90.0, -170.0, -200.0)


@pytest.mark.parametrize("kind", ["loadstep", "wake", "psrr", "noise"])
def test_bench_plot_written(tmp_path, kind):
    target = tmp_path / f"{kind}.png"
    result = run(kind, CASES / f"plots_{kind}.dat", target)
    assert result.returncode == 0, result.stderr
    assert target.read_bytes()[:4] == b"\x89PNG"


def test_loadstep_low_point_while_loaded():
    time, vout, load = plots.loadstep_curves(CASES / "plots_loadstep.dat")
    assert load[0] == 0.05
    before, low_time, low = plots.step_low(time, vout, load)
    assert before == pytest.approx(1.8015)
    assert (low_time, low) == (51e-6, 1.787)


def test_wake_enable_to_power_good():
    time, enable, bias_enable, release, compare, good, vout = plots.wake_curves(CASES / "plots_wake.dat")
    assert bias_enable[3] == 1.8 and compare[3] == 0.0 and vout[-1] == 1.8
    assert plots.first_rise(time, enable, 0.9) == pytest.approx(20.5e-6)
    assert plots.first_rise(time, good, 0.9) == pytest.approx(701e-6)
    assert plots.first_rise(time, compare, 2.0) is None


def test_psrr_read_on_log_frequency():
    frequency, rejection = plots.psrr_curves(CASES / "plots_psrr.dat")
    assert plots.value_at(frequency, rejection, 1e3) == 51.4
    assert plots.value_at(frequency, rejection, 10 ** 4.5) == pytest.approx((45.0 + 29.7) / 2)


def test_noise_integrated_as_power_law():
    # 1/f from 1000 nV/rtHz at 10 Hz to 100 at 1 kHz, then flat to 100 kHz:
    # 1e7 ln(100) + 1e4 (1e5 - 1e3) nV^2 under the curve
    frequency, density = plots.noise_curves(CASES / "plots_noise.dat")
    assert plots.value_at(frequency, density, 1e3) == 100.0
    expected = math.sqrt(1e7 * math.log(100) + 1e4 * 99e3)
    assert plots.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-6)
    assert plots.integrated_noise(frequency[:3], density[:3]) == pytest.approx(math.sqrt(1e7 * math.log(100)))


def test_noise_frequency_labels():
    assert [plots.hertz(value) for value in (10.0, 1e3, 1e5, 2.5e6)] == ["10 Hz", "1 kHz", "100 kHz", "2.5 MHz"]


# ----------------------------------------------------------------------
# Bad data must fail
# ----------------------------------------------------------------------
def test_garbled_data_fails(tmp_path):
    target = tmp_path / "loop.png"
    result = run("loop", CASES / "plots_loop_garbled.dat", target)
    assert result.returncode != 0
    assert "columns" in result.stderr
    assert not target.exists()


def test_missing_data_fails(tmp_path):
    target = tmp_path / "gmz.png"
    result = run("gmz", CASES / "no_such_file.dat", target)
    assert result.returncode != 0
    assert not target.exists()


def test_wrong_kind_fails(tmp_path):
    result = run("bode", CASES / "plots_gmz.dat", tmp_path / "x.png")
    assert result.returncode != 0


@pytest.mark.parametrize("kind, case, message", [
    ("loadstep", "plots_loadstep_garbled.dat", "not a number"),
    ("wake",     "plots_wake_short.dat",       "columns"),
    ("psrr",     "plots_psrr_short.dat",       "no data"),
    ("wake",     "plots_loadstep.dat",         "columns"),
    ("noise",    "plots_noise_short.dat",      "no data"),
    ("noise",    "plots_noise_garbled.dat",    "not a number"),
    ("noise",    "plots_noise_negative.dat",   "not a positive number"),
    ("noise",    "plots_noise_nan.dat",        "not a positive number"),
    ("noise",    "plots_noise_reversed.dat",   "does not rise"),
])
def test_bad_bench_data_fails(tmp_path, kind, case, message):
    target = tmp_path / f"{kind}.png"
    result = run(kind, CASES / case, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def test_psrr_outside_sweep_fails():
    frequency, rejection = plots.psrr_curves(CASES / "plots_psrr.dat")
    with pytest.raises(SystemExit):
        plots.value_at(frequency, rejection, 1e8)
