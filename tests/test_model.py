import math
import shutil

import numpy as np
import pytest

from model import bench, noise, ripple, spice, sweep, trip


# trip equations

def test_falling_trip_known_answer():
    assert trip.falling_trip(1.040, 0.001, 0.364) == pytest.approx(2.85989, abs=1e-5)


def test_falling_trip_sign_of_offset():
    high = trip.falling_trip(1.040, 0.002, 0.364)
    low = trip.falling_trip(1.040, -0.002, 0.364)
    assert high - low == pytest.approx(0.004 / 0.364, rel=1e-9)


def test_rising_trip_uses_its_own_ratio():
    assert trip.rising_trip(1.040, 0.0, 0.3516) == pytest.approx(2.95791, abs=1e-5)
    assert trip.rising_trip(1.040, 0.0, 0.3516) > trip.falling_trip(1.040, 0.0, 0.364)


def test_sweep_trip_is_below_the_static_trip_by_rate_times_deglitch():
    static = trip.falling_trip(1.040, -0.001, 0.364)
    swept = trip.sweep_trip(1.040, -0.001, 0.364, 500.0, 0.4e-6)
    assert static - swept == pytest.approx(0.2e-3, rel=1e-9)


def test_trip_sigma_adds_terms_in_power():
    spread = trip.Spread(vref_v=0.003, vos_v=0.004, k_f_rel=0.0)
    assert spread.trip_sigma(1.040, 0.0, 0.364) == pytest.approx(0.005 / 0.364, rel=1e-9)
    ratio_only = trip.Spread(0.0, 0.0, 0.001)
    assert ratio_only.trip_sigma(1.040, 0.0, 0.364) == pytest.approx(1.040 / 0.364 * 0.001, rel=1e-9)


def test_draw_and_three_sigma_known_answer():
    spread = trip.Spread(vref_v=0.004, vos_v=0.0, k_f_rel=0.0)
    trips = trip.draw(1.040, 0.0, 0.364, spread, 20000, 7)
    expected = 300 * (0.004 / 0.364) / (1.040 / 0.364)
    assert trip.three_sigma_pct(trips) == pytest.approx(expected, rel=0.03)
    low, high = trip.window_3sigma(trips)
    assert low < np.mean(trips) < high
    assert high - low == pytest.approx(6 * 0.004 / 0.364, rel=0.03)


def test_draw_is_repeatable_with_its_seed():
    spread = trip.Spread(0.004, 0.002, 2e-4)
    first = trip.draw(1.04, 0.0, 0.364, spread, 100, 3)
    assert np.array_equal(first, trip.draw(1.04, 0.0, 0.364, spread, 100, 3))
    assert not np.array_equal(first, trip.draw(1.04, 0.0, 0.364, spread, 100, 4))


def test_sigma_needs_three_finite_values():
    with pytest.raises(ValueError):
        trip.sigma([1.0, 2.0])
    with pytest.raises(ValueError):
        trip.sigma([1.0, float("nan"), 2.0])
    assert trip.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)


# noise

def test_white_noise_rms():
    freq = np.geomspace(1, 1e7, 71)
    density = np.full_like(freq, 1e-6)
    assert noise.rms(freq, density, 1, 1e6) == pytest.approx(1e-6 * math.sqrt(1e6 - 1), rel=1e-3)


def test_flicker_noise_rms():
    freq = np.geomspace(1, 1e7, 71)
    density = np.sqrt(1e-10 / freq)
    assert noise.rms(freq, density, 10, 1e5) == pytest.approx(math.sqrt(1e-10 * math.log(1e4)), rel=1e-3)


def test_noise_band_and_input_checks():
    freq = np.geomspace(1, 1e6, 61)
    density = np.full_like(freq, 1e-6)
    with pytest.raises(ValueError):
        noise.rms(freq, density, 1, 1e7)
    with pytest.raises(ValueError):
        noise.rms(freq, -density, 1, 1e5)
    with pytest.raises(ValueError):
        noise.rms(freq[::-1], density, 1, 1e5)
    with pytest.raises(ValueError):
        noise.rms(freq, density[:-1], 1, 1e5)


def test_deglitch_band_and_total():
    assert noise.deglitch_band(0.4e-6) == pytest.approx(1.25e6)
    with pytest.raises(ValueError):
        noise.deglitch_band(0.0)
    assert noise.total(3e-6, 4e-6) == pytest.approx(5e-6)


# ripple

