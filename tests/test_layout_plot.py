# ======================================================================
# test_layout_plot.py  Tests of the layout picture script
# ======================================================================

import os
import pathlib
import struct
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_plot.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run(*arguments):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# A 20 x 10 um box on metal1 and a 2 x 2 um via in a cell named tiny
TINY = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tiny")
cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 20000, 10000))
cell.shapes(layout.layer(69, 44)).insert(db.Box(9000, 4000, 11000, 6000))
layout.write(sys.argv[1])
"""


def tiny_gds(folder):
    path = folder / "tiny.gds"
    subprocess.run([PYTHON, "-c", TINY, str(path)], check=True)
    return path


# ----------------------------------------------------------------------
# Good layouts
# ----------------------------------------------------------------------
def test_tiny_layout_renders_at_its_aspect(tmp_path):
    target = tmp_path / "tiny.png"
    result = run(tiny_gds(tmp_path), target)
    assert result.returncode == 0, result.stderr
    assert png_size(target) == (800, 400)


def test_named_cell_and_width(tmp_path):
    target = tmp_path / "tiny.png"
    result = run(tiny_gds(tmp_path), target, "--cell", "tiny", "--width", 300)
    assert result.returncode == 0, result.stderr
    assert png_size(target) == (300, 150)


# ----------------------------------------------------------------------
# Bad layouts must fail
# ----------------------------------------------------------------------
def test_missing_layout_fails(tmp_path):
    target = tmp_path / "none.png"
    result = run(tmp_path / "no_such.gds", target)
    assert result.returncode != 0
    assert not target.exists()


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    target = tmp_path / "garbled.png"
    result = run(garbled, target)
    assert result.returncode != 0
    assert not target.exists()


def test_unknown_cell_fails(tmp_path):
    target = tmp_path / "tiny.png"
    result = run(tiny_gds(tmp_path), target, "--cell", "absent")
    assert result.returncode != 0
    assert "absent" in result.stderr
    assert not target.exists()
