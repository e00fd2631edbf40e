"""Long sweeps of the model, and the collection of transistor mismatch trips.

  python3 -m model.sweep report [T.csv] M.json...    trip spread over 10,000
                                                     samples and false-trip
                                                     chance over ripple, beside
                                                     the transistor samples
  python3 -m model.sweep samples OUT.csv DIR... [CORNER:N...]
                                                     per-sample falling trips of
                                                     trip-bench runs; with
                                                     CORNER:N, samples 1 to N of
                                                     each corner must be there
"""

import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import noise, ripple, trip

SAMPLES = 10000
SEED = 1
AMPLITUDES = [0.1, 0.2, 0.3, 0.4, 0.5]
FREQUENCIES = [1e4, 1e5, 1e6, 1e7]
WINDOW = (2.765, 2.935)
LOWEST_SUPPLY = 3.135
RUN = re.compile(r"^(?P<corner>[a-z_]+?)(?:_rise_[0-9.]+)?_sample_(?P<sample>\d+)$")
FALL = re.compile(r"^fall_v = (\S+)\s*$", re.M)


def load(path):
    data = json.loads(Path(path).read_text())
    needed = ["corner", "vdd", "vref_v", "k_f", "vos_fall_mv", "sigma_vref_v", "sigma_vos_v",
              "sigma_k_f_rel", "t_dg_us", "tau_tap_s", "noise_freq", "noise_comp",
              "noise_vref", "noise_tap", "ac_freq", "ref_share", "mismatch", "trip_tran_v"]
    missing = [k for k in needed if k not in data]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return data


def trips(p, count=SAMPLES, seed=SEED):
    spread = trip.Spread(p["sigma_vref_v"], p["sigma_vos_v"], p["sigma_k_f_rel"])
    return trip.draw(p["vref_v"], p["vos_fall_mv"] * 1e-3, p["k_f"], spread, count, seed)


def noise_rail(p):
    band = noise.deglitch_band(p["t_dg_us"] * 1e-6)
    freq = np.array(p["noise_freq"])
    parts = [noise.rms(freq, np.array(p[k]), 1.0, band) for k in ("noise_comp", "noise_vref", "noise_tap")]
    return noise.total(*parts) / p["k_f"]


def false_trip_table(p, samples, vmean):
    sigma = noise_rail(p)
    table = {}
    for vpp in AMPLITUDES:
        for freq in FREQUENCIES:
            share = float(np.interp(np.log(freq), np.log(p["ac_freq"]), p["ref_share"]))
            table[(vpp, freq)] = ripple.chance(samples, vmean, vpp, freq, p["tau_tap_s"],
                                               p["t_dg_us"] * 1e-6, sigma, share / p["k_f"])
    return table


def read_samples(path):
    """corner -> transistor falling trips, from a CSV that `samples` wrote."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["corner", "sample", "fall_v"]:
            raise ValueError(f"{path}: columns {reader.fieldnames}")
        for row in reader:
            found.setdefault(row["corner"], []).append(float(row["fall_v"]))
    return {k: np.array(v) for k, v in found.items()}


def report(paths, measured=None):
    measured = measured or {}
    lines = []
    for path in paths:
        p = load(path)
        samples = trips(p)
        low, high = trip.window_3sigma(samples)
        outside = np.mean((samples < WINDOW[0]) | (samples > WINDOW[1]))
        mm = p["mismatch"]
        lines += [
            f"== {p['corner']} ({p['vdd']} V, {p['temp']:g} C), parameters from {path}",
            f"block samples: {len(mm['vref_v'])} bandgap and divider, {len(mm['vos_fall_mv'])} comparators",
            f"  sigma VREF {p['sigma_vref_v'] * 1e3:.3f} mV, comparator offset {p['sigma_vos_v'] * 1e3:.3f} mV, "
            f"k_f {p['sigma_k_f_rel'] * 1e6:.0f} ppm",
            f"falling trip over {SAMPLES} model samples (seed {SEED}): mean {np.mean(samples):.5f} V, "
            f"sigma {trip.sigma(samples) * 1e3:.2f} mV, 3 sigma {trip.three_sigma_pct(samples):.3f} %",
            f"  min {samples.min():.5f} V, max {samples.max():.5f} V, mean -3 sigma {low:.5f} V, "
            f"mean +3 sigma {high:.5f} V, outside {WINDOW[0]}-{WINDOW[1]} V: {outside:.2e}",
            f"  transistors at the same corner, nominal: {p['trip_tran_v']:.5f} V",
        ]
        if p["corner"] in measured:
            values = measured[p["corner"]]
            lines.append(f"  transistors, {values.size} mismatch samples: mean {np.mean(values):.5f} V, "
                         f"sigma {trip.sigma(values) * 1e3:.2f} mV, min {values.min():.5f} V, max {values.max():.5f} V")
        for vmean in sorted({p["vdd"], LOWEST_SUPPLY}, reverse=True):
            lines += [
                f"false-trip chance within 1 s of square ripple on {vmean} V, share of parts "
                f"(noise {noise_rail(p) * 1e6:.0f} uV rms at the rail, deglitch {p['t_dg_us']:.3f} us):",
                "  Vpp \\ f   " + "".join(f"{f:>10.0e}" for f in FREQUENCIES),
            ]
            table = false_trip_table(p, samples, vmean)
            for vpp in AMPLITUDES:
                lines.append(f"  {vpp * 1000:4.0f} mV   " + "".join(f"{table[(vpp, f)]:>10.2e}" for f in FREQUENCIES))
    return "\n".join(lines) + "\n"


def collect(directories):
    """Per-sample falling trips from trip-bench run folders (CORNER_sample_N/run.log)."""
    rows = []
    for directory in directories:
        for log in sorted(Path(directory).rglob("run.log")):
            match = RUN.match(log.parent.name)
            if not match or log.parent.parent.name != "trip":
                continue
            found = FALL.findall(log.read_text())
            if len(found) != 1:
                raise ValueError(f"{log}: {len(found)} 'fall_v = ' lines")
            value = float(found[0])
            if not np.isfinite(value):
                raise ValueError(f"{log}: fall_v is not finite")
            rows.append((match["corner"], int(match["sample"]), value))
    if not rows:
        raise ValueError("no mismatch runs of the trip bench found")
    return sorted(rows)


def check_complete(rows, expected):
    """Every corner named holds exactly samples 1 to N."""
    for corner, count in expected.items():
        found = sorted(sample for name, sample, _ in rows if name == corner)
        if found != list(range(1, count + 1)):
            missing = sorted(set(range(1, count + 1)) - set(found))
            raise ValueError(f"{corner}: {len(found)} samples, missing {missing or 'none'}, "
                             f"expected 1 to {count}")


def main(argv):
    if len(argv) >= 2 and argv[0] == "report":
        tables = [a for a in argv[1:] if a.endswith(".csv")]
        measured = read_samples(tables[0]) if tables else None
        sys.stdout.write(report([a for a in argv[1:] if not a.endswith(".csv")], measured))
    elif len(argv) >= 3 and argv[0] == "samples":
        expected = dict(a.split(":") for a in argv[2:] if ":" in a)
        rows = collect([a for a in argv[2:] if ":" not in a])
        check_complete(rows, {k: int(v) for k, v in expected.items()})
        with open(argv[1], "w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["corner", "sample", "fall_v"])
            writer.writerows(rows)
        print(f"{len(rows)} samples written to {argv[1]}")
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, OSError) as err:
        print(f"model sweep failed: {err}", file=sys.stderr)
        sys.exit(1)
