import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# BOOSTERS
# Each booster is drawn in its own area of the left column, beside the output cascode that it drives.
# name, beside, type, w (um), l (um), ng, drain, gate, source
BOOSTERS = [
    ("XBT", "XMN8", "p", 30.6, 1, 2, "btail", "VBP", "VDD"),
    ("XB1", "XMN8", "p", 10, 1, 2, "gbn", "ITRN", "btail"),
    ("XB2", "XMN8", "p", 10, 1, 2, "bdiode", "ITRP", "btail"),
    ("XB3", "XMN8", "n", 2, 4, 1, "bdiode", "bdiode", "VSS"),
    ("XB4", "XMN8", "n", 2, 4, 1, "gbn", "bdiode", "VSS"),
    ("XPT", "XMP6", "n", 4, 4, 1, "ptail", "VBN", "VSS"),
    ("XP1", "XMP6", "n", 10, 1, 2, "gbp", "foldr", "ptail"),
    ("XP2", "XMP6", "n", 10, 1, 2, "pdiode", "foldl", "ptail"),
    ("XP3", "XMP6", "p", 2, 4, 1, "pdiode", "pdiode", "VDD"),
    ("XP4", "XMP6", "p", 2, 4, 1, "gbp", "pdiode", "VDD"),
]

PORTS = ["INP", "INN", "AOUT", "ITRP", "ITRN", "VBP", "VCP", "VBN", "VCN", "VSW", "VDD", "VSS"]

# LAYERS
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
NWELL, THICKOX = (31, 0), (44, 0)
LABEL = 25  # datatype of a metal's net label

# RULES AND PITCHES (um)
DEVICE_GAP = 1.2  # between PCells in one row
TRACK = 0.3  # M2 track, M3 spine and M4 jumper width
LEVEL = 0.6  # M2 track pitch
MIN_TRACK = 0.5  # M2 track length, 0.144 um2 at TRACK
SPINE = 0.8  # M3 spine pitch
ROW_CLEAR = 0.6  # row extent to a tap
WELL_MARGIN = 1.0  # NWell beyond its taps
COLUMN_GAP = 6.0  # keeps the tail well 1.8 um from the VDD well, and nBuLay 2.2 um from it

# bars, straps and ties, from the active edge outwards
BAR = (0.66, 1.0)
STRAP = (0.68, 0.98)
BAR_CONTACT = 0.83
TIE_POLY = 0.46
TIE_CONTACT = 0.29
TIE_METAL = (0.16, 0.42)
GATE_LEVEL = 1.53  # first gate track centre


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("ota")
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        left, right, bottom, top = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        self.top.shapes(self.layer(spec)).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def cut(self, spec, x, y):
        half = 0.08 if spec == CONT else 0.095
        self.box(spec, x - half, y - half, x + half, y + half)

    def text(self, spec, name, x, y):
        self.top.shapes(self.layer(spec)).insert(db.DText(name, db.DTrans(snap(x), snap(y))))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        return cell

    def boxes(self, cell, spec):
        region = db.Region(cell.begin_shapes_rec(self.layer(spec)))
        return sorted((box.to_dtype(self.layout.dbu) for box in (polygon.bbox() for polygon in region.each())),
                      key=lambda box: box.left)


DRAW = Drawing()


# DEVICES

class Tie:
    def __init__(self, strip):
        self.strip = strip


def fingers(pattern, source, roles):
    """Strip nets and gate nets of a row of two-finger units sharing their sources.

    '.' is a dummy finger at a row end and 'd' a pair of dummy fingers; both are tied to the source."""
    strips, gates = [source], []
    for index, char in enumerate(pattern):
        if char == ".":
            gates.append(Tie(0 if index == 0 else len(strips)))
            strips.append(source)
        elif char == "d":
            gates += [Tie(len(strips)), Tie(len(strips))]
            strips += [source, source]
        else:
            gate, drain = roles[char]
            gates += [gate, gate]
            strips += [drain, source]
    return strips, gates


