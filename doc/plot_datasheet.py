"""Generator of the datasheet's typical curves in doc/plots/ (`make plot-datasheet`), from runs/ only."""
import csv
import json
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
STYLE = {"typical": ("tab:blue", "o"), "slow_cold": ("tab:cyan", "v"), "fast_hot": ("tab:red", "^")}
TRIP_WINDOW = (2.765, 2.935)
RELEASE_WINDOW = (30.0, 200.0)
IQ_LIMIT_UA = 30.0
PSRR_LIMIT = (1e5, 45.0)
SIZE = (6.4, 4.2)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
MODEL_KEYS = ("temp_c", "vref_temp_v", "k_f_temp", "k_r", "vos_fall_mv", "vos_rise_mv",
              "ac_freq", "ref_share")


class DataError(Exception):
    pass


# ---- readers ---------------------------------------------------------------

def number(text, where):
    if not re.fullmatch(NUMBER, text.strip()):
        raise DataError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DataError(f"{where}: '{text}' is not finite")
    return value


def read_table(path, columns, text_columns=("corner",)):
    """Rows of a CSV with exactly these columns; every other column numeric."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise DataError(f"{path}: {e.strerror}")
    if not rows or rows[0] != list(columns):
        raise DataError(f"{path}: header is not {','.join(columns)}")
    table = []
    for n, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(columns):
            raise DataError(f"{path}:{n}: {len(row)} fields, expected {len(columns)}")
        entry = {}
        for name, cell in zip(columns, row):
            entry[name] = cell if name in text_columns else number(cell, f"{path}:{n}")
        if "corner" in entry and entry["corner"] not in CORNERS:
            raise DataError(f"{path}:{n}: unknown corner '{entry['corner']}'")
        table.append(entry)
    if not table:
        raise DataError(f"{path}: no rows")
    return table


def by_corner(table, path, need=CORNERS):
    groups = {c: [r for r in table if r["corner"] == c] for c in need}
    for c, rows in groups.items():
        if not rows:
            raise DataError(f"{path}: no rows at {c}")
    return groups


def read_model(path):
    try:
        with open(path) as f:
            model = json.load(f)
    except OSError as e:
        raise DataError(f"{path}: {e.strerror}")
    except ValueError as e:
        raise DataError(f"{path}: not JSON ({e})")
    for key in MODEL_KEYS:
        if key not in model:
            raise DataError(f"{path}: no '{key}'")
    for a, b in (("temp_c", "vref_temp_v"), ("temp_c", "k_f_temp"), ("ac_freq", "ref_share")):
        if not isinstance(model[a], list) or not isinstance(model[b], list) \
                or len(model[a]) != len(model[b]) or len(model[a]) < 2:
            raise DataError(f"{path}: '{a}' and '{b}' are not lists of one length")
    for key in MODEL_KEYS:
        values = model[key] if isinstance(model[key], list) else [model[key]]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise DataError(f"{path}: '{key}' holds a value that is not a finite number")
    if any(s <= 0 for s in model["ref_share"]):
        raise DataError(f"{path}: ref_share is not positive")
    return model


def model_trips(model):
    """Falling and rising trip against temperature: (VREF(T) + Vos) / k."""
    fall = [(v + model["vos_fall_mv"] / 1000) / k
            for v, k in zip(model["vref_temp_v"], model["k_f_temp"])]
    rise = [(v + model["vos_rise_mv"] / 1000) / model["k_r"] for v in model["vref_temp_v"]]
    return model["temp_c"], fall, rise


def psrr_db(model):
    return model["ac_freq"], [-20 * math.log10(s) for s in model["ref_share"]]


def at_frequency(freq, values, f0):
    """Linear in log frequency between the two points around f0."""
    for (fa, va), (fb, vb) in zip(zip(freq, values), zip(freq[1:], values[1:])):
        if fa <= f0 <= fb:
            x = math.log(f0 / fa) / math.log(fb / fa)
            return va + x * (vb - va)
    raise DataError(f"{f0:g} Hz is outside the model's {freq[0]:g}-{freq[-1]:g} Hz")


def spice_time(text, where):
    m = re.fullmatch(r"(\d+\.?\d*)(meg|[fpnumk]?)s?", text.strip().lower())
    if not m:
        raise DataError(f"{where}: '{text}' is not a time")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def log_value(text, where):
    """A figure of signoff's summary line: a number, or 'a..b' when equal."""
    ends = text.split("..")
    if len(ends) > 2:
        raise DataError(f"{where}: '{text}' is not a number")
    values = [number(e, where) for e in ends]
    if len(values) == 2 and abs(values[0] - values[1]) > 1e-6 * max(abs(v) for v in values):
        raise DataError(f"{where}: '{text}' is a range, not one value")
    return values[0]


