"""Tests of the datasheet's sweep tables (benches/sweeps.py) and curves
(doc/plot_datasheet.py) on small made-up run folders and tables."""
import csv
import os
import shutil
import sys

import pytest
from matplotlib import image

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import plot_datasheet as pd  # noqa: E402
import sweeps  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")
MODEL = os.path.join(CASES, "model-typical.json")
RAMP_SWEEP = os.path.join(HERE, "..", "runs", "ramp-sweep.log")
LOG_HEAD = "run on 2026-01-01 00:00 UTC\nsources: commit abc1234\n"


def make_run(out, corner, bench, point, log, deck):
    folder = os.path.join(out, corner, "spec", bench, f"{corner}_{point}")
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(deck)
    return folder


def trip_log(fall, rise):
    # meas lines as ngspice prints them, then the deck's echo lines
    return (f"fall_v              =  {fall:e}\nrise_v              =  {rise:e}\n"
            f"fall_v = {fall:g}\nrise_v = {rise:g}\nhyst_mv = {(rise - fall) * 1e3:g}\n")


def trip_deck(temp):
    return f"title\n.temp 27\n.param vtop = 2.96\n.temp {temp}\n.param vdd=3.3\n"


# ---- run folders ---------------------------------------------------------------

def test_figure_reads_the_echo_line_only():
    log = "fall_v              =  2.900000e+00\nfall_v = 2.84491\n"
    assert sweeps.figure(log, "fall_v", "x") == pytest.approx(2.84491)


@pytest.mark.parametrize("log", ["", "fall_v = 2.8\nfall_v = 2.9\n", "fall_v = abc\n",
                                 "fall_v = nan\n", "fall_v              =  2.8e+00\n"])
def test_figure_missing_repeated_or_garbled_fails(log):
    with pytest.raises(sweeps.SweepError):
        sweeps.figure(log, "fall_v", "x")


def test_deck_value_takes_the_last_setting():
    deck = ".temp 27\n.param vdd=3.3\n.param vtrip=2.8449 vtrip_dip=2.7949\n.temp -40.0\n"
    assert sweeps.deck_value(deck, "temp", "x") == -40.0
    assert sweeps.deck_value(deck, "vtrip_dip", "x") == pytest.approx(2.7949)
    assert sweeps.deck_value(deck, "vtrip", "x") == pytest.approx(2.8449)
    with pytest.raises(sweeps.SweepError):
        sweeps.deck_value(deck, "tramp", "x")


def test_trip_temp_table(tmp_path):
    out = str(tmp_path)
    for corner, base in (("typical", 2.85), ("slow_cold", 2.86), ("fast_hot", 2.84)):
        for temp in (125, -40):
            make_run(out, corner, "trip", f"temp_{temp}.0", trip_log(base + temp * 1e-5, base + 0.1),
                     trip_deck(f"{temp}.0"))
    header, rows = sweeps.trip_temp(out)
    assert header == ["corner", "temp_c", "fall_v", "rise_v"]
    assert [(r[0], r[1]) for r in rows] == [("typical", -40), ("typical", 125), ("slow_cold", -40),
                                            ("slow_cold", 125), ("fast_hot", -40), ("fast_hot", 125)]
    assert rows[1][2] == pytest.approx(2.85125)
    assert rows[4][3] == pytest.approx(2.94)


def test_trip_temp_missing_corner_or_figure_fails(tmp_path):
    out = str(tmp_path)
    for corner in ("typical", "slow_cold"):
        make_run(out, corner, "trip", "temp_27.0", trip_log(2.85, 2.95), trip_deck("27.0"))
    with pytest.raises(sweeps.SweepError, match="fast_hot"):
        sweeps.trip_temp(out)
    make_run(out, "fast_hot", "trip", "temp_27.0", "fall_v = 2.85\n", trip_deck("27.0"))
    with pytest.raises(sweeps.SweepError, match="rise_v"):
        sweeps.trip_temp(out)


def test_two_runs_at_one_temperature_fail(tmp_path):
    out = str(tmp_path)
    for corner in sweeps.CORNERS:
        make_run(out, corner, "trip", "temp_27.0", trip_log(2.85, 2.95), trip_deck("27.0"))
    make_run(out, "typical", "trip", "temp_27", trip_log(2.85, 2.95), trip_deck("27.0"))
    with pytest.raises(sweeps.SweepError, match="two runs"):
        sweeps.trip_temp(out)


def test_release_temp_table(tmp_path):
    out = str(tmp_path)
    for corner, release in (("typical", 95.5), ("slow_cold", 150.0), ("fast_hot", 60.25)):
        make_run(out, corner, "ramp", "tramp_500u_temp_0.0", f"release_us = {release}\n", trip_deck("0.0"))
    _, rows = sweeps.release_temp(out)
    assert rows == [("typical", 0.0, 95.5), ("slow_cold", 0.0, 150.0), ("fast_hot", 0.0, 60.25)]