class Device:
    def __init__(self, name, kind, l, w, strips, gates):
        self.name, self.kind, self.l, self.w = name, kind, l, w
        self.strips, self.gates = strips, gates
        self.cell = DRAW.pcell("nmosHV" if kind == "n" else "pmosHV", l=l * 1e-6, w=w * len(gates) * 1e-6,
                               ng=len(gates))
        self.active = db.Region(self.cell.begin_shapes_rec(DRAW.layer(ACTIV))).bbox().to_dtype(DRAW.layout.dbu)
        self.poly = DRAW.boxes(self.cell, GATPOLY)
        strip_boxes = DRAW.boxes(self.cell, METAL1)
        if len(self.poly) != len(gates) or len(strip_boxes) != len(strips):
            raise RuntimeError(f"{name}: the PCell has {len(self.poly)} gates and {len(strip_boxes)} strips")
        self.strip_x = [box.center().x for box in strip_boxes]
        self.width = self.active.width()


def mos(name, kind, l, w, pattern, source, roles):
    return Device(name, kind, l, w, *fingers(pattern, source, roles))


# ROWS

class Row:
    """Devices side by side on one active baseline, with their M2 tracks and gate tracks.

    Source and drain tracks lie over the active where it is tall enough, else above it with the strips
    drawn up to them. Gates of one net join in a poly bar below the active (above for nets in top), and
    the bar's strap drops onto a gate track of its own."""

    def __init__(self, devices, kind, top=(), order=(), zone_at=None):
        self.devices, self.kind, self.top_nets = devices, kind, set(top)
        offset = 0.0
        self.offsets = []
        for device in devices:
            self.offsets.append(offset)
            offset += device.width + DEVICE_GAP
        self.width = offset - DEVICE_GAP

        nets = [net for device in devices for net in device.strips]
        self.sd_nets = list(dict.fromkeys([*[net for net in order if net in nets], *nets]))
        gate_nets = [net for device in devices for net in device.gates if isinstance(net, str)]
        gate_nets = list(dict.fromkeys(gate_nets))
        self.bottom_nets = [net for net in gate_nets if net not in self.top_nets]
        self.top_gate_nets = [net for net in gate_nets if net in self.top_nets]

        count = len(self.sd_nets)
        lowest = min(device.w for device in devices)
        self.tallest = max(device.w for device in devices)
        if zone_at is None and lowest >= LEVEL * (count + 1):
            self.levels = {net: snap(lowest * (k + 1) / (count + 1)) for k, net in enumerate(self.sd_nets)}
            self.strip_top = None
        else:
            first = (zone_at if zone_at is not None else self.tallest) + 0.45
            self.levels = {net: first + LEVEL * k for k, net in enumerate(self.sd_nets)}
            self.strip_top = first + LEVEL * (count - 1) + 0.3

        self.bottom_levels = {net: -(GATE_LEVEL + LEVEL * k) for k, net in enumerate(self.bottom_nets)}
        self.top_levels = {net: self.tallest + GATE_LEVEL + LEVEL * k for k, net in enumerate(self.top_gate_nets)}
        if self.top_gate_nets and lowest != self.tallest:
            raise RuntimeError("a row with top bars needs devices of one width")

        below = [-0.46 if kind == "n" else -0.62]
        if self.bottom_levels:
            below.append(min(self.bottom_levels.values()) - 0.15)
        above = [self.tallest + (0.18 if kind == "n" else 0.62)]
        if self.strip_top is not None:
            above.append(self.strip_top)
        if self.top_levels:
            above.append(max(self.top_levels.values()) + 0.15)
        self.below, self.above = -min(below), max(above)
        self.height = self.below + self.above

    def draw(self, x, y, column):
        """y is the bottom of the row's extent."""
        self.y0 = y + self.below
        for device, offset in zip(self.devices, self.offsets):
            self.draw_device(device, x + offset, self.y0, column)

    def draw_device(self, device, x, base, column):
        DRAW.place(device.cell, x, base)
        strips = [x + sx for sx in device.strip_x]

        # strips up to tracks above the active
        if self.strip_top is not None:
            for sx in strips:
                DRAW.box(METAL1, sx - 0.08, base + device.w - 0.01, sx + 0.08, base + self.strip_top)

        # pads and vias onto the source and drain tracks
        for sx, net in zip(strips, device.strips):
            ty = base + self.levels[net]
            DRAW.box(METAL1, sx - 0.145, ty - 0.145, sx + 0.145, ty + 0.145)
            DRAW.cut(VIA1, sx, ty)
            column.track(net, ty, sx)

        # dummy gates tied to a strip
        for finger, gate in zip(device.poly, device.gates):
            if not isinstance(gate, Tie):
                continue
            left, right = x + finger.left, x + finger.right
            centre = (left + right) / 2
            sx = strips[gate.strip]
            DRAW.box(GATPOLY, left, base - TIE_POLY, right, base)
            DRAW.cut(CONT, centre, base - TIE_CONTACT)
            DRAW.box(METAL1, min(sx - 0.08, centre - 0.13), base - TIE_METAL[1],
                     max(sx + 0.08, centre + 0.13), base - TIE_METAL[0])
            DRAW.box(METAL1, sx - 0.08, base - TIE_METAL[1], sx + 0.08, base + 0.01)

        # gate bars, straps and their drops onto gate tracks
        for net in dict.fromkeys(gate for gate in device.gates if isinstance(gate, str)):
            fingers_of = [finger for finger, gate in zip(device.poly, device.gates) if gate == net]
            on_top = net in self.top_nets
            sign, edge = (1, base + device.w) if on_top else (-1, base)
            left, right = x + fingers_of[0].left, x + fingers_of[-1].right
            DRAW.box(GATPOLY, left, edge + sign * BAR[0], right, edge + sign * BAR[1])
            centres = []
            for finger in fingers_of:
                centre = x + finger.center().x
                centres.append(centre)
                DRAW.box(GATPOLY, x + finger.left, edge, x + finger.right, edge + sign * BAR[0])
                DRAW.cut(CONT, centre, edge + sign * BAR_CONTACT)
            DRAW.box(METAL1, centres[0] - 0.13, edge + sign * STRAP[0], centres[-1] + 0.13, edge + sign * STRAP[1])
            column.strap(net, centres[0] - 0.13, centres[-1] + 0.13, edge + sign * BAR_CONTACT)

            level = self.top_levels[net] if on_top else self.bottom_levels[net]
            ty = self.y0 + level
            drop = snap((centres[0] + centres[-1]) / 2)
            drop = min(centres, key=lambda centre: abs(centre - drop)) if len(centres) > 1 else drop
            DRAW.box(METAL1, drop - 0.15, edge + sign * STRAP[0], drop + 0.15, ty + sign * 0.15)
            DRAW.cut(VIA1, drop, ty)
            column.track(net, ty, drop)