def read_ramp_sweep(path):
    """Release delay against ramp time from the ramp sweep's log lines
    `ramp CORNER tramp=X vdd=3.3: name=value, ...`: release_us where printed,
    else t_rel - t_trip where the deck's conditions for release_us hold."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise DataError(f"{path}: {e.strerror}")
    points = {c: [] for c in CORNERS}
    for n, line in enumerate(lines, start=1):
        m = re.match(r"ramp (\S+) tramp=(\S+) vdd=3\.3: (.*)$", line)
        if not m:
            continue
        where = f"{path}:{n}"
        corner, tramp, rest = m.groups()
        if corner not in points:
            continue
        figures = {}
        for item in rest.split(", "):
            name, sep, value = item.partition("=")
            if not sep:
                raise DataError(f"{where}: '{item}' is not name=value")
            figures[name.strip()] = value.strip()
        if "release_us" in figures:
            release = log_value(figures["release_us"], where)
        elif all(k in figures for k in ("t_rel", "t_trip", "n_release", "rst_after_min_v")):
            # the deck's own conditions for release_us: one release, never asserted again
            if log_value(figures["n_release"], where) != 1 or log_value(figures["rst_after_min_v"], where) <= 0.3:
                raise DataError(f"{where}: the release is void (n_release or rst_after_min_v)")
            release = (log_value(figures["t_rel"], where) - log_value(figures["t_trip"], where)) * 1e6
        else:
            raise DataError(f"{where}: neither release_us nor t_rel, t_trip, n_release and rst_after_min_v")
        points[corner].append((spice_time(tramp, where), release))
    for c, found in points.items():
        if not found:
            raise DataError(f"{path}: no ramp lines at {c}")
        ramps = [t for t, _ in found]
        if len(set(ramps)) != len(ramps):
            raise DataError(f"{path}: a ramp of {c} is there twice")
        found.sort()
    return points


def read_log_source(path):
    """'run on DATE' and 'sources: commit X' of a sweep's log, for the notes."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise DataError(f"{path}: {e.strerror}")
    date = re.search(r"(?m)^run on (\d{4}-\d\d-\d\d)", text)
    commit = re.search(r"(?m)^sources: commit (\w+)(.*)$", text)
    if not date or not commit:
        raise DataError(f"{path}: no 'run on' or 'sources: commit' line")
    return f"{commit.group(1)}{' with changes' if commit.group(2) else ''}, {date.group(1)}"


def lowest(pairs):
    """(label, value) of the lowest value."""
    return min(pairs, key=lambda p: p[1])


def highest(pairs):
    return max(pairs, key=lambda p: p[1])


# ---- curves ----------------------------------------------------------------

def new_figure():
    plt.rcParams.update({"font.size": 9})
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    return fig, ax


def finish(fig, ax, note, dst):
    ax.grid(True, lw=0.3, color="0.8")
    fig.text(0.01, 0.01, note, fontsize=6.5, color="0.4")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(dst)
    plt.close(fig)


def require(*paths):
    """Stop a curve with every input file that is missing."""
    missing = [p for p in paths if not os.path.isfile(p)]
    if missing:
        raise DataError("missing " + ", ".join(missing))


def model_paths(runs):
    return [os.path.join(runs, f"model-{c}.json") for c in CORNERS]


