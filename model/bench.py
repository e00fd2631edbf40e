"""The model bench: block simulations at one corner, the model, and the
transistors' falling trip to hold it against.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and the corner's SIGNOFF_* values); prints 'name = value' figures and writes
model.json in SIGNOFF_DIR for the long sweeps and the datasheet's curves.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import noise, ripple, spice, trip

BANDGAP_SAMPLES = 16
COMPARATOR_SAMPLES = 30
MODEL_SAMPLES = 1000
MODEL_SEED = 1
TRIP_NOMINAL = 2.85
RISE_NOMINAL = 2.96
RIPPLE_VPP = 0.3
T_OBSERVE = 1.0


def deck(name):
    return spice.ROOT / "benches" / f"{name}.sp"


def sample_counts():
    """Block samples for the sigmas: the defaults in CI, more in the long sweep."""
    counts = []
    for name, default in (("MODEL_BANDGAP_SAMPLES", BANDGAP_SAMPLES),
                          ("MODEL_COMPARATOR_SAMPLES", COMPARATOR_SAMPLES)):
        text = os.environ.get(name, str(default))
        if not text.isdigit() or int(text) < 3:
            raise spice.SimulationError(f"{name} must be a whole number of 3 or more, not {text!r}")
        counts.append(int(text))
    return counts


def trip_rate():
    """The trip bench's sweep rate near the trips (V/s), from its own deck."""
    match = re.search(r"^\.param\s+rate\s*=\s*(\S+)", deck("trip").read_text(), re.M)
    if not match:
        raise spice.SimulationError("benches/trip.sp has no .param rate")
    return float(match.group(1))


def corner():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise spice.SimulationError(f"not set: {', '.join(missing)}")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
    }


def simulate(name, header, netlist, directory, params, wanted):
    text = spice.assemble(deck(name), header, netlist, params)
    return spice.figures(spice.run(text, directory, name), wanted)


def tap_tau(freq, tap):
    """Time constant of VTAP's filter from the rail-to-VTAP transfer."""
    level = np.abs(tap) / np.abs(tap[0])
    below = np.flatnonzero(level < 1 / np.sqrt(2))
    if below.size == 0:
        raise spice.SimulationError("VTAP's transfer does not fall 3 dB in the band")
    i = below[0]
    f3 = np.exp(np.interp(1 / np.sqrt(2), [level[i], level[i - 1]],
                          [np.log(freq[i]), np.log(freq[i - 1])]))
    return 1 / (2 * np.pi * f3)


def blocks(c, rate):
    """Nominal block figures at the corner."""
    d = c["dir"]
    found = simulate("model_blocks", c["header"], c["netlist"], d,
                     {"vrail": TRIP_NOMINAL, "vrise": RISE_NOMINAL},
                     ["vref_v", "vreg_v", "ib_comp_ua", "ib_dly_ua", "k_f", "k_r"])
    ac = spice.table(d / "model_ac.data", 6)
    freq = ac[:, 0]
    ref = np.hypot(ac[:, 1], ac[:, 2])
    tap = ac[:, 4] + 1j * ac[:, 5]
    found["tau_tap_s"] = tap_tau(freq, tap)
    found["ac_freq"] = freq.tolist()
    found["ref_share"] = ref.tolist()
    temp = spice.table(d / "model_temp.data", 4)
    found["temp_c"] = temp[:, 0].tolist()
    found["vref_temp_v"] = temp[:, 1].tolist()
    found["k_f_temp"] = (temp[:, 3] / TRIP_NOMINAL).tolist()
    vref_noise = spice.table(d / "model_noise_vref.data", 2)
    tap_noise = spice.table(d / "model_noise_tap.data", 2)
    if vref_noise.shape != tap_noise.shape or not np.allclose(vref_noise[:, 0], tap_noise[:, 0], rtol=1e-6):
        raise spice.SimulationError("VREF's and VTAP's noise are on other frequencies")
    found["noise_freq"] = vref_noise[:, 0].tolist()
    found["noise_vref"] = vref_noise[:, 1].tolist()
    found["noise_tap"] = tap_noise[:, 1].tolist()

    comp = simulate("model_comp", c["header"], c["netlist"], d,
                    {"vrail": TRIP_NOMINAL, "vref": found["vref_v"],
                     "ibias": found["ib_comp_ua"] * 1e-6, "slope": rate * found["k_f"]},
                    ["vos_fall_mv", "vos_rise_mv", "vos_ramp_mv"])
    found.update(comp)
    spectrum = spice.table(d / "model_noise_comp.data", 2)
    if spectrum.shape != vref_noise.shape or not np.allclose(spectrum[:, 0], found["noise_freq"], rtol=1e-6):
        raise spice.SimulationError("the comparator's noise is on other frequencies")
    found["noise_comp"] = spectrum[:, 1].tolist()

    found.update(simulate("model_delay", c["header"], c["netlist"], d,
                          {"vrail": TRIP_NOMINAL, "ibias": found["ib_dly_ua"] * 1e-6},
                          ["t_dg_us"]))
    return found


