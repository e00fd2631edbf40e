"""Tests of benches/events.py, the reset-event measurement of the cycle and dip
benches: known answers on synthetic waveforms, both orders where it picks a
worst, and missing or garbled tables, which must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import events  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
US = 1e-6


def pwl(points, t):
    """Piecewise-linear value of (time, value) points at t."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


CYCLE_RAIL = [(0, 0), (100 * US, 3.3), (400 * US, 3.3), (400.1 * US, 2.6), (401 * US, 2.6),
              (401.1 * US, 3.3), (700 * US, 3.3), (1300 * US, 2.70), (1900 * US, 3.3),
              (2200 * US, 3.3), (2300 * US, 0), (2350 * US, 0)]


def ideal_cycle(release_delay=75 * US, fall_trip=2.85, rise_trip=2.95, dip_assert=2 * US,
                step=0.1 * US, top=3.3):
    """A monitor that asserts at fall_trip (and dip_assert after the dip starts)
    and releases release_delay after the rail passes rise_trip; the rail's
    plateau is `top` (the corner's supply)."""
    t = [i * step for i in range(int(2350 * US / step) + 1)]
    rail = [(x, top if v == 3.3 else v) for x, v in CYCLE_RAIL]
    vdd = [pwl(rail, x) for x in t]
    # times at which the output is let go / pulled low, in order
    t_up = events.crossing(t, vdd, rise_trip, "up")
    t_dip = 400 * US
    t_back = events.crossing(t, vdd, rise_trip, "up", t_dip)
    t_slow = events.crossing(t, vdd, fall_trip, "down", 700 * US)
    t_back2 = events.crossing(t, vdd, rise_trip, "up", t_slow)
    t_last = events.crossing(t, vdd, fall_trip, "down", 2200 * US)
    released = [(t_up + release_delay, t_dip + dip_assert),
                (t_back + release_delay, t_slow),
                (t_back2 + release_delay, t_last)]
    good = [(t_up, t_dip + 0.5 * US), (t_back, t_slow), (t_back2, t_last)]
    rst, cok = [], []
    for x, v in zip(t, vdd):
        high = any(a <= x < b for a, b in released)
        rst.append(v if high else min(v, 0.02))
        cok.append(v if any(a <= x < b for a, b in good) else 0.0)
    return t, vdd, rst, cok


def test_crossing_known_answer():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 2.0, 1.0]
    assert events.crossing(t, v, 1.5, "up") == pytest.approx(1.5)
    assert events.crossing(t, v, 1.5, "down") == pytest.approx(2.5)
    assert events.crossing(t, v, 1.5, "up", after=2.0) is None
    with pytest.raises(ValueError):
        events.crossing(t, v, 1.5, "sideways")


def test_value_at_known_answer():
    t = [0.0, 2.0]
    v = [1.0, 3.0]
    assert events.value_at(t, v, 0.5) == pytest.approx(1.5)


@pytest.mark.parametrize("top", [3.3, 3.135, 3.6])
def test_ideal_cycle_counts_six_at_every_supply(top):
    assert events.cycle_events(*ideal_cycle(top=top)) == [True] * 6


@pytest.mark.parametrize("delay,expected", [(15 * US, False), (75 * US, True), (250 * US, False)])
def test_release_window_catches_a_factor_of_two(delay, expected):
    ok = events.cycle_events(*ideal_cycle(release_delay=delay))
    assert ok[0] is expected and ok[2] is expected and ok[4] is expected


def test_slow_assertion_outside_the_falling_band_fails():
    ok = events.cycle_events(*ideal_cycle(fall_trip=2.72))
    assert ok[3] is False
    assert sum(ok) < 6


def test_late_dip_assertion_fails():
    ok = events.cycle_events(*ideal_cycle(dip_assert=8 * US))
    assert ok[1] is False


def test_output_that_never_asserts_counts_only_what_happened():
    t, vdd, _, cok = ideal_cycle()
    rst = list(vdd)  # RESET_N follows the pull-up all the time
    assert sum(events.cycle_events(t, vdd, rst, cok)) == 0


def test_swapped_edges_are_not_events():
    t, vdd, rst, cok = ideal_cycle()
    swapped = [v - r for v, r in zip(vdd, rst)]  # high where it should be low
    assert sum(events.cycle_events(t, vdd, swapped, cok)) == 0


