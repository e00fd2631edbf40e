"""Tests of the closed-loop step figures of benches/stab_core.sp: its own
.control lines run in ngspice on ideal second- and first-order responses with
known overshoot, ringing and settling, rising and falling, and on inputs from
which no figure may come."""
import math
import os
import re
import shutil
import subprocess

import pytest

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "stab_core.sp")
US = 1e-6


def step_block():
    """The bench's step lines, from their label to the end of their if block."""
    with open(DECK) as f:
        lines = f.read().splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.strip() == "* closed-loop step into vg")
    depth = 0
    for i in range(start, len(lines)):
        word = lines[i].split()[0] if lines[i].split() else ""
        if word in ("if", "while", "foreach"):
            depth += 1
        elif word == "end":
            depth -= 1
            if depth == 0:
                return lines[start:i + 1]
    raise AssertionError("step block of stab_core.sp has no end")


def run(circuit):
    """Run the step block on a circuit that drives nodes vru and vref; return
    the figures that it printed."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to test the bench's own measurement"
    deck = "\n".join(["step figures test", circuit, ".control"] + step_block()
                     + [".endc", ".end", ""])
    out = subprocess.run([ngspice, "-b"], input=deck, capture_output=True, text=True,
                         timeout=120).stdout
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(step_\w+) = (\S+)$", out, re.M)}


def source(v0, v1):
    return f"vin in 0 pwl(0 {v0} 20u {v0} 20.01u {v1} 300u {v1})"


def second_order(zeta, node="vru", f_n=50e3, c=1e-9):
    """Series RLC: the node's step response has natural frequency f_n and damping zeta."""
    w = 2 * math.pi * f_n
    ind = 1 / (w * w * c)
    res = 2 * zeta * math.sqrt(ind / c)
    return f"r{node} in x{node} {res}\nl{node} x{node} {node} {ind}\nc{node} {node} 0 {c}"


def first_order(node="vref", tau=10 * US):
    return f"r{node} in {node} 10k\nc{node} {node} 0 {tau / 10e3}"


def expected_second_order(zeta, f_n=50e3, band=0.02):
    """Overshoot in %, entries past +1%, and 2% settling time of the ideal response."""
    w = 2 * math.pi * f_n
    wd = w * math.sqrt(1 - zeta * zeta)
    over = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    peaks = sum(1 for k in range(1, 40, 2)
                if math.exp(-k * math.pi * zeta / math.sqrt(1 - zeta * zeta)) > 0.01)
    t, last = 0.0, 0.0
    while t < 200 * US:
        y = 1 - math.exp(-zeta * w * t) * (math.cos(wd * t) + zeta * w / wd * math.sin(wd * t))
        if abs(y - 1) > band:
            last = t
        t += 0.01 * US
    return over, peaks, last / US


@pytest.mark.parametrize("zeta, v0, v1", [(0.3, 1.0, 0.99), (0.5, 1.0, 1.01)])
def test_underdamped_known_answer(zeta, v0, v1):
    over, peaks, settle = expected_second_order(zeta)
    fig = run("\n".join([source(v0, v1), second_order(zeta), first_order()]))
    assert fig["step_over_pct"] == pytest.approx(over, abs=0.5)
    assert fig["step_ring_peaks"] == peaks
    assert fig["step_settle_us"] == pytest.approx(settle, abs=0.5)
    assert fig["step_vref_over_pct"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("v0, v1", [(1.0, 0.99), (1.0, 1.01)])
def test_first_order_known_answer(v0, v1):
    fig = run("\n".join([source(v0, v1), first_order("vru"), first_order("vref", 20 * US)]))
    assert fig["step_over_pct"] == pytest.approx(0, abs=0.05)
    assert fig["step_ring_peaks"] == 0
    assert fig["step_settle_us"] == pytest.approx(10 * math.log(50), abs=0.5)


def test_step_too_small_gives_no_figure():
    fig = run("\n".join([source(1.0, 1.0001), second_order(0.5), first_order()]))
    assert "step_over_pct" not in fig and "step_settle_us" not in fig


def test_response_not_settled_gives_no_figure():
    fig = run("\n".join([source(1.0, 0.99), first_order("vru", 100 * US), first_order()]))
    assert "step_over_pct" not in fig


def test_missing_node_gives_no_figure():
    fig = run("\n".join([source(1.0, 0.99), first_order()]))
    assert not any(k in fig for k in ("step_over_pct", "step_settle_us", "step_ring_peaks"))