def iq_lines(scale=1.0, rising=True):
    rails = [3.6 * k / 48 for k in range(49)]
    if not rising:
        rails[10], rails[11] = rails[11], rails[10]
    return "".join(f"iq_point {v:g} {scale * 5e-6 * v:g}\n" for v in rails) + "iq_points = 49\n"


def test_iq_rail_table(tmp_path):
    out = str(tmp_path)
    for corner, scale in (("typical", 1.0), ("slow_cold", 0.5), ("fast_hot", 2.0)):
        make_run(out, corner, "iq_rail", "", iq_lines(scale), "t\n")
    _, rows = sweeps.iq_rail(out)
    assert len(rows) == 3 * 49
    assert rows[48] == ("typical", pytest.approx(3.6), pytest.approx(18.0))
    assert rows[-1] == ("fast_hot", pytest.approx(3.6), pytest.approx(36.0))


@pytest.mark.parametrize("log", [iq_lines(rising=False), iq_lines().replace("iq_points = 49", "iq_points = 48"),
                                 iq_lines().replace("iq_point 0.075 ", "iq_point x "),
                                 "iq_point 0 0\niq_point 3.6 1e-5\niq_points = 2\n"])
def test_iq_rail_bad_table_fails(tmp_path, log):
    out = str(tmp_path)
    for corner in sweeps.CORNERS:
        make_run(out, corner, "iq_rail", "", iq_lines() if corner != "slow_cold" else log, "t\n")
    with pytest.raises(sweeps.SweepError, match="slow_cold"):
        sweeps.iq_rail(out)


RELEASED = "rst_before_v = 3.29\n"


def glitch_deck(level):
    return f".temp 27\n.param vdd=3.3\n.param vtrip=2.85\n.param vtrip_dip={level}\n"


def test_glitch_table(tmp_path):
    out = str(tmp_path)
    for corner in sweeps.CORNERS:
        make_run(out, corner, "glitch", "a", RELEASED + "depth_mv = 50\nasserted = 0\nlongest_us = 3\n",
                 glitch_deck(2.80))
        make_run(out, corner, "glitch", "b", RELEASED + "depth_mv = 500\nasserted = 1\nfirst_us = 0.7\nlongest_us = 0.6\n",
                 glitch_deck(2.35))
    _, rows = sweeps.glitch(out)
    assert rows[:2] == [("typical", 50, 3.0, "none"), ("typical", 500, 0.6, "0.7")]


@pytest.mark.parametrize("log", [RELEASED + "depth_mv = 50\nasserted = 1\nfirst_us = 0.5\nlongest_us = 0.6\n",
                                 RELEASED + "depth_mv = 50\nasserted = 2\nlongest_us = 0.6\n",
                                 RELEASED + "depth_mv = 50\nasserted = 1\nlongest_us = 0.6\n",
                                 RELEASED + "depth_mv = 80\nasserted = 0\nlongest_us = 3\n",
                                 "rst_before_v = 0.01\ndepth_mv = 50\nasserted = 0\nlongest_us = 3\n"])
def test_glitch_inconsistent_run_fails(tmp_path, log):
    out = str(tmp_path)
    for corner in sweeps.CORNERS:
        make_run(out, corner, "glitch", "a", log, glitch_deck(2.80))
    with pytest.raises(sweeps.SweepError):
        sweeps.glitch(out)


def test_dip_levels(tmp_path):
    table = tmp_path / "trip-temp.csv"
    table.write_text("corner,temp_c,fall_v,rise_v\ntypical,-40,2.851,2.959\ntypical,27,2.8449,2.95\n"
                     "fast_hot,125,2.842,2.94\n")
    assert sweeps.dip_levels(str(table), "typical", [50, 1000]) == (2.8449, [2.7949, 1.8449])
    assert sweeps.dip_levels(str(table), "fast_hot", [100])[1] == [2.742]
    with pytest.raises(sweeps.SweepError, match="slow_cold"):
        sweeps.dip_levels(str(table), "slow_cold", [50])
    with pytest.raises(sweeps.SweepError):
        sweeps.dip_levels(str(tmp_path / "none.csv"), "typical", [50])


# ---- readers of the curves -----------------------------------------------------

def test_model_trips_known_answer():
    model = pd.read_model(MODEL)
    temps, fall, rise = pd.model_trips(model)
    k = temps.index(26.0)
    assert fall[k] == pytest.approx((1.0400041682 + 0.00499859e-3) / 0.3639605794736842, abs=1e-7)
    assert fall[k] == pytest.approx(2.8575, abs=1e-3)
    assert rise[k] == pytest.approx(2.9576, abs=1e-3)