def test_rising_trip_outside_its_band_fails_on_the_slow_rise():
    t, vdd, rst, _ = ideal_cycle(rise_trip=3.12, release_delay=60 * US)
    _, _, _, cok = ideal_cycle(rise_trip=3.12)
    ok = events.cycle_events(t, vdd, rst, cok)
    assert ok[4] is False


def dips(delays, step=0.1 * US):
    """Rail with a dip to 2.6 V every 300 us; RESET_N released delays[i] after
    each return (and 75 us after power-up)."""
    pts = [(0, 0), (20 * US, 3.3)]
    starts = []
    for i in range(len(delays)):
        s = (300 + 300 * i) * US
        starts.append(s)
        pts += [(s, 3.3), (s + 0.05 * US, 2.6), (s + 1.05 * US, 2.6), (s + 1.1 * US, 3.3)]
    end = starts[-1] + 300 * US
    pts.append((end, 3.3))
    t = [i * step for i in range(int(end / step) + 1)]
    vdd = [pwl(pts, x) for x in t]
    t_up = events.crossing(t, vdd, 2.95, "up")
    windows = [(t_up + 75 * US, starts[0] + 1 * US)]
    goods = [(t_up, starts[0] + 0.5 * US)]
    for i, d in enumerate(delays):
        back = events.crossing(t, vdd, 2.95, "up", starts[i])
        stop = starts[i + 1] + 1 * US if i + 1 < len(delays) else end + 1
        windows.append((back + d, stop))
        goods.append((back, stop - 0.5 * US))
    rst = [v if any(a <= x < b for a, b in windows) else 0.02 for x, v in zip(t, vdd)]
    cok = [v if any(a <= x < b for a, b in goods) else 0.0 for x, v in zip(t, vdd)]
    return t, vdd, rst, cok


@pytest.mark.parametrize("delays", [[70 * US, 40 * US], [40 * US, 70 * US]])
def test_dip_release_minimum_in_both_orders(delays):
    got = events.dip_releases(*dips(delays))
    assert [a for a, _ in got] == [True, True]
    assert min(d for _, d in got) == pytest.approx(40 * US, abs=0.2 * US)
    assert max(d for _, d in got) == pytest.approx(70 * US, abs=0.2 * US)


def test_read_table_known_answer():
    t, vdd, rst, cok = events.read_table(os.path.join(CASES, "events_short.txt"))
    assert t == [0.0, 1e-6, 2e-6]
    assert vdd == [0.0, 1.5, 3.3]
    assert rst == [0.0, 0.01, 3.3]
    assert cok == [0.0, 0.0, 3.2]


@pytest.mark.parametrize("name", ["events_garbled.txt", "events_no_header.txt",
                                  "events_time_back.txt", "no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(events.TableError):
        events.read_table(os.path.join(CASES, name))


@pytest.mark.parametrize("word,value", [("2350u", 2350e-6), ("2.1m", 2.1e-3), ("1meg", 1e6),
                                        ("10n", 10e-9), ("2350us", 2350e-6), ("5", 5.0),
                                        ("1e-3", 1e-3), ("0.5U", 0.5e-6)])
def test_spice_number_known_answer(word, value):
    assert events.spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["{tend}", "u", "2350x u", ""])
def test_spice_number_refuses_garbage(word):
    with pytest.raises(events.TableError):
        events.spice_number(word)


def test_deck_stop_is_the_second_field(tmp_path):
    # step, stop, start, maximum step: only the stop must be taken
    assert events.deck_stop(os.path.join(CASES, "cycle", "run.sp")) == pytest.approx(2350e-6)
    deck = tmp_path / "run.sp"
    deck.write_text("title\n* .tran 1u 9u\n.TRAN 0.1u 2.1m 0 0.5u\n.end\n")
    assert events.deck_stop(deck) == pytest.approx(2.1e-3)


@pytest.mark.parametrize("text", ["title\n.end\n", "title\n.tran 0.1u {tend} 0 0.5u\n",
                                  "title\n.tran 0.1u\n"])
def test_deck_stop_fails_without_a_readable_tran(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(events.TableError):
        events.deck_stop(deck)
    with pytest.raises(events.TableError):
        events.deck_stop(tmp_path / "no_such_deck.sp")


@pytest.mark.parametrize("end,complete", [(2350e-6, True), (2349.5e-6, False), (1175e-6, False)])
def test_table_must_reach_the_stop_time(end, complete):
    t = [0.0, 1e-6, end]
    if complete:
        events.check_complete(t, 2350e-6)
    else:
        with pytest.raises(events.TableError):
            events.check_complete(t, 2350e-6)


def test_cycle_case_counts_six(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "cycle"))
    assert events.main(["events.py", "cycle"]) == 0
    out = capsys.readouterr().out
    assert "good_events = 6" in out
    assert "release_slow = 1" in out


def test_truncated_cycle_case_fails(monkeypatch, capsys):
    # the same table cut at 1300 us, at the bottom of the slow fall
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "cycle_truncated"))
    assert events.main(["events.py", "cycle"]) == 1
    got = capsys.readouterr()
    assert "good_events" not in got.out
    assert "ends at 1300.000 us" in got.err and "2350.000 us" in got.err


