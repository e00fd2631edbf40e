"""Tests of benches/nodeset.py, which writes benches/released.inc from the last
point of the power-up's raw file: a known two-point file, a cut one and a
garbled one."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import nodeset  # noqa: E402
from model.spice import SimulationError  # noqa: E402

RAW = """Title: * powerup
Date: now
Plotname: Transient Analysis
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(xdut.vref)\tvoltage
\t3\tv(xdut.cok)\tvoltage
\t4\tv(n.xdut.xm1.nsg13#di)\tvoltage
\t5\ti(vsup)\tcurrent
\t6\tv(rst)\tvoltage
Values:
 0\t3.99e-04
\t3.2
\t0.9
\t3.2
\t0.5
\t-1e-5
\t0.2
 1\t4.00e-04
\t3.3
\t1.04373
\t3.2995
\t0.6
\t-2e-5
\t3.2999
"""


def test_last_point_reads_the_last_row():
    point = nodeset.last_point(RAW)
    values = {name: value for name, _, value in point}
    assert values["v(xdut.vref)"] == pytest.approx(1.04373)
    assert values["v(vdd)"] == pytest.approx(3.3)
    assert values["time"] == pytest.approx(4.0e-4)


def test_lines_rail_level_internal_and_bench_nodes():
    lines = nodeset.nodeset_lines(nodeset.last_point(RAW), 3.3)
    # VREF by value; COK 0.5 mV under the rail as {vdd}; the model's internal
    # node, the rail itself and the source current are left out
    assert lines == [".nodeset v(xdut.vref)=1.04373", ".nodeset v(xdut.cok)={vdd}",
                     ".nodeset v(rst)={vdd}"]


def test_a_node_2_mV_under_the_rail_keeps_its_value():
    raw = RAW.replace("\t3.2995\n", "\t3.298\n")
    lines = nodeset.nodeset_lines(nodeset.last_point(raw), 3.3)
    assert ".nodeset v(xdut.cok)=3.298" in lines


def test_wrong_rail_fails():
    with pytest.raises(SimulationError):
        nodeset.nodeset_lines(nodeset.last_point(RAW), 3.135)


def test_cut_file_fails():
    with pytest.raises(SimulationError):
        nodeset.last_point(RAW[: RAW.rindex("\t1.04373")])


def test_garbled_value_fails():
    with pytest.raises(SimulationError):
        nodeset.last_point(RAW.replace("\t1.04373\n", "\tnan?\n"))


def test_missing_header_fails():
    with pytest.raises(SimulationError):
        nodeset.last_point(RAW.replace("No. Points: 2\n", ""))


def test_unreleased_state_fails():
    with pytest.raises(SimulationError):
        nodeset.nodeset_lines(nodeset.last_point(RAW.replace("\t3.2999\n", "\t0.02\n")), 3.3)
