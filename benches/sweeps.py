"""Tables of the datasheet's sweeps, read from signoff's run folders.

Each sweep leaves OUT/CORNER/spec/BENCH/POINT/ with run.sp and run.log. The
figures are the deck's echo lines (`name = number`, exactly once in run.log);
the temperature and the --at parameters are read back from run.sp, so a
table never trusts a folder's name for a condition. Any run whose figure is
missing, repeated or unreadable stops the table with an error naming it.
"""
import csv
import glob
import math
import os
import re
import sys

CORNERS = ("typical", "slow_cold", "fast_hot")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(Exception):
    pass


def figure(log_text, name, where):
    """The one echo line `name = number` of a run.log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log_text)
    if len(found) != 1:
        raise SweepError(f"{where}: {len(found)} lines '{name} = ...', expected one")
    if not re.fullmatch(NUMBER, found[0]):
        raise SweepError(f"{where}: {name} = {found[0]} is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise SweepError(f"{where}: {name} = {found[0]} is not finite")
    return value


def deck_value(deck_text, name, where):
    """The last `.temp` (name 'temp') or `.param name=value` that run.sp sets."""
    if name == "temp":
        found = re.findall(rf"(?mi)^\.temp\s+({NUMBER})\s*$", deck_text)
    else:
        found = re.findall(rf"(?mi)^\.param\b.*?\b{re.escape(name)}\s*=\s*({NUMBER})\b", deck_text)
    if not found:
        raise SweepError(f"{where}: run.sp sets no {name}")
    return float(found[-1])


def runs(out, bench):
    """(corner, folder) of every run under OUT/CORNER/spec/BENCH/, each corner present."""
    found = []
    for corner in CORNERS:
        folders = sorted(glob.glob(os.path.join(out, corner, "spec", bench, "*")))
        folders = [f for f in folders if os.path.isdir(f)]
        if not folders:
            raise SweepError(f"{os.path.join(out, corner, 'spec', bench)}: no runs")
        for folder in folders:
            if not os.path.basename(folder).startswith(corner):
                raise SweepError(f"{folder}: not a run of corner {corner}")
            found.append((corner, folder))
    return found


def read_run(folder):
    where = os.path.join(folder, "run.log")
    try:
        with open(where) as f:
            log = f.read()
        with open(os.path.join(folder, "run.sp")) as f:
            deck = f.read()
    except OSError as e:
        raise SweepError(f"{folder}: {e.strerror}: {e.filename}")
    return log, deck, where


def trip_temp(out):
    rows = []
    for corner, folder in runs(out, "trip"):
        log, deck, where = read_run(folder)
        rows.append((corner, deck_value(deck, "temp", where),
                     figure(log, "fall_v", where), figure(log, "rise_v", where)))
    return ["corner", "temp_c", "fall_v", "rise_v"], sort_rows(rows)


def release_temp(out):
    rows = []
    for corner, folder in runs(out, "ramp"):
        log, deck, where = read_run(folder)
        rows.append((corner, deck_value(deck, "temp", where), figure(log, "release_us", where)))
    return ["corner", "temp_c", "release_us"], sort_rows(rows)


def iq_rail(out):
    """The iq_rail bench's table, lines `iq_point RAIL_V CURRENT_A` of run.log."""
    rows = []
    for corner, folder in runs(out, "iq_rail"):
        log, deck, where = read_run(folder)
        rows += [(corner, v, i * 1e6) for v, i in iq_points(log, where)]
    return ["corner", "vdd_v", "iq_ua"], rows


def iq_points(log, where):
    """The table's points: as many as iq_points says, the rail rising from
    0 to 3.6 V."""
    points = []
    for line in re.findall(r"(?m)^iq_point\b(.*)$", log):
        cells = line.split()
        if len(cells) != 2 or not all(re.fullmatch(NUMBER, c) for c in cells):
            raise SweepError(f"{where}: not two numbers: 'iq_point{line}'")
        points.append((float(cells[0]), float(cells[1])))
    count = figure(log, "iq_points", where)
    if len(points) != count or count < 20:
        raise SweepError(f"{where}: {len(points)} lines iq_point, iq_points = {count:g}")
    rails = [v for v, _ in points]
    if any(b <= a for a, b in zip(rails, rails[1:])):
        raise SweepError(f"{where}: the rail does not rise at every point")
    if rails[0] > 0.1 or rails[-1] < 3.55:
        raise SweepError(f"{where}: the rail spans {rails[0]:.3g}-{rails[-1]:.3g} V, not 0-3.6 V")
    return points


