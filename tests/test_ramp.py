"""Tests of the release count of benches/ramp.sp: its lines are run by ngspice
on a synthetic rail and RESET_N with a known number of releases."""
import os
import re
import subprocess

import pytest

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "ramp.sp")
RAIL = "pwl(0 0 10u 3.3 100u 3.3)"


def count_lines():
    """The bench's block that computes n_release, from its label to the blank line."""
    text = open(BENCH).read()
    m = re.search(r"(?ms)^\* releases over the whole run\n(.*?)\n\s*\n", text)
    assert m, "benches/ramp.sp has no block labelled 'releases over the whole run'"
    return m.group(1)


def n_release(tmp_path, rst, expected):
    deck = tmp_path / "count.sp"
    deck.write_text(f"""release count test
vd vdd 0 {RAIL}
vr rst 0 {rst}
rd vdd 0 1k
rr rst 0 1k
.tran 0.03u 100u 0 0.03u
.control
run
meas tran t_1v2 when v(vdd)=1.2 rise=1
let rel = v(rst) - v(vdd)/2
{count_lines()}
echo "n_release = $&n_release"
let exact = n_release eq {expected}
echo "exact = $&exact"
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    found = re.findall(r"(?m)^n_release = (\S+)", done.stdout)
    exact = re.findall(r"(?m)^exact = (\S+)", done.stdout)
    assert len(found) == 1 and len(exact) == 1, done.stdout + done.stderr
    return float(found[0]), float(exact[0])


# RESET_N low from the start (a glitch to 0.6 V at a 0.66 V rail comes before
# the 1.2 V crossing and is not counted), then released at 20 us
ONCE = "pwl(0 0 2u 0.6 3u 0 20u 0 20.1u 3.3 100u 3.3)"
TWICE = "pwl(0 0 2u 0.6 3u 0 20u 0 20.1u 3.3 40u 3.3 40.1u 0 50u 0 50.1u 3.3 100u 3.3)"
NEVER = "pwl(0 0 100u 0)"
# the same edges swapped: high at first, pulled low at 20 us
SWAPPED = "pwl(0 0 10u 3.3 20u 3.3 20.1u 0 100u 0)"


@pytest.mark.parametrize("rst,expected", [(ONCE, 1), (TWICE, 2), (NEVER, 0), (SWAPPED, 0)])
def test_release_count_known_answer(tmp_path, rst, expected):
    # The bench compares the count with 1 in ngspice, so it must be a whole number
    # there. With this step, a plain mean times length gives 2 - 4e-16 for TWICE.
    count, exact = n_release(tmp_path, rst, expected)
    assert count == expected
    assert exact == 1