# TAPS

class Tap:
    def __init__(self, kind, net, width):
        self.kind, self.net = kind, net
        self.length = 1.0 if kind == "n" else 0.3  # an ntap 1 um long keeps its nBuLay at NBL.a
        self.cell = DRAW.pcell("ntap1" if kind == "n" else "ptap1", w=snap(width) * 1e-6, l=self.length * 1e-6)
        self.height = self.length + 2 * 0.24

    def draw(self, x, y, column):
        base = y + 0.24
        DRAW.place(self.cell, x, base)
        metal = DRAW.boxes(self.cell, METAL1)[0]
        column.strap(self.net, x + metal.left, x + metal.right, base + self.length / 2)


class Gap:
    def __init__(self, height):
        self.height = height

    def draw(self, x, y, column):
        pass


# COLUMNS

class Column:
    """A stack of rows and taps, with vertical M3 spines at fixed x over it."""

    def __init__(self, items, width, x):
        self.items, self.width, self.x = items, width, x
        self.tracks = {}  # (net, y): [x0, x1]
        self.straps = []  # (net, x0, x1, y), M1
        self.spines = []  # [net, x, y0, y1]
        self.extent = {}

    def track(self, net, y, x):
        key = (net, round(y, 3))
        span = self.tracks.setdefault(key, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def strap(self, net, x0, x1, y):
        self.straps.append((net, x0, x1, y))

    def height(self):
        return sum(item.height + (0.0 if isinstance(item, Gap) else 2 * ROW_CLEAR) for item in self.items)

    def draw(self, y):
        self.y0 = y
        for item in self.items:
            offset = (self.width - item.width) / 2 if isinstance(item, Row) else 0.0
            top = y + ROW_CLEAR if not isinstance(item, Gap) else y
            item.draw(self.x + offset, top, self)
            self.extent[id(item)] = (top, top + item.height)
            y = top + item.height + (ROW_CLEAR if not isinstance(item, Gap) else 0.0)
        self.y1 = y

    def span(self, first, last):
        """y range of the items from first to last, both included."""
        return self.extent[id(first)][0], self.extent[id(last)][1]

    def add_spines(self, pairs, centre):
        for k, pair in enumerate(pairs):
            for sign, net in zip((-1, 1), pair):
                if net:
                    self.spines.append([net, snap(self.x + centre + sign * (SPINE / 2 + SPINE * k)), None, None])

    def route(self):
        # tracks reach every spine of their net
        for (net, y), span in self.tracks.items():
            for spine in self.spines:
                if spine[0] == net:
                    span[0], span[1] = min(span[0], spine[1]), max(span[1], spine[1])
            # a track that meets one spine alone is padded to Metal2's least area (M2.d)
            pad = max(0.2, (MIN_TRACK - (span[1] - span[0])) / 2)
            DRAW.box(METAL2, span[0] - pad, y - TRACK / 2, span[1] + pad, y + TRACK / 2)

        for spine in self.spines:
            net, x = spine[0], spine[1]
            ys = []
            for (track_net, y), span in self.tracks.items():
                if track_net == net and span[0] - 0.05 <= x <= span[1] + 0.05:
                    DRAW.cut(VIA2, x, y)
                    ys.append(y)
            for strap_net, x0, x1, y in self.straps:
                if strap_net == net and x0 + 0.15 <= x <= x1 - 0.15:
                    DRAW.cut(VIA1, x, y)
                    DRAW.box(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
                    DRAW.cut(VIA2, x, y)
                    ys.append(y)
            if not ys:
                raise RuntimeError(f"spine {net} at x = {x:.2f} meets nothing of its net")
            spine[2], spine[3] = min(ys), max(ys)

    def draw_spines(self):
        for net, x, y0, y1 in self.spines:
            DRAW.box(METAL3, x - TRACK / 2, y0 - 0.25, x + TRACK / 2, y1 + 0.25)


def jumpers(left, right):
    """An M4 jumper at its own height joins the first spines of a net in the two columns."""
    wanted = []
    for net in dict.fromkeys(spine[0] for spine in left.spines):
        a = next((spine for spine in left.spines if spine[0] == net), None)
        b = next((spine for spine in right.spines if spine[0] == net), None)
        if a is None or b is None:
            continue
        low, high = max(a[2], b[2]), min(a[3], b[3])
        wanted.append(((low + high) / 2, net, a, b))
    taken = []
    for y, net, a, b in sorted(wanted):
        while any(abs(y - other) < 1.0 for other in taken):
            y += 0.2
        y = snap(y)
        taken.append(y)
        for spine in (a, b):
            spine[2], spine[3] = min(spine[2], y), max(spine[3], y)
            DRAW.cut(VIA3, spine[1], y)
        DRAW.box(METAL4, a[1] - 0.15, y - TRACK / 2, b[1] + 0.15, y + TRACK / 2)


# CORE DEVICES

# PMOS pair: ABBA over BAAB, with the current switch at the far end of both rows
PAIR = {"A": ("INP", "ITRP"), "B": ("INN", "ITRN"), "W": ("VSW", "swd")}
pair_upper = Row([mos("XM12a", "p", 0.5, 20, ".AAABBBBBBAAAWWW.", "tail", PAIR)], "p", top=["INN"],
                 order=["ITRP", "tail", "swd", "ITRN"])
pair_lower = Row([mos("XM12b", "p", 0.5, 20, ".BBBAAAAAABBBWWW.", "tail", PAIR)], "p", top=["INN"],
                 order=["ITRP", "tail", "swd", "ITRN"])

# NMOS pair: ten fingers a side can't be split evenly over two rows, so one row holds both sides
# with equal centroids about a dummy pair in the middle
NPAIR = {"A": ("INP", "foldl"), "B": ("INN", "foldr")}
npair = Row([mos("XM34", "n", 1, 20, ".ABBABdAABAB.", "ntail", NPAIR)], "n", top=["INN"],
            order=["foldl", "ntail", "foldr"])

# top sources and the tail source, one gate, interdigitated with the tail at both ends;
# the output cascode and its drain guard sit at the left end, next to the top booster
TOP = {"A": ("VBP", "foldl"), "B": ("VBP", "foldr"), "T": ("VBP", "tail_c")}
OUT = {"P": ("gbp", "pguard"), "G": ("VCN", "AOUT"), "N": ("gbn", "nguard"), "H": ("VCP", "AOUT")}
top_upper = Row([mos("XMP6", "p", 0.6, 20, "PPPPPP", "foldr", OUT),
                 mos("XMP34a", "p", 1, 23, ".TTTTTABBAABBAABBAABBAABBATTTTT.", "VDD", TOP)], "p",
                order=["foldl", "VDD", "pguard", "tail_c", "foldr"])
top_lower = Row([mos("XMP11", "p", 0.4, 10, "GGGG", "pguard", OUT),
                 mos("XMP34b", "p", 1, 23, ".TTTTTBAABBAABBAABBAABBAABTTTTT.", "VDD", TOP)], "p",
                order=["foldl", "VDD", "pguard", "AOUT", "tail_c", "foldr"])

# top cascode and tail cascode, half of each in either row
CASCODE = {"C": ("VCP", "mirror"), "T": ("VCP", "tail")}
cascode_upper = Row([mos("XMP5a", "p", 2, 20, "CCCCCCCCCC", "foldl", CASCODE),
                     mos("XMTCa", "p", 2, 20, "TTTTTTTTTT", "tail_c", CASCODE)], "p")
cascode_lower = Row([mos("XMP5b", "p", 2, 20, "CCCCCCCCCC", "foldl", CASCODE),
                     mos("XMTCb", "p", 2, 20, "TTTTTTTTTT", "tail_c", CASCODE)], "p")

# bottom mirror, interdigitated in two rows
MIRROR = {"A": ("mirror", "ITRP"), "B": ("mirror", "ITRN")}
mirror_upper = Row([mos("XMN56a", "n", 2, 20, ".ABABABABABABABA.", "VSS", MIRROR)], "n",
                   order=["ITRP", "VSS", "ITRN"])
mirror_lower = Row([mos("XMN56b", "n", 2, 20, ".BABABABABABABAB.", "VSS", MIRROR)], "n",
                   order=["ITRP", "VSS", "ITRN"])

# both bottom cascodes under the mirror, the output cascode at the left end next to the bottom
# booster, then its drain guard and the nested mirror
NEST = {"A": ("swd", "swd"), "B": ("swd", "ntail"), "C": ("VCN", "mirror")}
nest = Row([mos("XMN8", "n", 0.8, 20, "NNNN", "ITRN", OUT), mos("XMN11", "n", 0.45, 10, "HH", "nguard", OUT),
            mos("XMN910", "n", 2, 10, "ABBA", "VSS", NEST), mos("XMN7", "n", 2, 20, "CCCCCCCCCC", "ITRP", NEST)], "n")


# BOOSTER DEVICES

def booster_row(beside, kind):
    devices = []
    for name, near, device_kind, w, l, ng, drain, gate, source in BOOSTERS:
        if near != beside or device_kind != kind:
            continue
        strips = [source, drain] + [source, drain] * ((ng - 1) // 2) + ([source] if ng % 2 == 0 else [])
        devices.append(Device(name, kind, l, w / ng, strips[:ng + 1], [gate] * ng))
    short = max((device.w for device in devices if device.w <= 6), default=0)
    return Row(devices, kind, zone_at=short)


bottom_booster_p = booster_row("XMN8", "p")
bottom_booster_n = booster_row("XMN8", "n")
top_booster_n = booster_row("XMP6", "n")
top_booster_p = booster_row("XMP6", "p")


# FLOORPLAN
# Left: both input pairs between the two boosters. Right: the wide sources, cascodes and mirrors,
# in rows centred on the column so that the matched spines fall on its axis.

def taps(kind, net, rows, width):
    items = []
    for row in rows:
        items += [Tap(kind, net, width), row]
    return items + [Tap(kind, net, width)]


left_rows = [bottom_booster_p, bottom_booster_n, npair, pair_lower, pair_upper, top_booster_n, top_booster_p]
left_width = snap(max(row.width for row in left_rows) + 2.0)
right_rows = [nest, mirror_lower, mirror_upper, cascode_lower, cascode_upper, top_lower, top_upper]
right_width = snap(max(row.width for row in right_rows) + 2.0)

bottom_vdd = taps("n", "VDD", [bottom_booster_p], left_width)
tail_section = taps("n", "tail", [pair_lower, pair_upper], left_width)
left_vdd = taps("n", "VDD", [top_booster_p], left_width)
left = Column(bottom_vdd + [Gap(2.0)] + taps("p", "VSS", [bottom_booster_n, npair], left_width) + [Gap(2.0)]
              + tail_section + [Gap(2.0)] + taps("p", "VSS", [top_booster_n], left_width) + [Gap(2.0)] + left_vdd,
              left_width, 0.0)

right_vdd = taps("n", "VDD", [cascode_lower, cascode_upper, top_lower, top_upper], right_width)
right = Column(taps("p", "VSS", [nest, mirror_lower, mirror_upper], right_width) + [Gap(2.0)] + right_vdd,
               right_width, left_width + COLUMN_GAP)

# the top booster goes level with XMP6, and the spare height of the left column lies below it
left.items.insert(left.items.index(tail_section[-1]) + 1, Gap(max(0.0, right.height() - left.height())))
left.draw(0.0)
right.draw(0.0)

# SPINES
# Matched nets take spines mirrored about the column axis.
left.add_spines([("INP", "INN"), ("ITRP", "ITRN"), ("foldl", "foldr"), ("tail", "ntail"), ("VSW", "swd"),
                 ("VBP", "VBN"), ("gbn", "gbp"), ("btail", "ptail"), ("bdiode", "pdiode"),
                 ("VSS", "VDD"), ("VDD", "VSS")], left_width / 2)
right.add_spines([("foldl", "foldr"), ("ITRP", "ITRN"), ("tail_c", "mirror"), ("VBP", "VCP"), ("tail", "VCN"),
                  ("swd", "ntail"), ("gbn", "gbp"), ("AOUT", "pguard"), ("VSS", "VDD"), ("VDD", "VSS")],
                 right_width / 2)
left.route()
right.route()
jumpers(left, right)
left.draw_spines()
right.draw_spines()

# WELLS AND THICK OXIDE

def well(column, first, last):
    y0, y1 = column.span(first, last)
    return db.DBox(column.x - WELL_MARGIN, y0 + 0.24 - WELL_MARGIN, column.x + column.width + WELL_MARGIN,
                   y1 - 0.24 + WELL_MARGIN)


vdd_left = well(left, left_vdd[0], left_vdd[-1])
vdd_right = well(right, right_vdd[0], right_vdd[-1])
bridge = db.DBox(vdd_left.right, vdd_left.bottom, vdd_right.left, vdd_left.top)
wells = [vdd_left, vdd_right, bridge, well(left, bottom_vdd[0], bottom_vdd[-1]),
         well(left, tail_section[0], tail_section[-1])]
for box in wells:
    DRAW.box(NWELL, box.left, box.bottom, box.right, box.top)

outline = DRAW.top.dbbox()
DRAW.box(THICKOX, outline.left - 0.5, outline.bottom - 0.5, outline.right + 0.5, outline.top + 0.5)

# PORT LABELS

for port in PORTS:
    spine = next(spine for column in (left, right) for spine in column.spines if spine[0] == port)
    DRAW.text((METAL3[0], LABEL), port, spine[1], (spine[2] + spine[3]) / 2)

if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    DRAW.layout.write(target)
    box = DRAW.top.dbbox()
    print(f"ota: {box.width():.2f} x {box.height():.2f} um")
