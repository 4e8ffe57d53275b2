# ======================================================================
# test_datasheet_table.py  Tests of the datasheet's table writer
# ======================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table  # noqa: E402

MAX_ROW    = {"name": "undershoot", "figure": "loadstep.undershoot_mv", "min": None, "max": 60.0,
              "unit": "mV", "stretch": False}
MIN_ROW    = {"name": "phase_margin", "figure": "stb.pm_deg", "min": 45.0, "max": None,
              "unit": "deg", "stretch": False}
WINDOW_ROW = {"name": "gmz_zero", "figure": "gmz.fz_khz", "min": 150.0, "max": 260.0,
              "unit": "kHz", "stretch": False}


def test_worst_of_a_maximum_in_both_orders():
    assert datasheet_table.worst(MAX_ROW, [("tt", 13.1), ("ff_hot", 15.3)]) == ("ff_hot", 15.3)
    assert datasheet_table.worst(MAX_ROW, [("ff_hot", 15.3), ("tt", 13.1)]) == ("ff_hot", 15.3)


def test_worst_of_a_minimum_in_both_orders():
    assert datasheet_table.worst(MIN_ROW, [("tt", 56.4), ("ss_cold", 51.6)]) == ("ss_cold", 51.6)
    assert datasheet_table.worst(MIN_ROW, [("ss_cold", 51.6), ("tt", 56.4)]) == ("ss_cold", 51.6)


def test_worst_of_a_window_is_the_nearer_edge():
    values = [("tt", 196.0), ("ss_cold", 155.0), ("ff_hot", 246.0)]
    assert datasheet_table.worst(WINDOW_ROW, values) == ("ss_cold", 155.0)
    assert datasheet_table.worst(WINDOW_ROW, values[::-1]) == ("ss_cold", 155.0)


def test_missed_row_reads_missed():
    text = datasheet_table.table([MIN_ROW], {"phase_margin": [("tt", 40.0), ("ss_cold", 50.0)]})
    assert "missed" in text and "40 deg" in text


def test_row_without_figure_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([MIN_ROW], {})


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nphase_margin,tt,fifty,deg,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "absent.csv")


def test_every_row_has_a_view():
    rows = datasheet_table.read_rows(ROOT / "signoff" / "navela.limits.toml", ROOT / "signoff" / "navela.toml")
    missing = [row["name"] for row in rows if row["figure"].split(".")[0] not in datasheet_table.VIEWS]
    assert rows and not missing
