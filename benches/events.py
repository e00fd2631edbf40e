"""Reset events on Estrix's whole-circuit waveforms (the cycle, dip and plain
benches).

Run by signoff after the deck, as `python3 benches/events.py cycle|dip|plain`; it reads
the table that the deck wrote with ngspice's wrdata (wr_singlescale and
wr_vecnames set) into $SIGNOFF_DIR/events.txt: a header line, then rows of
time, v(vdd), v(rst), v(xdut.cok). It prints figures as `name = number` and exits non-zero
on a missing, short or garbled table, on a table that stops before the stop time
of the deck's .tran line (run.sp beside it), and on a run in which an expected
event is absent: one of the cycle's six edges of RESET_N, one of the dip
bench's six dips, or one of the plain bench's three edges.

RESET_N's state is read with two levels: asserted once it falls below 0.3 V
(the specification's hold level), released once it rises above half the rail.
Below a 1.2 V rail nothing is specified, so no state is read there.

The limits that set the windows are the specification's (Binding rows):
falling trip 2.765-2.935 V, hysteresis 50-150 mV (so a rising trip within
2.815-3.085 V), release 30-200 us after the rising trip, assertion within 5 us
of a step's start, RESET_N below 0.3 V from a 1.2 V rail. The rising trip's
moment is COK's last rising edge (COK crossing half the rail) before the
release; on the slow rise of the cycle and on power-up the rail there must lie
inside the rising band too.
"""
import os
import re
import sys

V_ASSERT = 0.3          # RESET_N below this: asserted (hold level)
HIGH_SHARE = 0.5        # RESET_N above this share of the rail: released
V_VALID = 1.2           # no state is read below this rail
RISE_LO, RISE_HI = 2.815, 3.085   # band of the rising trip
FALL_LO, FALL_HI = 2.765, 2.935   # band of the falling trip
REL_MIN, REL_MAX = 30e-6, 200e-6  # release delay after the rising trip
ASSERT_MAX = 5e-6       # assertion after a step's start
DROP = 0.1              # a dip has started once the rail is this far under its
                        # level at the release before it
DIPS = 6                # dips in benches/dip.sp
CYCLE_EVENTS = ["release_powerup", "assert_dip", "release_dip", "assert_slow",
                "release_slow", "hold_rampdown"]
CYCLE_EDGES = ["release", "assert", "release", "assert", "release", "assert"]
PLAIN_EVENTS = ["release_powerup", "assert_fall", "hold_falling", "hold_rising",
                "release_return"]
PLAIN_EDGES = ["release", "assert", "release"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}


class TableError(ValueError):
    """The waveform table is missing, short, garbled or cut before the stop time."""


class EventError(ValueError):
    """An event that the bench's stimulus must produce is absent from the run."""


def spice_number(word):
    """Value of a SPICE number such as 2350u, 2.1m or 1meg (trailing unit letters
    allowed, as ngspice reads them); TableError for anything else."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                     word.strip().lower())
    if not m:
        raise TableError(f"not a SPICE number: {word!r}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def deck_stop(path):
    """Stop time of the first .tran line of a deck (its second field)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise TableError(f"cannot read {path}: {e}") from e
    m = re.search(r"(?im)^\.tran\s+(\S+)\s+(\S+)", text)
    if not m:
        raise TableError(f"{path}: no .tran line")
    try:
        return spice_number(m.group(2))
    except TableError as e:
        raise TableError(f"{path}: stop time of .tran: {e}") from e


def check_complete(t, stop, path="table"):
    """TableError unless the table reaches the deck's stop time: ngspice writes
    its last row at exactly that time, so a row short of it means a cut run."""
    if t[-1] < stop * (1 - 1e-6):
        raise TableError(f"{path}: ends at {t[-1] * 1e6:.3f} us, before the "
                         f"deck's stop time of {stop * 1e6:.3f} us")