def plot_trip_temp(runs, dst):
    require(os.path.join(runs, "trip-temp.csv"), os.path.join(runs, "trip-temp.log"), *model_paths(runs))
    table_path = os.path.join(runs, "trip-temp.csv")
    log = read_log_source(os.path.join(runs, "trip-temp.log"))
    groups = by_corner(read_table(table_path, ("corner", "temp_c", "fall_v", "rise_v")), table_path)
    models = {c: read_model(os.path.join(runs, f"model-{c}.json")) for c in CORNERS}
    fig, ax = new_figure()
    ax.axhspan(*TRIP_WINDOW, color="0.93", zorder=0)
    for y in TRIP_WINDOW:
        ax.axhline(y, color="0.5", lw=0.8, ls="--")
    for c in CORNERS:
        colour, marker = STYLE[c]
        rows = sorted(groups[c], key=lambda r: r["temp_c"])
        temps = [r["temp_c"] for r in rows]
        ax.plot(temps, [r["fall_v"] for r in rows], marker, color=colour, label=f"{c}, transistors")
        ax.plot(temps, [r["rise_v"] for r in rows], marker, color=colour, mfc="none")
        t, fall, rise = model_trips(models[c])
        ax.plot(t, fall, "-", color=colour, lw=1, label=f"{c}, model")
        ax.plot(t, rise, ":", color=colour, lw=1)
    falls = [(f"{r['corner']}, {r['temp_c']:g} C", r["fall_v"]) for rows in groups.values() for r in rows]
    lo, hi = lowest(falls), highest(falls)
    ax.text(0.02, 0.04, f"falling trip {lo[1]:.3f} V ({lo[0]}) to {hi[1]:.3f} V ({hi[0]});"
            f" window {TRIP_WINDOW[0]}-{TRIP_WINDOW[1]} V", transform=ax.transAxes, fontsize=7.5)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("trip (V)")
    ax.set_title("Falling (filled, solid) and rising (open, dotted) trip")
    ax.set_ylim(2.74, 3.0)
    ax.legend(fontsize=7, ncol=3, loc="center", bbox_to_anchor=(0.5, 0.6))
    finish(fig, ax, f"points: schematic, bandgap core extracted, make trip-temp ({log}); "
           "lines: model, runs/model-CORNER.json", dst)


def plot_trip_histogram(runs, dst):
    samples_path = os.path.join(runs, "trip-samples.csv")
    require(samples_path, os.path.join(runs, "model-typical.json"))
    table = read_table(samples_path, ("corner", "sample", "fall_v"))
    falls = [r["fall_v"] for r in table if r["corner"] == "typical"]
    ids = [r["sample"] for r in table if r["corner"] == "typical"]
    if len(falls) < 20:
        raise DataError(f"{samples_path}: {len(falls)} samples at typical, expected 30")
    if len(set(ids)) != len(ids):
        raise DataError(f"{samples_path}: a sample at typical is there twice")
    figures = read_model(os.path.join(runs, "model-typical.json")).get("figures", {})
    for key in ("trip_static_v", "trip_sigma_mv"):
        if not isinstance(figures.get(key), (int, float)):
            raise DataError(f"{os.path.join(runs, 'model-typical.json')}: no figures.{key}")
    mean, sigma = figures["trip_static_v"], figures["trip_sigma_mv"] / 1000
    width = 0.004
    fig, ax = new_figure()
    lo = min(min(falls), mean - 4 * sigma)
    hi = max(max(falls), mean + 4 * sigma)
    edges = [lo + width * k for k in range(int((hi - lo) / width) + 2)]
    ax.hist(falls, bins=edges, color="tab:blue", alpha=0.7, label=f"transistors, {len(falls)} samples")
    xs = [lo + (hi - lo) * k / 200 for k in range(201)]
    scale = len(falls) * width / (sigma * math.sqrt(2 * math.pi))
    ax.plot(xs, [scale * math.exp(-0.5 * ((x - mean) / sigma) ** 2) for x in xs], color="k", lw=1,
            label=f"model, mean {mean:.3f} V, sigma {sigma * 1000:.1f} mV")
    for y in TRIP_WINDOW:
        ax.axvline(y, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("falling trip (V)")
    ax.set_ylabel("samples per 4 mV")
    ax.set_title("Falling trip over mismatch, typical corner")
    ax.legend(fontsize=7.5, loc="upper left")
    finish(fig, ax, "bars: schematic, bandgap core extracted, runs/trip-samples.csv; "
           "line: model, runs/model-typical.json", dst)


def plot_release(runs, dst):
    table_path = os.path.join(runs, "release-temp.csv")
    require(table_path, os.path.join(runs, "release-temp.log"), os.path.join(runs, "ramp-sweep.log"))
    log = read_log_source(os.path.join(runs, "release-temp.log"))
    groups = by_corner(read_table(table_path, ("corner", "temp_c", "release_us")), table_path)
    sweep_path = os.path.join(runs, "ramp-sweep.log")
    ramps = read_ramp_sweep(sweep_path)
    sweep_log = read_log_source(sweep_path)
    plt.rcParams.update({"font.size": 9})
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=100, sharey=True)
    for ax in (left, right):
        ax.axhspan(*RELEASE_WINDOW, color="0.93", zorder=0)
        ax.grid(True, lw=0.3, color="0.8")
    for c in CORNERS:
        colour, marker = STYLE[c]
        rows = sorted(groups[c], key=lambda r: r["temp_c"])
        left.plot([r["temp_c"] for r in rows], [r["release_us"] for r in rows], marker + "-",
                  color=colour, lw=1, label=c)
        right.plot([t for t, _ in ramps[c]], [r for _, r in ramps[c]], marker + "-", color=colour, lw=1)
    left.set_xlabel("temperature (C), 500 us ramp")
    left.set_ylabel("release after the rising trip (us)")
    left.set_ylim(0, 220)
    right.set_xscale("log")
    right.set_xticks([1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 1e-1], ["1u", "10u", "100u", "1m", "10m", "100m"])
    right.set_xlabel("ramp time 0 to 3.3 V (s), corner's temperature")
    right.minorticks_off()
    left.legend(fontsize=7.5, loc="lower left")
    fig.suptitle("Release delay, 3.3 V rail", fontsize=10)
    fig.text(0.01, 0.01, f"schematic, bandgap core extracted; left: make release-temp ({log}); "
             f"right: make ramp-sweep ({sweep_log})", fontsize=6.5, color="0.4")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(dst)
    plt.close(fig)