def test_truncated_cycle_names_the_absent_events():
    t, vdd, rst, cok = events.read_table(os.path.join(CASES, "cycle_truncated", "events.txt"))
    with pytest.raises(events.EventError, match="4 of the cycle's 6 edges.*release_slow, hold_rampdown"
                       ".*release at 164.4 us, assert at 402.0 us, release at 476.1 us, "
                       "assert at 1150.0 us$"):
        events.cycle_report(t, vdd, rst, cok)


def test_cycle_without_assertions_gives_no_count():
    t, vdd, _, cok = ideal_cycle()
    with pytest.raises(events.EventError, match="absent: assert_dip"):
        events.cycle_report(t, vdd, list(vdd), cok)


def test_cycle_report_known_answer():
    figures = dict(events.cycle_report(*ideal_cycle()))
    assert figures["good_events"] == 6
    late = dict(events.cycle_report(*ideal_cycle(release_delay=250 * US)))
    assert late["good_events"] == 3
    assert late["release_powerup"] == 0 and late["assert_dip"] == 1


def test_dip_report_needs_all_six_dips():
    delays = [70 * US, 40 * US, 60 * US, 50 * US, 45 * US, 80 * US]
    figures = dict(events.dip_report(*dips(delays)))
    assert figures["dips_asserted"] == 6
    assert figures["release_min_us"] == pytest.approx(40, abs=0.2)
    assert figures["release_max_us"] == pytest.approx(80, abs=0.2)
    with pytest.raises(events.EventError, match="found 4 dips"):
        events.dip_report(*dips(delays[:4]))