def read_table(path):
    """Return (t, vdd, rst, cok) lists from a wrdata table with a header line."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise TableError(f"cannot read {path}: {e}") from e
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two rows of data")
    head = [h.lower() for h in lines[0]]
    if (len(head) != 4 or "vdd" not in head[1] or "rst" not in head[2]
            or "cok" not in head[3]):
        raise TableError(f"{path}: header is not time, v(vdd), v(rst), v(cok): {lines[0]}")
    t, vdd, rst, cok = [], [], [], []
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != 4:
            raise TableError(f"{path}:{n}: expected 4 columns, found {len(row)}")
        try:
            a, b, c, d = (float(x) for x in row)
        except ValueError as e:
            raise TableError(f"{path}:{n}: not a number: {row}") from e
        if t and a <= t[-1]:
            raise TableError(f"{path}:{n}: time does not increase")
        t.append(a)
        vdd.append(b)
        rst.append(c)
        cok.append(d)
    return t, vdd, rst, cok


def crossing(t, v, level, direction, after=float("-inf")):
    """First time after `after` that v crosses `level` going 'up' or 'down',
    interpolated between samples; None if it never does."""
    if direction not in ("up", "down"):
        raise ValueError(direction)
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = v[i - 1], v[i]
        hit = (a < level <= b) if direction == "up" else (a > level >= b)
        if hit:
            return t[i - 1] + (level - a) / (b - a) * (t[i] - t[i - 1])
    return None


def value_at(t, v, when):
    """v interpolated at time `when` (clamped to the ends)."""
    if when <= t[0]:
        return v[0]
    for i in range(1, len(t)):
        if t[i] >= when:
            return v[i - 1] + (when - t[i - 1]) / (t[i] - t[i - 1]) * (v[i] - v[i - 1])
    return v[-1]


def reset_edges(t, vdd, rst):
    """RESET_N's state changes as (time, 'assert' | 'release'), read only while
    the rail is at least 1.2 V; a return of the rail above 1.2 V starts afresh
    from the level found there."""
    edges = []
    state = None
    for ti, vd, vr in zip(t, vdd, rst):
        if vd < V_VALID:
            state = None
            continue
        if state is None:
            state = "asserted" if vr < V_ASSERT else "released"
            if state == "released":
                edges.append((ti, "release"))
            continue
        if state == "asserted" and vr > HIGH_SHARE * vd:
            state = "released"
            edges.append((ti, "release"))
        elif state == "released" and vr < V_ASSERT:
            state = "asserted"
            edges.append((ti, "assert"))
    return edges


def held_low(t, vdd, rst, t0, t1):
    """True if RESET_N stays below 0.3 V at every sample in [t0, t1]."""
    return all(vr < V_ASSERT for ti, vr in zip(t, rst) if t0 <= ti <= t1)


def cok_rises(t, vdd, cok, after, before):
    """Times in (after, before) at which COK rises through half the rail,
    interpolated between samples."""
    out = []
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a = cok[i - 1] - 0.5 * vdd[i - 1]
        b = cok[i] - 0.5 * vdd[i]
        if a < 0.0 <= b:
            x = t[i - 1] + (0.0 - a) / (b - a) * (t[i] - t[i - 1])
            if x >= before:
                break
            if x > after:
                out.append(x)
    return out


def release_ok(t, vdd, cok, t_rel, after, band=False):
    """True if a release at t_rel lies 30-200 us after the rising trip: COK's
    last rise between `after` and the release (below V_det, before DOK lets
    anything through, COK may toggle: only the rise that let VCAP charge
    counts). With band, the rail at that rise must also lie inside the rising
    band."""
    if t_rel is None:
        return False
    rises = cok_rises(t, vdd, cok, after, t_rel)
    if not rises:
        return False
    t_trip = rises[-1]
    if band and not RISE_LO <= value_at(t, vdd, t_trip) <= RISE_HI:
        return False
    return t_trip + REL_MIN <= t_rel <= t_trip + REL_MAX


def cycle_edges(t, vdd, rst):
    """Times of the cycle's six edges of RESET_N (release, assert, release,
    assert, release, assert), None from the first one that is absent or out of
    that order."""
    edges = reset_edges(t, vdd, rst)
    times = []
    for want, (tt, got) in zip(CYCLE_EDGES, edges):
        if want != got:
            break
        times.append(tt)
    return times + [None] * (len(CYCLE_EDGES) - len(times))


def cycle_events(t, vdd, rst, cok):
    """The six events of the power cycle, each True only inside its window:
    release after power-up, assertion on the dip, release after it, assertion
    on the slow fall with the rail inside the falling band, release after it,
    and RESET_N held below 0.3 V from 2.6 V down to 1.2 V on the last ramp.
    The edges must come in that order; after an edge out of order no later
    event counts."""
    times = cycle_edges(t, vdd, rst)
    ok = [False] * 6
    t12 = crossing(t, vdd, V_VALID, "up")
    t_lo = crossing(t, vdd, RISE_LO, "up")
    if t12 is not None and t_lo is not None and times[0] is not None:
        ok[0] = (held_low(t, vdd, rst, t12, t_lo)
                 and release_ok(t, vdd, cok, times[0], t12, band=True))
    t_dip = None
    if times[0] is not None:
        plateau = value_at(t, vdd, times[0])
        t_dip = crossing(t, vdd, plateau - DROP, "down", times[0])
    if times[1] is not None:
        ok[1] = t_dip is not None and t_dip <= times[1] <= t_dip + ASSERT_MAX
    if times[2] is not None and t_dip is not None:
        # the rail may be back before reset asserts: the rising trip is
        # looked for from the dip's start
        ok[2] = release_ok(t, vdd, cok, times[2], t_dip)
    if times[3] is not None:
        v_at = value_at(t, vdd, times[3])
        ok[3] = FALL_LO <= v_at <= FALL_HI
    if times[4] is not None:
        ok[4] = release_ok(t, vdd, cok, times[4], times[3], band=True)
    if times[4] is not None:
        t26 = crossing(t, vdd, 2.6, "down", times[4])
        t12d = crossing(t, vdd, V_VALID, "down", times[4])
        ok[5] = (t26 is not None and t12d is not None and times[5] is not None
                 and times[5] <= t26 and held_low(t, vdd, rst, t26, t12d))
    return ok


def dip_releases(t, vdd, rst, cok):
    """For each dip of the rail below 2.765 V after the first release: whether
    reset asserted, and the release delay from COK's last rise before the
    release (the rising trip). Returns a list of (asserted, delay_s or None)."""
    edges = reset_edges(t, vdd, rst)
    first = next((tt for tt, k in edges if k == "release"), None)
    if first is None:
        return []
    out = []
    after = first
    while True:
        t_down = crossing(t, vdd, FALL_LO, "down", after)
        if t_down is None:
            break
        t_back = crossing(t, vdd, RISE_HI, "up", t_down)
        if t_back is None:
            break
        nxt = crossing(t, vdd, FALL_LO, "down", t_back)
        end = nxt if nxt is not None else t[-1]
        asserted = any(k == "assert" and t_down - ASSERT_MAX <= tt < end
                       for tt, k in edges)
        rel = next((tt for tt, k in edges if k == "release" and t_back <= tt < end), None)
        rises = [] if rel is None else cok_rises(t, vdd, cok, t_down, rel)
        delay = rel - rises[-1] if rises else None
        out.append((asserted, delay))
        after = t_back
    return out


def plain_events(t, vdd, rst, cok):
    """The five events of the plain bench, each True only inside its window:
    release after power-up, assertion on the 1 V/ms fall with the rail inside
    the falling band, RESET_N below 0.3 V from that assertion down to a 1.2 V
    rail, below 0.3 V again from a 1.2 V rail on the way back up to the rising
    band, and release after the return. The three edges must come in that
    order, and an edge after the last one voids the last event.

    On a 20 us ramp COK rises while VREF is still starting, at a rail of about
    2.1 V, so a release is timed from the rail instead: 30 us or more after it
    passes the top of the rising band, and 200 us or less after it passes the
    bottom."""
    edges = reset_edges(t, vdd, rst)
    times = []
    for want, (tt, got) in zip(PLAIN_EDGES, edges):
        if want != got:
            break
        times.append(tt)
    times += [None] * (len(PLAIN_EDGES) - len(times))
    ok = [False] * 5
    t12 = crossing(t, vdd, V_VALID, "up")
    t_lo = crossing(t, vdd, RISE_LO, "up")
    def in_window(t_rel, after):
        t_lo = crossing(t, vdd, RISE_LO, "up", after)
        t_hi = crossing(t, vdd, RISE_HI, "up", after)
        return (t_lo is not None and t_hi is not None
                and t_hi + REL_MIN <= t_rel <= t_lo + REL_MAX)

    if t12 is not None and t_lo is not None and times[0] is not None:
        ok[0] = held_low(t, vdd, rst, t12, t_lo) and in_window(times[0], t12)
    if times[1] is not None:
        ok[1] = FALL_LO <= value_at(t, vdd, times[1]) <= FALL_HI
        t12d = crossing(t, vdd, V_VALID, "down", times[1])
        ok[2] = t12d is not None and held_low(t, vdd, rst, times[1], t12d)
        t12u = None if t12d is None else crossing(t, vdd, V_VALID, "up", t12d)
        t_lo2 = None if t12u is None else crossing(t, vdd, RISE_LO, "up", t12u)
        ok[3] = t_lo2 is not None and held_low(t, vdd, rst, t12u, t_lo2)
        if times[2] is not None and t12u is not None:
            ok[4] = (len(edges) == len(PLAIN_EDGES) and times[2] > t12u
                     and in_window(times[2], t12u))
    return ok


def plain_report(t, vdd, rst, cok):
    """Figures of the plain bench as (name, value); EventError if any of its
    three edges of RESET_N is absent or out of order."""
    edges = reset_edges(t, vdd, rst)
    kinds = [k for _, k in edges[:len(PLAIN_EDGES)]]
    if kinds != PLAIN_EDGES:
        seen = ", ".join(f"{kind} at {tt * 1e6:.1f} us" for tt, kind in edges)
        raise EventError(f"RESET_N does not give release, assert, release in order; "
                         f"edges found: {seen or 'none'}")
    ok = plain_events(t, vdd, rst, cok)
    return [(name, int(good)) for name, good in zip(PLAIN_EVENTS, ok)] + [
        ("events", sum(ok))]


def cycle_report(t, vdd, rst, cok):
    """Figures of the cycle bench as (name, value); EventError if any of the six
    edges is absent, so a run that stops short of an event gives no count."""
    times = cycle_edges(t, vdd, rst)
    missing = [name for name, tt in zip(CYCLE_EVENTS, times) if tt is None]
    if missing:
        found = len(CYCLE_EVENTS) - len(missing)
        seen = ", ".join(f"{kind} at {tt * 1e6:.1f} us" for tt, kind in reset_edges(t, vdd, rst))
        raise EventError(f"RESET_N gives {found} of the cycle's 6 edges in order; "
                         f"absent: {', '.join(missing)}; edges found: {seen or 'none'}")
    ok = cycle_events(t, vdd, rst, cok)
    return [(name, int(good)) for name, good in zip(CYCLE_EVENTS, ok)] + [
        ("good_events", sum(ok))]


def dip_report(t, vdd, rst, cok):
    """Figures of the dip bench as (name, value); EventError unless all six dips
    are found after the first release, and for a dip that asserted reset and was
    never released."""
    dips = dip_releases(t, vdd, rst, cok)
    if len(dips) != DIPS:
        raise EventError(f"found {len(dips)} dips after the first release, not {DIPS}")
    out = []
    delays = []
    for i, (asserted, delay) in enumerate(dips):
        out.append((f"dip{i}_asserted", int(asserted)))
        if asserted and delay is None:
            raise EventError(f"dip {i} asserted reset and was never released")
        if asserted:
            out.append((f"dip{i}_release_us", round(delay * 1e6, 3)))
            delays.append(delay)
    out.append(("dips_asserted", sum(a for a, _ in dips)))
    if delays:
        out.append(("release_min_us", round(min(delays) * 1e6, 3)))
        out.append(("release_max_us", round(max(delays) * 1e6, 3)))
    return out


def main(argv):
    reports = {"cycle": cycle_report, "dip": dip_report, "plain": plain_report}
    if len(argv) != 2 or argv[1] not in reports:
        print("usage: events.py cycle|dip|plain", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = os.path.join(folder, "events.txt")
    try:
        t, vdd, rst, cok = read_table(table)
        check_complete(t, deck_stop(os.path.join(folder, "run.sp")), table)
        figures = reports[argv[1]](t, vdd, rst, cok)
    except (TableError, EventError) as e:
        print(f"events.py: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