def plot_iq(runs, dst):
    table_path = os.path.join(runs, "iq-rail.csv")
    require(table_path, os.path.join(runs, "iq-rail.log"))
    log = read_log_source(os.path.join(runs, "iq-rail.log"))
    groups = by_corner(read_table(table_path, ("corner", "vdd_v", "iq_ua")), table_path)
    fig, ax = new_figure()
    at_3v3 = []
    for c in CORNERS:
        colour, _ = STYLE[c]
        rows = sorted(groups[c], key=lambda r: r["vdd_v"])
        rails = [r["vdd_v"] for r in rows]
        currents = [r["iq_ua"] for r in rows]
        ax.plot(rails, currents, "-", color=colour, lw=1.2, label=c)
        at_3v3.append((c, interpolate(rails, currents, 3.3, table_path)))
    ax.axvline(3.3, color="0.5", lw=0.8, ls=":")
    ax.axhline(IQ_LIMIT_UA, color="0.5", lw=0.8, ls="--")
    worst = highest(at_3v3)
    ax.text(0.02, 0.93, "at 3.3 V: " + ", ".join(f"{c} {i:.1f}" for c, i in at_3v3)
            + f" uA (highest {worst[0]}); limit {IQ_LIMIT_UA:g} uA", transform=ax.transAxes, fontsize=7.5)
    ax.set_xlabel("rail (V)")
    ax.set_ylabel("current (uA), output pull-up excluded")
    ax.set_title("Quiescent current against the rising rail")
    ax.set_xlim(0, 3.6)
    ax.set_ylim(0, max(IQ_LIMIT_UA * 1.2, max(r["iq_ua"] for r in groups["fast_hot"]) * 1.1))
    ax.legend(fontsize=7.5, loc="center left")
    finish(fig, ax, f"schematic, bandgap core extracted, rail ramped 1 V/ms, each corner at its own temperature; "
           f"make iq-rail ({log})", dst)


def interpolate(xs, ys, x0, where):
    for (xa, ya), (xb, yb) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if xa <= x0 <= xb and xb > xa:
            return ya + (x0 - xa) / (xb - xa) * (yb - ya)
    raise DataError(f"{where}: {x0:g} is outside {xs[0]:g}-{xs[-1]:g}")


