"""Tests of the centroid check in layout/bgcore.py, run in KLayout's Python."""
import os
import subprocess

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "bgcore.py")

LOAD = f"""
import importlib.util, sys
spec = importlib.util.spec_from_file_location("bgcore", {SCRIPT!r})
bgcore = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bgcore)
"""

# two units in bank a at x = 0 and 10 um, one in bank b at x = 20 um: the
# rppd body (PolyRes) is 1 um by 50 um from the cell's origin
KNOWN = LOAD + """
d = bgcore.Drawing()
d.place("a", "rppd", 0.0, 0.0, w="1u", l="50u")
d.place("a", "rppd", 10.0, 0.0, w="1u", l="50u")
d.place("b", "rppd", 20.0, -5.0, w="1u", l="50u")
for bank in ("a", "b"):
    x, y = d.centroid(bank, bgcore.POLYRES)
    print(f"{bank} {x:.3f} {y:.3f}")
d.centroid("c", bgcore.POLYRES)
"""

# R1's last unit one slot off its mirrored place
SHIFTED = LOAD + """
bgcore.R1_SLOTS = {18, 22, 13, 27, 8, 32, 3, 36}
sys.argv = ["bgcore.py", sys.argv[1]]
bgcore.main()
"""

WHOLE = LOAD + """
sys.argv = ["bgcore.py", sys.argv[1]]
bgcore.main()
"""


def run(code, *args):
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: the layout needs KLayout's Python"
    return subprocess.run([exe, "-c", code, *args], capture_output=True, text=True, timeout=300)


def test_known_centroids_and_an_empty_bank():
    done = run(KNOWN)
    lines = done.stdout.split("\n")
    assert "a 5.500 25.000" in lines, done.stdout + done.stderr
    assert "b 20.500 20.000" in lines, done.stdout + done.stderr
    assert done.returncode != 0
    assert "no" in done.stderr and "bank c" in done.stderr


def test_drawn_core_passes(tmp_path):
    gds = tmp_path / "bgcore.gds"
    done = run(WHOLE, str(gds))
    assert done.returncode == 0, done.stderr
    assert done.stdout.count(": ok") == 4, done.stdout
    assert "instances dummy 40, ma 2, mb 2, q1 32, q2 48, q3 16, r1 8, r2 33" in done.stdout
    assert gds.stat().st_size > 10000


def test_shifted_resistor_fails(tmp_path):
    done = run(SHIFTED, str(tmp_path / "bgcore.gds"))
    assert done.returncode != 0
    assert "r1 (" in done.stdout and "MISMATCH" in done.stdout
    assert "centroids of a matched pair differ" in done.stderr
    assert not (tmp_path / "bgcore.gds").exists()