def mismatch(c, nominal, bandgaps, comparators):
    """Block samples with the kit's mismatch: the bandgap and divider once per
    seed (1 to bandgaps), the comparators as copies in one deck."""
    path = c["dir"] / "mismatch_header.spice"
    header = c["header"].read_text()
    rows = []
    for seed in range(1, bandgaps + 1):
        path.write_text(spice.mismatch_header(header, seed))
        rows.append(simulate("model_mismatch_bg", path, c["netlist"], c["dir"],
                             {"vrail": TRIP_NOMINAL}, ["vref_v", "k_f"]))
    path.write_text(spice.mismatch_header(header, 1))
    text = spice.assemble(deck("model_mismatch_comp"), path, c["netlist"],
                          {"vrail": TRIP_NOMINAL, "vref": nominal["vref_v"],
                           "ibias": nominal["ib_comp_ua"] * 1e-6}, samples=comparators)
    log = spice.run(text, c["dir"], "model_mismatch_comp")
    found = spice.figures(log, [f"vos_fall_mv_{k}" for k in range(1, comparators + 1)])
    return {"vref_v": [r["vref_v"] for r in rows], "k_f": [r["k_f"] for r in rows],
            "vos_fall_mv": [found[f"vos_fall_mv_{k}"] for k in range(1, comparators + 1)]}


def transistor_trip(c):
    text = spice.assemble(deck("trip"), c["header"], c["netlist"], {"rise": 0})
    return spice.figures(spice.run(text, c["dir"], "trip"), ["fall_v"])["fall_v"]


def evaluate(p, vdd):
    """The model's figures from its parameters (a dict as model.json holds)."""
    vos_fall = p["vos_fall_mv"] * 1e-3
    vos_rise = p["vos_rise_mv"] * 1e-3
    out = {
        "trip_static_v": float(trip.falling_trip(p["vref_v"], vos_fall, p["k_f"])),
        "trip_rise_v": float(trip.rising_trip(p["vref_v"], vos_rise, p["k_r"])),
        "trip_model_v": float(trip.sweep_trip(p["vref_v"], p["vos_ramp_mv"] * 1e-3, p["k_f"],
                                              p["rate"], p["t_dg_us"] * 1e-6)),
    }
    out["hyst_mv"] = (out["trip_rise_v"] - out["trip_static_v"]) * 1000
    out["trip_err_mv"] = abs(out["trip_model_v"] - p["trip_tran_v"]) * 1000

    spread = trip.Spread(p["sigma_vref_v"], p["sigma_vos_v"], p["sigma_k_f_rel"])
    out["trip_sigma_mv"] = spread.trip_sigma(p["vref_v"], vos_fall, p["k_f"]) * 1000
    trips = trip.draw(p["vref_v"], vos_fall, p["k_f"], spread, MODEL_SAMPLES, MODEL_SEED)
    out["trip_3sigma_pct"] = trip.three_sigma_pct(trips)
    out["trip_lo3s_v"], out["trip_hi3s_v"] = trip.window_3sigma(trips)

    freq = np.array(p["noise_freq"])
    band = noise.deglitch_band(p["t_dg_us"] * 1e-6)
    parts = {k: noise.rms(freq, np.array(p[f"noise_{k}"]), 1 / T_OBSERVE, band)
             for k in ("comp", "vref", "tap")}
    for k, v in parts.items():
        out[f"noise_{k}_uv"] = v * 1e6
    out["noise_uv"] = noise.total(*parts.values()) * 1e6

    sigma_rail = out["noise_uv"] * 1e-6 / p["k_f"]
    for freq_ripple, label in ((1e5, "100k"), (1e6, "1meg")):
        share = float(np.interp(np.log(freq_ripple), np.log(p["ac_freq"]), p["ref_share"]))
        out[f"false_trip_{label}"] = ripple.chance(
            trips, vdd, RIPPLE_VPP, freq_ripple, p["tau_tap_s"], p["t_dg_us"] * 1e-6,
            sigma_rail, share / p["k_f"], T_OBSERVE)
    return out


PRINTED = ["trip_err_mv", "trip_model_v", "trip_tran_v", "trip_static_v", "trip_rise_v",
           "hyst_mv", "trip_sigma_mv", "trip_3sigma_pct", "trip_lo3s_v", "trip_hi3s_v",
           "vref_v", "k_f", "k_r", "vos_fall_mv", "vos_ramp_mv", "t_dg_us", "tau_tap_us",
           "sigma_vref_mv", "sigma_vos_mv", "sigma_k_f_ppm", "noise_uv", "noise_comp_uv",
           "noise_vref_uv", "noise_tap_uv", "false_trip_100k", "false_trip_1meg"]


def main():
    c = corner()
    spice.spiceinit(c["dir"])
    rate = trip_rate()
    p = blocks(c, rate)
    p.update(corner=c["name"], vdd=c["vdd"], temp=c["temp"], rate=rate)

    samples = mismatch(c, p, *sample_counts())
    p["mismatch"] = samples
    p["sigma_vref_v"] = trip.sigma(samples["vref_v"])
    p["sigma_vos_v"] = trip.sigma(samples["vos_fall_mv"]) * 1e-3
    p["sigma_k_f_rel"] = trip.sigma(samples["k_f"]) / p["k_f"]

    p["trip_tran_v"] = transistor_trip(c)
    out = evaluate(p, c["vdd"])
    p["figures"] = out
    p["generated_by"] = "model/bench.py at the corner; make model-sweep keeps it as runs/model-CORNER.json"
    (c["dir"] / "model.json").write_text(json.dumps(p, indent=1))

    shown = dict(out, trip_tran_v=p["trip_tran_v"], vref_v=p["vref_v"], k_f=p["k_f"],
                 k_r=p["k_r"], vos_fall_mv=p["vos_fall_mv"], vos_ramp_mv=p["vos_ramp_mv"],
                 t_dg_us=p["t_dg_us"], tau_tap_us=p["tau_tap_s"] * 1e6,
                 sigma_vref_mv=p["sigma_vref_v"] * 1e3, sigma_vos_mv=p["sigma_vos_v"] * 1e3,
                 sigma_k_f_ppm=p["sigma_k_f_rel"] * 1e6)
    for name in PRINTED:
        print(f"{name} = {shown[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