def test_filtered_square_levels():
    time, level = ripple.filtered_square(3.3, 0.3, 1e4, 0.2e-6)
    assert level.min() == pytest.approx(3.15, abs=1e-6)
    assert level.max() == pytest.approx(3.45, abs=1e-6)
    time, level = ripple.filtered_square(3.3, 0.3, 1e7, 0.2e-6)
    assert level.max() - level.min() == pytest.approx(0.3 * math.tanh(1e-7 / 0.8e-6), rel=1e-3)
    assert time[0] == 0 and level[0] > level[len(level) // 4]


def test_chance_counts_parts_whose_trip_is_above_the_low_level():
    args = (3.135, 0.5, 1e4, 0.2e-6, 0.4e-6, 0.0, 0.0)
    assert ripple.chance([2.90, 2.80], *args) == pytest.approx(0.5)
    assert ripple.chance([2.80, 2.90], *args) == pytest.approx(0.5)
    assert ripple.chance([2.80, 2.85], *args) == 0.0


def test_short_low_half_does_not_trip():
    # a 10 MHz square: 50 ns low halves against a 0.4 us deglitch
    assert ripple.chance([2.90], 3.135, 0.5, 1e7, 0.2e-6, 0.4e-6, 0.0, 0.0) == 0.0


def test_threshold_raised_by_reference_ripple():
    # 20 mV margin at the low level; half the ripple on VREF takes it away
    args = (3.3, 0.3, 1e4, 0.2e-6, 0.4e-6, 0.0)
    assert ripple.chance([3.13], *args, 0.0) == 0.0
    assert ripple.chance([3.13], *args, 0.2) == 1.0


def test_noise_chance_grows_as_margin_shrinks():
    args = (3.3, 0.3, 1e5, 0.2e-6, 0.4e-6)
    far = ripple.chance([3.15 - 5e-3], *args, 1e-3, 0.0)
    near = ripple.chance([3.15 - 4e-3], *args, 1e-3, 0.0)
    assert 0 < far < near < 1


def test_noise_chance_known_answer():
    # 1 kHz: about 1250 windows of 0.4 us a period sit at the low level, each
    # a try at six sigma, for one second
    q = 0.5 * math.erfc(6 / math.sqrt(2))
    expected = 1 - (1 - q) ** (1250 * 1e3)
    found = ripple.chance([3.15 - 6e-3], 3.3, 0.3, 1e3, 0.2e-6, 0.4e-6, 1e-3, 0.0)
    assert found == pytest.approx(expected, rel=0.01)


# simulation output

def test_figures_reads_names_and_fails_on_missing_or_garbled():
    log = "vref_v = 1.04001\nk_f = 0.363961\nnoise line\n"
    assert spice.figures(log, ["vref_v", "k_f"]) == {"vref_v": 1.04001, "k_f": 0.363961}
    with pytest.raises(spice.SimulationError):
        spice.figures(log, ["vref_v", "k_r"])
    with pytest.raises(spice.SimulationError):
        spice.figures("vref_v = \n", ["vref_v"])
    with pytest.raises(spice.SimulationError):
        spice.figures("vref_v = nan\n", ["vref_v"])


def test_table_checks_file_shape_and_values(tmp_path):
    good = tmp_path / "good.data"
    good.write_text(" 1 2\n 3 4\n")
    assert spice.table(good, 2).shape == (2, 2)
    with pytest.raises(spice.SimulationError):
        spice.table(good, 3)
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "missing.data", 2)
    garbled = tmp_path / "garbled.data"
    garbled.write_text(" 1 2\n 3 x\n")
    with pytest.raises(spice.SimulationError):
        spice.table(garbled, 2)