def test_main_fails_on_a_garbled_table(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    # events.txt in tests/cases is garbled on purpose
    assert events.main(["events.py", "cycle"]) != 0
    assert "good_events" not in capsys.readouterr().out
    assert events.main(["events.py", "nothing"]) != 0


def test_main_fails_without_the_deck(monkeypatch, tmp_path, capsys):
    (tmp_path / "events.txt").write_text(open(os.path.join(CASES, "cycle", "events.txt")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert events.main(["events.py", "cycle"]) == 1
    assert "run.sp" in capsys.readouterr().err


def ideal_plain(top=3.3, fall_trip=2.85, rise_trip=2.95, release_delay=75 * US, step=0.5 * US,
                early_return_release=False):
    """The plain bench's rail with a monitor that asserts at fall_trip on the
    1 V/ms fall and releases release_delay after each pass of rise_trip."""
    rail = [(0, 0), (20 * US, top), (400 * US, top), (400 * US + top * 1e-3, 0),
            (4100 * US, 0), (4120 * US, top), (4500 * US, top)]
    t = [i * step for i in range(int(4500 * US / step) + 1)]
    vdd = [pwl(rail, x) for x in t]
    t_up = events.crossing(t, vdd, rise_trip, "up")
    t_fall = events.crossing(t, vdd, fall_trip, "down", 400 * US)
    t_back = events.crossing(t, vdd, rise_trip, "up", 4100 * US)
    t_12 = events.crossing(t, vdd, 1.2, "up", 4100 * US)
    released = [(t_up + release_delay, t_fall + 2 * US), (t_back + release_delay, 1.0)]
    if early_return_release:
        released.append((t_12, t_back))
    good = [(t_up, t_fall), (t_back, 1.0)]
    rst, cok = [], []
    for x, v in zip(t, vdd):
        rst.append(v if any(a <= x < b for a, b in released) else min(v, 0.02))
        cok.append(v if any(a <= x < b for a, b in good) else 0.0)
    return t, vdd, rst, cok


@pytest.mark.parametrize("top", [3.3, 3.135, 3.6])
def test_plain_known_answer(top):
    figures = dict(events.plain_report(*ideal_plain(top=top)))
    assert figures["events"] == 5
    assert figures["assert_fall"] == 1 and figures["release_return"] == 1


@pytest.mark.parametrize("delay", [15 * US, 250 * US])
def test_plain_release_outside_its_window_is_not_counted(delay):
    figures = dict(events.plain_report(*ideal_plain(release_delay=delay)))
    assert figures["release_powerup"] == 0 and figures["release_return"] == 0
    assert figures["events"] == 3


def test_plain_release_timed_from_the_rail_not_from_an_early_cok():
    # COK high from a 2.1 V rail on, as on a 20 us ramp while VREF starts
    t, vdd, rst, _ = ideal_plain()
    _, _, _, cok = ideal_plain(rise_trip=2.1)
    assert dict(events.plain_report(t, vdd, rst, cok))["events"] == 5


def test_plain_assertion_outside_the_falling_band_fails():
    ok = events.plain_events(*ideal_plain(fall_trip=2.70))
    assert ok[1] is False and sum(ok) == 4


def test_plain_swapped_edges_fail():
    t, vdd, rst, cok = ideal_plain()
    swapped = [v - r for v, r in zip(vdd, rst)]  # high where it should be low
    assert dict(events.plain_report(t, vdd, swapped, cok))["events"] == 0
    # the edges alone in the wrong order give no count at all
    late = [v if x > 300 * US else 0.02 for x, v in zip(t, vdd)]
    with pytest.raises(events.EventError, match="release, assert, release"):
        events.plain_report(t, vdd, late, cok)


def test_plain_release_on_the_way_back_up_fails():
    # released from a 1.2 V rail on the return: the hold and the release fail
    ok = events.plain_events(*ideal_plain(early_return_release=True))
    assert ok == [True, True, True, False, False]


def test_plain_output_that_never_asserts_gives_no_count():
    t, vdd, _, cok = ideal_plain()
    with pytest.raises(events.EventError, match="edges found: release at"):
        events.plain_report(t, vdd, list(vdd), cok)


def test_plain_main_fails_on_garbled_or_missing_input(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    # events.txt in tests/cases is garbled on purpose
    assert events.main(["events.py", "plain"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert events.main(["events.py", "plain"]) == 1
    assert "events =" not in capsys.readouterr().out


def test_plain_main_fails_on_a_cut_run(monkeypatch, tmp_path, capsys):
    t, vdd, rst, cok = ideal_plain(step=2 * US)
    rows = [f"{a:.9e} {b:.6f} {c:.6f} {d:.6f}" for a, b, c, d in zip(t, vdd, rst, cok)
            if a <= 2000 * US]
    (tmp_path / "events.txt").write_text("time v(vdd) v(rst) v(xdut.cok)\n" + "\n".join(rows) + "\n")
    (tmp_path / "run.sp").write_text("title\n.tran 1u 4500u 0 2u\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert events.main(["events.py", "plain"]) == 1
    assert "ends at 2000.000 us" in capsys.readouterr().err


def test_plain_main_known_answer(monkeypatch, tmp_path, capsys):
    t, vdd, rst, cok = ideal_plain()
    rows = [f"{a:.9e} {b:.6f} {c:.6f} {d:.6f}" for a, b, c, d in zip(t, vdd, rst, cok)]
    (tmp_path / "events.txt").write_text("time v(vdd) v(rst) v(xdut.cok)\n" + "\n".join(rows) + "\n")
    (tmp_path / "run.sp").write_text("title\n.tran 1u 4500u 0 2u\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert events.main(["events.py", "plain"]) == 0
    assert "events = 5" in capsys.readouterr().out