def test_psrr_known_answer():
    freq, db = pd.psrr_db({"ac_freq": [1e3, 1e5], "ref_share": [0.1, 0.01]})
    assert db == pytest.approx([20.0, 40.0])
    assert pd.at_frequency([1e3, 1e5], [20.0, 40.0], 1e4) == pytest.approx(30.0)
    with pytest.raises(pd.DataError):
        pd.at_frequency([1e3, 1e5], [20.0, 40.0], 1e6)
    model = pd.read_model(MODEL)
    assert pd.at_frequency(*pd.psrr_db(model), 1e5) == pytest.approx(33.94, abs=0.01)


@pytest.mark.parametrize("edit", [lambda m: m.pop("k_r"), lambda m: m["ref_share"].pop(),
                                  lambda m: m.update(vos_fall_mv="x"), lambda m: m["ref_share"].__setitem__(3, 0.0)])
def test_bad_model_fails(tmp_path, edit):
    import json
    model = json.load(open(MODEL))
    edit(model)
    path = tmp_path / "model-typical.json"
    path.write_text(json.dumps(model))
    with pytest.raises(pd.DataError, match="model-typical.json"):
        pd.read_model(str(path))


def test_missing_or_garbled_model_fails(tmp_path):
    with pytest.raises(pd.DataError, match="model-fast_hot.json"):
        pd.read_model(str(tmp_path / "model-fast_hot.json"))
    (tmp_path / "m.json").write_text("{\"temp_c\": [1, 2,")
    with pytest.raises(pd.DataError, match="not JSON"):
        pd.read_model(str(tmp_path / "m.json"))


