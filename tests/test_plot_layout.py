"""Tests of doc/plot_layout.py: a tiny bgcore drawn in the kit's colours, and a
missing, garbled or wrongly named GDS, which must fail."""
import os
import subprocess

import numpy
from matplotlib import image

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "doc", "plot_layout.py")

# Two boxes on Metal1 (8/0) and Activ (1/0) and a pin label on Metal1.text (8/25)
MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell(sys.argv[2])
top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 40000, 4000))
top.shapes(layout.layer(1, 0)).insert(db.Box(0, 8000, 20000, 30000))
top.shapes(layout.layer(8, 25)).insert(db.Text("VREF", db.Trans(2000, 2000)))
layout.write(sys.argv[1])
"""

METAL1 = (0x39, 0xBF, 0xFF)
ACTIV = (0x00, 0xFF, 0x00)


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: the layout plot needs KLayout's Python"
    return exe


def make_gds(tmp_path, top):
    gds = tmp_path / "bgcore.gds"
    done = subprocess.run([python_exe(), "-c", MAKE_GDS, str(gds), top],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return gds


def plot(gds, png):
    return subprocess.run([python_exe(), SCRIPT, str(gds), str(png)],
                          capture_output=True, text=True, timeout=120)


def has_colour(pixels, rgb):
    return bool(numpy.all(pixels == rgb, axis=-1).any())


def test_tiny_layout_in_kit_colours(tmp_path):
    png = tmp_path / "layout.png"
    done = plot(make_gds(tmp_path, "bgcore"), png)
    assert done.returncode == 0, done.stderr
    assert 1000 < png.stat().st_size < 300_000
    pixels = numpy.rint(image.imread(str(png))[..., :3] * 255).astype(int)
    assert 900 <= max(pixels.shape[:2]) <= 1200
    assert len(numpy.unique(pixels.reshape(-1, 3), axis=0)) > 2
    assert has_colour(pixels, METAL1) and has_colour(pixels, ACTIV)


def test_missing_gds_fails(tmp_path):
    png = tmp_path / "layout.png"
    done = plot(tmp_path / "none.gds", png)
    assert done.returncode != 0
    assert "no GDS file" in done.stderr
    assert not png.exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "bgcore.gds"
    gds.write_bytes(b"not a stream file\n" * 8)
    done = plot(gds, tmp_path / "layout.png")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_gds_without_bgcore_fails(tmp_path):
    png = tmp_path / "layout.png"
    done = plot(make_gds(tmp_path, "other"), png)
    assert done.returncode != 0
    assert "no top cell bgcore" in done.stderr
    assert not png.exists()


def test_unwritable_png_fails(tmp_path):
    done = plot(make_gds(tmp_path, "bgcore"), tmp_path / "no" / "layout.png")
    assert done.returncode != 0
    assert "cannot write" in done.stderr
