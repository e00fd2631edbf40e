"""Layout of the Estrix bandgap core, ip/bgcore.spice: bgcore.py OUT.gds"""
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

GRID = 0.005  # manufacturing grid, also the placement grid

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
CONT, GATPOLY, NWELL = (6, 0), (5, 0), (31, 0)
EMITTER, POLYRES = (33, 0), (128, 0)

# npn array
SLOT = 24.0          # one Nx=10 unit or three Nx=1 units
UNIT_PITCH = 8.0     # Nx=1 units inside a triplet slot
EDGE_SLOT = 7.4      # dummy column at each end of a row
ROW = 7.8
EMITTER_PITCH = 1.85  # npn13G2 PCell, Nx > 1
TRACK = {"q2": 2.1, "ca": 2.9, "q3": -2.3}   # M2 tracks above and below each row

# triplet slot column of each bank row, mirrored so both banks share a centroid
TRIPLET_COLUMN = [0, 2, 3, 1, 1, 3, 2, 0]

# resistor row
SEGMENT_PITCH = 2.0
SEGMENT_LENGTH = 50.0
R1_SLOTS = {18, 22, 13, 27, 8, 32, 3, 37}      # mirrored about slot 20 of 41
DUMMY_SEGMENTS = 2

# input pair
PAIR_W, PAIR_L = 20.0, 10.0                    # each half of W = 40u
PAIR_GAP = 2.5
PAIR_CHANNEL = 6.0