def glitch(out):
    """Longest dip that left RESET_N released, and the first that asserted it.

    A run in which no dip asserted reset gives its widest dip as a lower
    bound and 'none' as the first.
    """
    rows = []
    for corner, folder in runs(out, "glitch"):
        log, deck, where = read_run(folder)
        released = figure(log, "rst_before_v", where)
        if released < 0.9 * deck_value(deck, "vdd", where):
            raise SweepError(f"{where}: RESET_N at {released:g} V before the dips, not released")
        depth = figure(log, "depth_mv", where)
        expected = (deck_value(deck, "vtrip", where) - deck_value(deck, "vtrip_dip", where)) * 1000
        if abs(depth - expected) > 0.5:
            raise SweepError(f"{where}: depth_mv = {depth:g}, run.sp's levels give {expected:g}")
        asserted = figure(log, "asserted", where)
        longest = figure(log, "longest_us", where)
        if asserted not in (0, 1):
            raise SweepError(f"{where}: asserted = {asserted}, expected 0 or 1")
        first = f"{figure(log, 'first_us', where):g}" if asserted else "none"
        if asserted and float(first) <= longest:
            raise SweepError(f"{where}: first dip that asserted ({first} us) is not wider than the longest that did not ({longest:g} us)")
        rows.append((corner, round(depth), longest, first))
    return ["corner", "depth_mv", "longest_us", "first_us"], sort_rows(rows)


def sort_rows(rows):
    rows.sort(key=lambda r: (CORNERS.index(r[0]), r[1]))
    keys = [(r[0], r[1]) for r in rows]
    for k in keys:
        if keys.count(k) > 1:
            raise SweepError(f"two runs at {k[0]}, {k[1]:g}")
    return rows


def dip_levels(table, corner, depths_mv):
    """Dip levels for the glitch bench: the falling trip at the corner's own
    temperature in runs/trip-temp.csv, less each depth."""
    own = {"typical": 27.0, "slow_cold": -40.0, "fast_hot": 125.0}[corner]
    try:
        with open(table) as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise SweepError(f"{table}: {e.strerror}")
    trips = [float(r["fall_v"]) for r in rows
             if r.get("corner") == corner and r.get("temp_c") and float(r["temp_c"]) == own]
    if len(trips) != 1:
        raise SweepError(f"{table}: {len(trips)} rows at {corner}, {own:g} C, expected one")
    trip = round(trips[0], 4)
    return trip, [round(trip - d / 1000, 4) for d in depths_mv]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(header)
        for r in rows:
            w.writerow([c if isinstance(c, str) else f"{c:g}" for c in r])


TABLES = {"trip-temp": trip_temp, "release-temp": release_temp, "iq-rail": iq_rail,
          "glitch": glitch}


def main(argv):
    if len(argv) >= 4 and argv[1] == "dip-levels":
        trip, levels = dip_levels(argv[2], argv[3], [float(d) for d in argv[4:]])
        print(f"--at vtrip={trip:.4f} --at vtrip_dip=" + ",".join(f"{v:.4f}" for v in levels))
        return
    if len(argv) != 4 or argv[1] not in TABLES:
        raise SweepError("usage: sweeps.py {%s} OUT CSV | dip-levels TRIP_CSV CORNER DEPTH_MV..."
                         % ",".join(TABLES))
    header, rows = TABLES[argv[1]](argv[2])
    write_csv(argv[3], header, rows)
    print(f"{argv[3]}: {len(rows)} rows")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SweepError as e:
        sys.exit(f"sweeps.py: {e}")