def test_read_table(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("corner,temp_c,release_us\ntypical,27,95.5\n")
    assert pd.read_table(str(path), ("corner", "temp_c", "release_us")) == \
        [{"corner": "typical", "temp_c": 27.0, "release_us": 95.5}]
    for text in ("corner,temp,release_us\ntypical,27,95.5\n", "corner,temp_c,release_us\ntypical,27,9x\n",
                 "corner,temp_c,release_us\ntypical,27\n", "corner,temp_c,release_us\nnokit,27,95\n",
                 "corner,temp_c,release_us\n"):
        path.write_text(text)
        with pytest.raises(pd.DataError):
            pd.read_table(str(path), ("corner", "temp_c", "release_us"))


def test_ramp_sweep_log_known_answer():
    points = pd.read_ramp_sweep(RAMP_SWEEP)
    assert points["typical"][0] == (pytest.approx(1e-6), pytest.approx(123.96))
    assert points["slow_cold"][-1] == (pytest.approx(0.1), pytest.approx(117.79))
    assert [t for t, _ in points["fast_hot"]] == pytest.approx([1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 0.1])


def ramp_line(corner, tramp, figures):
    return f"ramp {corner} tramp={tramp} vdd=3.3: {figures}\n"


def test_ramp_sweep_release_from_the_crossings(tmp_path):
    path = tmp_path / "ramp-sweep.log"
    path.write_text(ramp_line("typical", "10u", "t_trip=1e-05, t_rel=0.00013..0.00013, n_release=1, "
                                                "rst_after_min_v=3.29")
                    + ramp_line("slow_cold", "1m", "release_us=114.47")
                    + ramp_line("fast_hot", "100m", "t_trip=0.089144, t_rel=0.089231, n_release=1, "
                                                    "rst_after_min_v=2.93"))
    points = pd.read_ramp_sweep(str(path))
    assert points["typical"] == [(pytest.approx(1e-5), pytest.approx(120.0))]
    assert points["fast_hot"][0][1] == pytest.approx(87.0)


@pytest.mark.parametrize("line", ["release_us=9..10", "release_us=abc", "n_release=1", "release_us",
                                  "t_trip=1e-05, t_rel=0.00013, n_release=2, rst_after_min_v=3.29",
                                  "t_trip=1e-05, t_rel=0.00013, n_release=1, rst_after_min_v=0.02",
                                  "t_trip=1e-05, t_rel=0.00013"])
def test_ramp_sweep_garbled_fails(tmp_path, line):
    path = tmp_path / "ramp-sweep.log"
    path.write_text(ramp_line("typical", "10u", line) + ramp_line("slow_cold", "1m", "release_us=114")
                    + ramp_line("fast_hot", "1m", "release_us=44"))
    with pytest.raises(pd.DataError):
        pd.read_ramp_sweep(str(path))


def test_spice_time():
    assert pd.spice_time("500u", "x") == pytest.approx(5e-4)
    assert pd.spice_time("100m", "x") == pytest.approx(0.1)
    with pytest.raises(pd.DataError):
        pd.spice_time("fast", "x")


def test_worst_picks_in_both_orders():
    assert pd.lowest([("a", 45.5), ("b", 44.0)]) == ("b", 44.0)
    assert pd.lowest([("b", 44.0), ("a", 45.5)]) == ("b", 44.0)
    assert pd.highest([("a", 16.5), ("b", 17.2)]) == ("b", 17.2)
    assert pd.highest([("b", 17.2), ("a", 16.5)]) == ("b", 17.2)


# ---- the curves, end to end ------------------------------------------------------

def write_csv(path, header, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        w.writerows(rows)


def make_runs(runs):
    for c in pd.CORNERS:
        shutil.copy(MODEL, runs / f"model-{c}.json")
    shutil.copy(os.path.join(CASES, "trip-samples.csv"), runs / "trip-samples.csv")
    shutil.copy(RAMP_SWEEP, runs / "ramp-sweep.log")
    temps = (-40, 0, 27, 85, 125)
    write_csv(runs / "trip-temp.csv", ("corner", "temp_c", "fall_v", "rise_v"),
              [(c, t, 2.85 + t * 1e-5, 2.955) for c in pd.CORNERS for t in temps])
    write_csv(runs / "release-temp.csv", ("corner", "temp_c", "release_us"),
              [(c, t, 100 - t * 0.3) for c in pd.CORNERS for t in temps])
    write_csv(runs / "iq-rail.csv", ("corner", "vdd_v", "iq_ua"),
              [(c, 3.6 * k / 48, 5.0 * k / 48 * (1 + n)) for n, c in enumerate(pd.CORNERS) for k in range(49)])
    write_csv(runs / "glitch.csv", ("corner", "depth_mv", "longest_us", "first_us"),
              [(c, d, 3 if d == 50 else 0.6, "none" if d == 50 else 0.7) for c in pd.CORNERS
               for d in (50, 100, 200, 500, 1000)])
    for name in ("trip-temp", "release-temp", "iq-rail", "glitch"):
        (runs / f"{name}.log").write_text(LOG_HEAD)


def test_every_curve_drawn(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "plots"
    runs.mkdir()
    out.mkdir()
    make_runs(runs)
    pd.main(str(runs), str(out))
    for name, _ in pd.CURVES:
        picture = image.imread(str(out / name))
        assert picture.shape[:2] == (420, 640), name


def test_iq_at_3v3_known_answer(tmp_path, capsys):
    runs = tmp_path
    make_runs(runs)
    table = pd.read_table(str(runs / "iq-rail.csv"), ("corner", "vdd_v", "iq_ua"))
    rows = [r for r in table if r["corner"] == "slow_cold"]
    current = pd.interpolate([r["vdd_v"] for r in rows], [r["iq_ua"] for r in rows], 3.3, "x")
    assert current == pytest.approx(10.0 * 3.3 / 3.6)


@pytest.mark.parametrize("missing", ["model-slow_cold.json", "trip-samples.csv", "glitch.log", "iq-rail.csv"])
def test_missing_file_fails_and_is_named(tmp_path, capsys, missing):
    runs, out = tmp_path / "runs", tmp_path / "plots"
    runs.mkdir()
    out.mkdir()
    make_runs(runs)
    os.remove(runs / missing)
    with pytest.raises(SystemExit) as stop:
        pd.main(str(runs), str(out))
    assert "not drawn" in str(stop.value)
    assert missing in capsys.readouterr().err


def test_every_missing_input_is_named(tmp_path, capsys):
    runs, out = tmp_path / "runs", tmp_path / "plots"
    runs.mkdir()
    out.mkdir()
    make_runs(runs)
    for name in ("model-typical.json", "model-fast_hot.json", "trip-temp.log"):
        os.remove(runs / name)
    with pytest.raises(SystemExit):
        pd.main(str(runs), str(out))
    err = capsys.readouterr().err
    line = [x for x in err.split("\n") if "trip-temp.png" in x][0]
    assert all(n in line for n in ("model-typical.json", "model-fast_hot.json", "trip-temp.log"))
    assert "model-slow_cold.json" not in line
    assert os.path.exists(out / "glitch.png") and not os.path.exists(out / "psrr.png")


def test_too_few_samples_fail(tmp_path):
    (tmp_path / "trip-samples.csv").write_text("corner,sample,fall_v\ntypical,1,2.85\ntypical,2,2.86\n")
    shutil.copy(MODEL, tmp_path / "model-typical.json")
    with pytest.raises(pd.DataError, match="2 samples"):
        pd.plot_trip_histogram(str(tmp_path), str(tmp_path / "h.png"))