def um(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("bgcore")
        self.cells = {}
        self.placed = []   # (bank, instance)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            # one cell a variant, each created on its own and reused
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"bgcore.py: PCell {name} {params} not created")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, bank, name, x, y, **params):
        cell = self.pcell(name, **params)
        inst = self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(um(x), um(y))))
        self.placed.append((bank, inst))
        return inst

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def wire(self, level, points, width=0.5):
        path = db.DPath([db.DPoint(um(x), um(y)) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.layer(METAL[level])).insert(path.polygon())

    def via(self, x, y, low, high, pad=0.5):
        for level in range(low, high + 1):
            self.box(METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for level in range(low, high):
            self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def port(self, name, level, x, y, size=0.5):
        self.box(PIN[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.top.shapes(self.layer(TEXT[level])).insert(db.DText(name, db.DTrans(um(x), um(y))))
        self.top.shapes(self.layer(PIN[level])).insert(db.DText(name, db.DTrans(um(x), um(y))))

    def centroid(self, bank, layer):
        """Area centroid of one layer over every instance of a bank, in um."""
        index = self.layer(layer)
        area = sx = sy = 0.0
        for name, inst in self.placed:
            if name != bank:
                continue
            shapes = inst.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                box = shapes.shape().bbox().transformed(shapes.trans()).transformed(inst.trans)
                a = float(box.area())
                area += a
                sx += a * box.center().x
                sy += a * box.center().y
                shapes.next()
        if area == 0:
            sys.exit(f"bgcore.py: no {layer} shapes in bank {bank}")
        dbu = self.layout.dbu
        return sx / area * dbu, sy / area * dbu


# ---------------------------------------------------------------------------
def npn_array(d, x0, y0):
    """Q1, Q2, Q3 and their dummy ring; returns the buses' x and the top row's y."""
    bus = {"vss": x0 - 2.5, "ca": x0 - 4.1, "q2": x0 - 5.7, "q3": x0 - 7.3}
    rows = len(TRIPLET_COLUMN) + 2
    slots_x = [x0 + EDGE_SLOT + s * SLOT for s in range(8)]
    right_edge = x0 + EDGE_SLOT + 8 * SLOT

    def strap(ox, nx, y, net):
        """Diode connection: C and B joined on M1 at the unit's right side."""
        span = (nx - 1) * EMITTER_PITCH
        sx = ox + span + 1.3
        collector_top = 1.25 if nx == 1 else 1.46
        d.box(METAL[1], ox + span + 0.9, y + 1.01, sx + 0.2, y + collector_top)
        d.box(METAL[1], ox + span + 0.95, y - 1.26, sx + 0.2, y - 1.02)
        if net == "vss":
            d.box(METAL[1], sx - 0.2, y - 1.26, sx + 0.2, y + collector_top)
            d.box(METAL[2], ox + span + 0.9, y - 0.3, sx + 0.25, y + 0.3)
            d.via(sx, y, 1, 2, pad=0.4)
        else:
            ty = y + TRACK[net]
            d.box(METAL[1], sx - 0.2, min(y - 1.26, ty - 0.25), sx + 0.2, max(y + collector_top, ty + 0.25))
            d.via(sx, ty, 1, 2, pad=0.4)

    def emitter_to_vss(ox, nx, y):
        for k in sorted({0, nx // 2, nx - 1}):
            d.via(ox + k * EMITTER_PITCH, y, 2, 3, pad=0.4)

    def unit(bank, ox, nx, y):
        d.place(bank, "npn13G2", ox, y, Nx=nx)
        emitter_to_vss(ox, nx, y)
        strap(ox, nx, y, {"q1": "ca", "q2": "q2", "q3": "q3"}.get(bank, "vss"))

    for r in range(rows):
        y = y0 + r * ROW
        dummy_row = r in (0, rows - 1)
        unit("dummy", x0 + 3.35, 1, y)
        unit("dummy", right_edge + 3.35, 1, y)
        for s, sx in enumerate(slots_x):
            if dummy_row:
                unit("dummy", sx + 3.35, 10, y)
            elif s in (TRIPLET_COLUMN[r - 1], 7 - TRIPLET_COLUMN[r - 1]):
                # centre unit Q3, outer two Q1, centred on the Nx=10 emitter span
                base = sx + 3.35 + 9 * EMITTER_PITCH / 2 - UNIT_PITCH
                for k, bank in enumerate(("q1", "q3", "q1")):
                    unit(bank, base + k * UNIT_PITCH, 1, y)
            else:
                unit("q2", sx + 3.35, 10, y)

        # vss stripe on M3, bank tracks on M2 into the buses at the left
        d.wire(3, [(bus["vss"], y), (right_edge + EDGE_SLOT, y)], width=1.0)
        d.via(bus["vss"], y, 1, 4, pad=0.8)
        if not dummy_row:
            for net, dy in TRACK.items():
                d.wire(2, [(bus[net], y + dy), (right_edge - 0.5, y + dy)])
                d.via(bus[net], y + dy, 2, 4)

    # substrate ties under the vss bus
    top_y, bottom_y = y0 + (rows - 1) * ROW, y0
    tap_length = top_y - bottom_y + 6.0
    d.place("tap", "ptap1", bus["vss"] - 0.5, bottom_y - 3.0, w="1u", l=f"{tap_length:g}u")
    d.wire(3, [(bus["vss"], bottom_y), (bus["vss"], top_y)], width=1.0)
    return bus, top_y


# ---------------------------------------------------------------------------
def resistor_row(d, x0, y_bottom, channel):
    """R1 and R2 as 41 equal rppd units in one row, two dummies at each end."""
    slots = list(range(41))
    r1 = [s for s in slots if s in R1_SLOTS]
    r2 = [s for s in slots if s not in R1_SLOTS]
    y_top = y_bottom + SEGMENT_LENGTH
    x_of = {}
    position = 0
    for kind in ["dummy"] * DUMMY_SEGMENTS + ["unit"] * 41 + ["dummy"] * DUMMY_SEGMENTS:
        x = x0 + position * SEGMENT_PITCH
        position += 1
        if kind == "unit":
            s = position - 1 - DUMMY_SEGMENTS
            x_of[s] = x
            d.place("r1" if s in R1_SLOTS else "r2", "rppd", x, y_bottom, w="1u", l="50u")
        else:
            d.place("dummy", "rppd", x, y_bottom, w="1u", l="50u")

    def end(slot, top):
        return x_of[slot] + 0.5, (y_top + 0.28) if top else (y_bottom - 0.28)

    def stub(slot, top, y_to, high):
        x, y = end(slot, top)
        d.box(METAL[1], x - 0.3, y, x + 0.3, y_to)
        d.via(x, y_to, 1, high)

    # series links: R2 on M2 close to the ends, R1 on M3 further out
    for chain, level, offset in ((r2, 2, 1.0), (r1, 3, 2.5)):
        for k in range(len(chain) - 1):
            top = k % 2 == 0
            y = y_top + offset if top else y_bottom - offset
            stub(chain[k], top, y, level)
            stub(chain[k + 1], top, y, level)
            d.wire(level, [(end(chain[k], top)[0], y), (end(chain[k + 1], top)[0], y)])

    # chain ends: R1 cb..q2 and R2 vru..q3
    # the first link is at the top, so a chain starts at the bottom
    ends = {"cb": (r1[0], False), "q2": (r1[-1], (len(r1) - 2) % 2 == 1),
            "vru": (r2[0], False), "q3": (r2[-1], (len(r2) - 2) % 2 == 1)}
    terminals = {}
    for net, (slot, top) in ends.items():
        y = channel[net]
        stub(slot, top, y, 3)
        terminals[net] = (end(slot, top)[0], y)

    # dummies: both ends on vss
    for first in (x0, x0 + (DUMMY_SEGMENTS + 41) * SEGMENT_PITCH):
        left, right = first + 0.02, first + (DUMMY_SEGMENTS - 1) * SEGMENT_PITCH + 0.98
        for y in (y_bottom - 0.43, y_top + 0.13):
            d.box(METAL[1], left, y, right, y + 0.3)
        side = left - 0.6 if first == x0 else right + 0.6
        d.box(METAL[1], side - 0.3, y_bottom - 0.43, side + 0.3, y_top + 0.43)
        d.box(METAL[1], min(side, left), y_bottom - 0.43, max(side, right), y_bottom - 0.13)
        d.box(METAL[1], min(side, left), y_top + 0.13, max(side, right), y_top + 0.43)
        d.box(METAL[1], side - 0.3, channel["vss"], side + 0.3, y_bottom - 0.13)
        d.via(side, channel["vss"], 1, 3)
    return terminals, x0 + (2 * DUMMY_SEGMENTS + 41) * SEGMENT_PITCH


# ---------------------------------------------------------------------------
def input_pair(d, x0, y0, y_low):
    """Cross-quad of two pmosHV halves each, in one n-well tied to tail."""
    tap_gap = 2.0
    cols = [x0 + 1.0 + tap_gap, x0 + 1.0 + tap_gap + 10.68 + PAIR_GAP]
    rows = [y0, y0 + PAIR_W + PAIR_CHANNEL]
    layout = {(0, 1): "ma", (1, 1): "mb", (0, 0): "mb", (1, 0): "ma"}
    right_tap = cols[1] + 10.68 + tap_gap
    width = right_tap + 1.0 - x0
    channel = y0 + PAIR_W + PAIR_CHANNEL / 2
    # a top and a bottom device share each column, so each drain net has a
    # track on the side of each of its devices, joined on M3 past the quad
    track = {"db": channel - 2.0, "da": channel - 1.0, "tail": channel,
             "db_top": channel + 1.0, "da_top": channel + 2.0}
    gate_track = {"top": rows[1] + PAIR_W + 2.0, "inner": y0 - 2.0, "outer": y0 - 3.2}
    gate_bus = {"ca": x0 - 1.5, "cb": x0 + width + 1.5}

    for (c, r), bank in layout.items():
        x, y = cols[c], rows[r]
        d.place(bank, "pmosHV", x, y, w=f"{PAIR_W:g}u", l=f"{PAIR_L:g}u", ng="1")
        top = r == 1

        # gate contact row at the outer end
        gy = y + PAIR_W + 0.18 if top else y - 0.18
        sign = 1 if top else -1
        d.box(GATPOLY, x + 0.34, gy, x + 10.34, gy + sign * 0.8)
        cy = gy + sign * 0.4
        for k in range(24):
            cx = x + 0.7 + k * 0.4
            d.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        d.box(METAL[1], x + 0.5, cy - 0.2, x + 10.2, cy + 0.2)
        net = "ca" if bank == "ma" else "cb"
        if top:
            ty = gate_track["top"]
        else:
            ty = gate_track["outer"] if net == "ca" else gate_track["inner"]
        gx = x + (2.0 if net == "ca" else 8.7)
        d.box(METAL[1], gx - 0.25, cy, gx + 0.25, ty)
        d.via(gx, ty, 1, 2)
        d.wire(2, [(gx, ty), (gate_bus[net], ty)])
        d.via(gate_bus[net], ty, 2, 4)

        # source and drain strips into the middle channel
        drain = "da" if bank == "ma" else "db"
        for sx, sd in ((x + 0.15, "tail"), (x + 10.53, drain + "_top" if top else drain)):
            sy = y if top else y + PAIR_W
            d.box(METAL[1], sx - 0.25, track[sd] + (-0.25 if top else 0.25), sx + 0.25, sy)
            d.via(sx, track[sd], 1, 2)

    # well ties on tail, one n-well over the quad
    height = 2 * PAIR_W + PAIR_CHANNEL
    for tx in (x0, right_tap):
        d.place("tap", "ntap1", tx, y0, w="1u", l=f"{height:g}u")
        d.via(tx + 0.5, track["tail"], 1, 2)
    d.box(NWELL, x0 - 0.62, y0 - 0.62, x0 + width + 0.62, y0 + height + 0.62)

    x_end = x0 + width + 5.0
    for net, y in track.items():
        d.wire(2, [(x0 + 0.5, y), (x_end, y)])
    for net, x in (("db", x_end - 0.5), ("da", x_end - 2.0)):
        d.via(x, track[net], 2, 3)
        d.via(x, track[net + "_top"], 2, 3)
        d.wire(3, [(x, track[net]), (x, track[net + "_top"])])
    for net, x in gate_bus.items():
        d.wire(4, [(x, gate_track["top"]), (x, y_low)])
    return gate_bus, track, x_end


# ---------------------------------------------------------------------------
def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bgcore.py OUT.gds")
    d = Drawing()

    bus, array_top = npn_array(d, 0.0, 0.0)
    y_res = -8.0 - SEGMENT_LENGTH - 6.0
    channel = {"q3": y_res + SEGMENT_LENGTH + 5.0, "q2": y_res - 5.0, "cb": y_res - 6.5,
               "vru": y_res - 8.0, "ca": y_res - 9.5, "vss": y_res - 11.0}
    terminals, res_right = resistor_row(d, 0.0, y_res, channel)
    gate_bus, track, pair_right = input_pair(d, res_right + 6.0, y_res + 3.5, channel["ca"] - 0.5)

    # bank buses down the left side
    low = channel["vss"]
    for net, x in bus.items():
        d.wire(4, [(x, array_top), (x, low)])
    for net in ("q3", "q2"):
        xt, yt = terminals[net]
        d.wire(3, [(bus[net], yt), (xt, yt)])
        d.via(bus[net], yt, 3, 4)
    d.wire(3, [(bus["vss"], low), (res_right + 0.5, low)])
    d.via(bus["vss"], low, 3, 4)

    # ca from the bank bus to the pair, cb from R1 to the pair
    d.wire(3, [(bus["ca"], channel["ca"]), (gate_bus["ca"], channel["ca"])])
    d.via(bus["ca"], channel["ca"], 3, 4)
    d.via(gate_bus["ca"], channel["ca"], 3, 4)
    xt, yt = terminals["cb"]
    d.wire(3, [(xt, yt), (gate_bus["cb"], yt)])
    d.via(gate_bus["cb"], yt, 3, 4)

    # ports
    d.port("vss", 4, bus["vss"], low + 2.0)
    d.port("ca", 4, bus["ca"], low + 6.0)
    d.port("cb", 3, gate_bus["cb"] - 3.0, channel["cb"])
    d.port("vru", 3, *terminals["vru"])
    for k, net in enumerate(("tail", "da", "db")):
        d.port(net, 2, pair_right - 0.5 - 3.5 * k, track[net])

    # matching check
    failed = False
    pairs = [("q1", "q2", EMITTER), ("q1", "q3", EMITTER), ("r1", "r2", POLYRES), ("ma", "mb", GATPOLY)]
    for a, b, layer in pairs:
        ca, cb = d.centroid(a, layer), d.centroid(b, layer)
        dx, dy = ca[0] - cb[0], ca[1] - cb[1]
        ok = abs(dx) <= GRID and abs(dy) <= GRID
        failed |= not ok
        print(f"centroid {a} ({ca[0]:.3f}, {ca[1]:.3f}) um, {b} ({cb[0]:.3f}, {cb[1]:.3f}) um: "
              f"{'ok' if ok else 'MISMATCH'}")
    counts = {}
    for bank, _ in d.placed:
        counts[bank] = counts.get(bank, 0) + 1
    print("instances " + ", ".join(f"{k} {v}" for k, v in sorted(counts.items())))

    if failed:
        sys.exit("bgcore.py: centroids of a matched pair differ by more than one grid step")
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    d.layout.write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