HEADER = """* typical
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def test_mismatch_header_switches_sections_and_seed():
    text = spice.mismatch_header(HEADER, 17)
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=17 method=gear reltol=1e-4" in text
    assert spice.mismatch_header(text, 17) == text
    with pytest.raises(spice.SimulationError):
        spice.mismatch_header(HEADER.replace(".lib /kit/cornerRES.lib res_typ\n", ""), 1)


def test_params_and_repeat():
    body = ".param vrail = 2.85\nx@ a@ b comp\n* a comment with @\n"
    assert ".param vrail = 2.9\n" in spice.set_params(body, {"vrail": 2.9})
    with pytest.raises(spice.SimulationError):
        spice.set_params(body, {"vref": 1.0})
    assert spice.repeat(body, 2) == ".param vrail = 2.85\nx1 a1 b comp\nx2 a2 b comp\n* a comment with @\n"


def test_assemble_makes_project_includes_absolute(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/estrix.spice\n.include benches/released.inc\n"
                    ".include other/x.lib\n.param rise = 1\n")
    text = spice.assemble(deck, "/h.spice", "/n.spice", {"rise": 0})
    assert text.startswith("title\n.include /h.spice\n.include /n.spice\n")
    assert f".include {spice.ROOT / 'ip/estrix.spice'}\n" in text
    assert f".include {spice.ROOT / 'benches/released.inc'}\n" in text
    assert ".include other/x.lib\n" in text
    assert ".param rise = 0\n" in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_run_raises_on_a_failed_simulation(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("bad deck\nx1 a b nosuch\n.op\n.end\n", tmp_path, "bad")
    log = spice.run("good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n",
                    tmp_path, "good")
    assert spice.figures(log, ["va"]) == {"va": 1.0}


# the bench's own arithmetic

def test_tap_tau_of_a_first_order_transfer():
    freq = np.geomspace(1e3, 1e8, 51)
    tau = 0.2e-6
    transfer = 0.364 / (1 + 2j * np.pi * freq * tau)
    assert bench.tap_tau(freq, transfer) == pytest.approx(tau, rel=0.01)
    with pytest.raises(spice.SimulationError):
        bench.tap_tau(freq[:10], transfer[:10])


def params(trip_tran_v):
    freq = np.geomspace(1, 1e8, 81).tolist()
    return {
        "vref_v": 1.040, "k_f": 0.364, "k_r": 0.3516, "vos_fall_mv": 0.0, "vos_rise_mv": 0.0,
        "vos_ramp_mv": -1.0, "rate": 500.0, "t_dg_us": 0.4, "trip_tran_v": trip_tran_v,
        "sigma_vref_v": 0.004, "sigma_vos_v": 0.002, "sigma_k_f_rel": 2.6e-4,
        "noise_freq": freq, "noise_comp": [1e-7] * 81, "noise_vref": [1e-7] * 81,
        "noise_tap": [0.0] * 81, "ac_freq": freq, "ref_share": [1e-3] * 81, "tau_tap_s": 0.2e-6,
    }


def test_evaluate_known_trip_and_error_in_both_directions():
    model = (1.040 - 1e-3) / 0.364 - 500 * 0.4e-6
    above = bench.evaluate(params(model + 0.003), 3.3)
    below = bench.evaluate(params(model - 0.003), 3.3)
    assert above["trip_model_v"] == pytest.approx(model, abs=1e-9)
    assert above["trip_err_mv"] == pytest.approx(3.0, abs=1e-6)
    assert below["trip_err_mv"] == pytest.approx(3.0, abs=1e-6)
    assert above["hyst_mv"] == pytest.approx((1.040 / 0.3516 - 1.040 / 0.364) * 1000, abs=1e-6)
    assert above["noise_uv"] == pytest.approx(math.sqrt(2) * 1e-7 * math.sqrt(1.25e6 - 1) * 1e6, rel=2e-3)
    assert above["false_trip_100k"] == 0.0


# long sweeps

def write_run(root, name, text):
    folder = root / "spec" / "trip" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_collect_reads_each_sample_once(tmp_path):
    write_run(tmp_path, "slow_cold_rise_0.0_sample_2", "fall_v              =  2.8700e+00\nfall_v = 2.87\n")
    write_run(tmp_path, "typical_sample_1", "fall_v = 2.85\n")
    write_run(tmp_path, "typical_temp_27", "fall_v = 2.80\n")
    assert sweep.collect([tmp_path]) == [("slow_cold", 2, 2.87), ("typical", 1, 2.85)]


def test_collect_fails_on_missing_or_garbled_figure(tmp_path):
    write_run(tmp_path, "typical_sample_1", "fall_v = \n")
    with pytest.raises(ValueError):
        sweep.collect([tmp_path])
    with pytest.raises(ValueError):
        sweep.collect([tmp_path / "nothing"])


def test_read_samples_checks_columns(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("corner,sample,fall_v\ntypical,1,2.85\ntypical,2,2.86\nfast_hot,1,2.84\n")
    found = sweep.read_samples(good)
    assert list(found["typical"]) == [2.85, 2.86] and list(found["fast_hot"]) == [2.84]
    bad = tmp_path / "bad.csv"
    bad.write_text("corner,fall_v\ntypical,2.85\n")
    with pytest.raises(ValueError):
        sweep.read_samples(bad)


def test_sample_counts_from_the_environment(monkeypatch):
    monkeypatch.delenv("MODEL_BANDGAP_SAMPLES", raising=False)
    monkeypatch.delenv("MODEL_COMPARATOR_SAMPLES", raising=False)
    assert bench.sample_counts() == [bench.BANDGAP_SAMPLES, bench.COMPARATOR_SAMPLES]
    monkeypatch.setenv("MODEL_BANDGAP_SAMPLES", "64")
    assert bench.sample_counts()[0] == 64
    for bad in ("2", "ten", "-5", ""):
        monkeypatch.setenv("MODEL_COMPARATOR_SAMPLES", bad)
        with pytest.raises(spice.SimulationError):
            bench.sample_counts()


def test_check_complete_names_missing_samples():
    rows = [("typical", 1, 2.85), ("typical", 2, 2.86), ("fast_hot", 1, 2.84)]
    sweep.check_complete(rows, {"typical": 2, "fast_hot": 1})
    with pytest.raises(ValueError, match="missing \\[2\\]"):
        sweep.check_complete(rows, {"fast_hot": 2})
    with pytest.raises(ValueError):
        sweep.check_complete(rows, {"slow_cold": 1})
