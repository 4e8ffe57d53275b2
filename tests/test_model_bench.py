# ======================================================================
# test_model_bench.py  Tests of the model bench's netlist and log helpers
# ======================================================================

import pathlib
import re
import sys

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import model_bench   # noqa: E402
import model_params  # noqa: E402


# ----------------------------------------------------------------------
# Probed amplifier
# ----------------------------------------------------------------------
def probe_lines(text):
    return [line for line in text.splitlines() if "probe" in line]


def test_probe_extracted_known_answer():
    probed = model_bench.probed_amplifier((CASES / "model_ea_extracted.spice").read_text())
    lines = probe_lines(probed)
    assert lines[0].startswith(".subckt nv_ea_probe VIN GND")
    tail = [line for line in lines if line.split()[0] in ("X0", "X1", "X2")]
    assert [line.split()[1:4] for line in tail] == [["tail_probe", "IB_EA", "VIN"], ["VIN", "IB_EA", "tail_probe"],
                                                    ["tail_probe", "IB_EA", "VIN"]]
    stage = [line for line in lines if line.split()[0] in ("X5", "X6")]
    assert [line.split()[1:4] for line in stage] == [["gate_probe", "out1", "GND"], ["GND", "out1", "gate_probe"]]
    # Currents count positive: out of the tail devices, into the second stage
    assert "vtail_probe tail_probe tail 0" in lines
    assert "vstage_probe GATE gate_probe 0" in lines
    assert lines[-1] == ".ends nv_ea_probe"


def test_probe_leaves_other_devices():
    original = (CASES / "model_ea_extracted.spice").read_text()
    probed = model_bench.probed_amplifier(original)
    for name in ("X3", "X4", "X7", "X8", "X9", "Cw0", "Cw1"):
        before = [line for line in original.splitlines() if line.startswith(name + " ")]
        after = [line for line in probed.splitlines() if line.startswith(name + " ")]
        assert after == before, name


def test_probe_schematic_with_continuations():
    probed = model_bench.probed_amplifier((CASES / "model_ea_schematic.spice").read_text())
    tail = [line for line in probed.splitlines() if line.startswith("XMT ")]
    assert len(tail) == 1 and tail[0].split()[1] == "tail_probe" and "mult=3 m=3" in tail[0]
    stage = [line for line in probed.splitlines() if line.startswith("XM5 ")]
    assert stage[0].split()[1] == "gate_probe" and "m=44" in stage[0]
    assert not re.search(r"^\+", probed, re.M)


def test_probe_missing_tail_fails():
    text = (CASES / "model_ea_extracted.spice").read_text().replace(" tail IB_EA ", " tail IB_X ")
    text = text.replace(" IB_EA tail ", " IB_X tail ")
    with pytest.raises(model_bench.BenchError):
        model_bench.probed_amplifier(text)


def test_probe_missing_stage_fails():
    text = (CASES / "model_ea_extracted.spice").read_text().replace("out1 GND GND", "out2 GND GND")
    text = text.replace("GND out1 GATE", "GND out2 GATE")
    with pytest.raises(model_bench.BenchError):
        model_bench.probed_amplifier(text)


def test_probe_without_amplifier_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.probed_amplifier(".subckt nv_gmz A B\n.ends\n")


# ----------------------------------------------------------------------
# Decks, figures and log
# ----------------------------------------------------------------------
def test_output_network_of_both_steps():
    assert model_bench.output_network(model_bench.LOAD_STEP.read_text()) == (pytest.approx(1e-6), 1.0)
    assert model_bench.output_network(model_bench.LOOP_STEP.read_text()) == (pytest.approx(4.7e-6), 0.001)
    with pytest.raises(model_bench.BenchError):
        model_bench.output_network("cout vout esr 4.7n\nresr esr 0 1\n")


def test_parameter_table_reads_as_no_figure(tmp_path):
    parameters = {name: 1e-6 for name, *_ in model_bench.LOG_PARAMETERS}
    parameters["ea_itail"] = 5.935e-6
    table = model_bench.parameter_table(parameters, "tt")
    assert re.search(r"^\s+ea_itail\s+5\.935 uA\s", table, re.M)
    path = tmp_path / "table.log"
    path.write_text(table + "\n")
    assert model_params.read_figures(path) == {}
    del parameters["ea_cg"]
    with pytest.raises(KeyError):
        model_bench.parameter_table(parameters, "tt")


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