def plot_psrr(runs, dst):
    require(*model_paths(runs))
    fig, ax = new_figure()
    at_limit = []
    for c in CORNERS:
        colour, _ = STYLE[c]
        freq, db = psrr_db(read_model(os.path.join(runs, f"model-{c}.json")))
        ax.plot(freq, db, "-", color=colour, lw=1.2, label=c)
        at_limit.append((c, at_frequency(freq, db, PSRR_LIMIT[0])))
    f0, limit = PSRR_LIMIT
    ax.plot([f0], [limit], "kx", ms=8)
    ax.annotate(f"{limit:g} dB at {f0 / 1e3:g} kHz", (f0, limit), textcoords="offset points",
                xytext=(8, -14), fontsize=7.5)
    worst = lowest(at_limit)
    ax.set_xscale("log")
    ax.set_xticks([1e3, 1e4, 1e5, 1e6, 1e7, 1e8], ["1k", "10k", "100k", "1M", "10M", "100M"])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR of VREF (dB)")
    ax.set_title(f"Reference PSRR (lowest at 100 kHz: {worst[1]:.1f} dB, {worst[0]})")
    ax.legend(fontsize=7.5, loc="upper right")
    finish(fig, ax, "schematic, bandgap core extracted, each corner at its own temperature; "
           "model's AC runs, runs/model-CORNER.json (ref_share)", dst)


def plot_glitch(runs, dst):
    table_path = os.path.join(runs, "glitch.csv")
    require(table_path, os.path.join(runs, "glitch.log"))
    log = read_log_source(os.path.join(runs, "glitch.log"))
    groups = by_corner(read_table(table_path, ("corner", "depth_mv", "longest_us", "first_us"),
                                  text_columns=("corner", "first_us")), table_path)
    for rows in groups.values():
        for r in rows:
            if r["first_us"] != "none":
                number(r["first_us"], table_path)
    fig, ax = new_figure()
    for c in CORNERS:
        colour, marker = STYLE[c]
        rows = sorted(groups[c], key=lambda r: r["depth_mv"])
        ax.plot([r["depth_mv"] for r in rows], [r["longest_us"] for r in rows], marker + "-",
                color=colour, lw=1, label=c)
        for r in rows:
            if r["first_us"] != "none":
                ax.plot([r["depth_mv"]] * 2, [r["longest_us"], float(r["first_us"])], "-",
                        color=colour, lw=4, alpha=0.3, solid_capstyle="butt")
        bounds = [r for r in rows if r["first_us"] == "none"]
        if bounds:
            ax.plot([r["depth_mv"] for r in bounds], [r["longest_us"] for r in bounds], "^",
                    color=colour, ms=11, mfc="none")
    ax.set_xscale("log")
    depths = sorted({r["depth_mv"] for rows in groups.values() for r in rows})
    ax.set_xticks(depths, [f"{d:g}" for d in depths])
    ax.minorticks_off()
    ax.set_xlabel("dip depth below the falling trip (mV)")
    ax.set_ylabel("longest dip ignored (us)")
    ax.set_title("Glitch immunity: rail dips of 10 ns edges, RESET_N kept released")
    ax.set_ylim(bottom=0)
    ax.legend(fontsize=7.5, loc="upper right")
    ax.text(0.3, 0.8, "dips from the corner's rail (3.3, 3.135, 3.6 V), widths 0.2-2 us\n"
            "by 0.1 us and 2.2-3 us by 0.2 us; bar: up to the first that\n"
            "asserted reset; open triangle: none up to 3 us did",
            transform=ax.transAxes, fontsize=7.5, va="center")
    finish(fig, ax, f"schematic, bandgap core extracted; make glitch ({log})", dst)


CURVES = (("trip-temp.png", plot_trip_temp), ("trip-histogram.png", plot_trip_histogram),
          ("release-delay.png", plot_release), ("iq-rail.png", plot_iq),
          ("psrr.png", plot_psrr), ("glitch.png", plot_glitch))


def main(runs, out):
    failed = []
    for name, draw in CURVES:
        try:
            draw(runs, os.path.join(out, name))
            print(f"{os.path.join(out, name)}: drawn")
        except DataError as e:
            failed.append(name)
            print(f"{os.path.join(out, name)}: not drawn: {e}", file=sys.stderr)
    if failed:
        sys.exit(f"plot_datasheet.py: {len(failed)} of {len(CURVES)} curves not drawn")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py RUNS_DIR OUT_DIR")
    main(sys.argv[1], sys.argv[2])
