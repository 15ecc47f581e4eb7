"""Layout of the converter core (evic and trim_dac) as one cell, built from the kit's PCells.

Run with $PYTHON_EXE and KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:
    layout/converter.py OUT.gds
"""

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT, "python"))
sys.path.insert(0, os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}

# heights from the bottom of a row's supply rail, in um
RAIL = 1.0
ACTIVE = 1.8
ACTIVE_BAR = 2.2

# wiring
PAD = 0.4
VIA = 0.19
STUB_WIDTH = 0.4
STUB_PITCH = 0.65
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.62
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.7
GAP = 1.0
RING = 1.1
SUPPLY = (-3.5, -1.5)

CAP = 25.5
PORTS = ["vdd", "vss", "vc", "code3", "code2", "code1", "code0", "ib", "iexp", "i0"]

# dac unit sources: 5 x 5 core inside a ring of dummies; each group's positions sum to the centre
DAC_MAP = [
    "3 2 D 1 3",
    "D B 3 B B",
    "2 3 0 3 2",
    "B D 3 D D",
    "3 1 B 2 3",
]
DAC_OUTPUT = {"B": "ndac", "0": "bit0", "1": "bit1", "2": "bit2", "3": "bit3"}


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("converter")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.variants = {}
        self.dry = False

    def box(self, layer, x1, y1, x2, y2):
        if self.dry:
            return
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, x1, y1, x2, y2):
        self.box("m3pin", x1, y1, x2, y2)
        self.top.shapes(self.index["m3pin"]).insert(db.DText(name, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))

    def pcell(self, name, params, x, y):
        """Place a kit PCell; each set of parameters is generated once."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.variants[key]
        if self.dry:
            return cell
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def pins(self, cell, layer):
        return [shape.dbox for shape in cell.shapes(self.layout.layer(*layer)).each()]

    def stack(self, x, y, bottom, top):
        for level in range(bottom, top + 1):
            self.square(f"m{level}", x, y, PAD)
            if level < top:
                self.square(f"via{level}", x, y, VIA)


def middle_first(items):
    middle = (len(items) - 1) / 2
    return [item for _, item in sorted((abs(index - middle), item) for index, item in enumerate(items))]


class Mos:
    """A kit transistor with a gate bar above, a drain bar above that, and its sources on a bar or the rail.

    Its terminals are returned as stubs (net, candidate x positions, y) for the row's channel.
    """

    def __init__(self, name, kind, width, length, fingers, drain, gate, source, dummy=False):
        self.name = name
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.nets = {"d": drain, "g": gate, "s": source}
        self.dummy = dummy
        self.joined = set()
        self.active = ACTIVE
        self.pitch = length + 0.38
        self.extent = fingers * self.pitch + 0.30

    def strip(self, index):
        return 0.15 + index * self.pitch

    def height(self):
        return self.active + self.width + 1.3

    def terminals(self, rail):
        if self.dummy:
            return {}
        return {key: net for key, net in self.nets.items()
                if key not in self.joined and not (key == "s" and net == rail)}

    def draw(self, drawing, x, base, rail):
        bottom = base + self.active
        top = bottom + self.width
        drawing.pcell("pmosHV" if self.kind == "p" else "nmosHV",
                      {"w": f"{self.width * self.fingers:.3f}u", "l": f"{self.length:.3f}u", "ng": f"{self.fingers}"},
                      x, bottom)
        wired = self.terminals(rail)
        sources = list(range(0, self.fingers + 1, 2))
        drains = list(range(1, self.fingers + 1, 2))
        stubs = []

        def to_rail(strips):
            for i in strips:
                drawing.box("m1", x + self.strip(i) - 0.08, base + RAIL - 0.1, x + self.strip(i) + 0.08, bottom + 0.2)

        # gate bar, contacted on the left
        for finger in range(self.fingers):
            left = x + 0.34 + finger * self.pitch
            drawing.box("poly", left, top, left + self.length, top + 0.60)
        drawing.box("poly", x - 0.75, top + 0.30, x + self.extent - 0.34, top + 0.60)
        drawing.square("cont", x - 0.60, top + 0.45, 0.16)
        drawing.box("m1", x - 0.80, top + 0.25, x - 0.40, top + 0.65)
        if self.dummy:
            drawing.box("m1", x - 0.80, base + RAIL - 0.1, x - 0.40, top + 0.65)
        else:
            stubs.append((self.nets["g"], [x - 0.60], top + 0.45))

        # drains
        if self.dummy:
            to_rail(drains)
        elif "d" in wired:
            for i in drains:
                drawing.box("m1", x + self.strip(i) - 0.08, top - 0.2, x + self.strip(i) + 0.08, top + 1.1)
            drawing.box("m1", x + self.strip(drains[0]) - 0.2, top + 0.9, x + self.strip(drains[-1]) + 0.2, top + 1.3)
            stubs.append((self.nets["d"], [x + self.strip(i) for i in middle_first(drains)], top + 1.1))

        # sources
        if self.dummy or self.nets["s"] == rail:
            to_rail(sources)
        elif "s" in wired:
            for i in sources:
                drawing.box("m1", x + self.strip(i) - 0.08, bottom - 0.7, x + self.strip(i) + 0.08, bottom + 0.2)
            drawing.box("m1", x + self.strip(sources[0]) - 0.2, bottom - 0.9, x + self.strip(sources[-1]) + 0.2,
                        bottom - 0.5)
            stubs.append((self.nets["s"], [x + self.strip(i) for i in middle_first(sources)], bottom - 0.7))
        else:
            # a cascode's source meets its unit source's drain strip, 1.2 um to the left
            middle = bottom + self.width / 2
            drawing.box("m1", x - 1.43, middle - 0.15, x + self.strip(0) + 0.08, middle + 0.15)
        return stubs


class Resistor:
    """A bent rppd; with an even number of legs both ends sit at its foot."""

    def __init__(self, name, length, bends, ends):
        self.name = name
        self.length = length
        self.bends = bends
        self.ends = ends
        self.extent = (bends + 1) * 0.68 - 0.18

    def height(self):
        return RAIL + 1.5 + self.length + 1.2

    def terminals(self, rail):
        return dict(enumerate(self.ends))

    def draw(self, drawing, x, base, rail):
        y = base + RAIL + 1.5
        cell = drawing.pcell("rppd", {"w": "0.5u", "l": f"{self.length:.3f}u", "b": f"{self.bends}"}, x, y)
        pins = sorted(drawing.pins(cell, (8, 2)), key=lambda box: box.left)
        return [(net, [x + pin.center().x], y + pin.center().y) for net, pin in zip(self.ends, pins)]


class Row:
    """Devices on one supply rail, with a wiring channel above them."""

    def __init__(self, name, kind, parts, group=None):
        self.name = name
        self.kind = kind
        self.parts = parts
        self.group = group
        self.rail = "vdd" if kind == "p" else "vss"
        self.slots = []
        self.width = 0.0

    def place(self):
        cursor = 0.0
        for part in self.parts:
            if isinstance(part, Resistor):
                x = cursor + 0.5
                self.slots.append((part, x))
                cursor = x + part.extent + GAP
            elif isinstance(part, tuple):
                unit, cascode = part
                x = cursor + 0.85
                self.slots += [(unit, x), (cascode, x + unit.extent + 1.2)]
                cursor = x + unit.extent + 1.2 + cascode.extent + GAP
            else:
                x = cursor + 0.85
                self.slots.append((part, x))
                cursor = x + part.extent + GAP
        self.width = cursor

        # a source bar between the devices and the rail needs more room
        bars = [part for part, _ in self.slots if isinstance(part, Mos) and "s" in part.terminals(self.rail)]
        for part, _ in self.slots:
            part.active = ACTIVE_BAR if bars else ACTIVE

    def nets(self):
        return {net for part, _ in self.slots for net in part.terminals(self.rail).values()}

    def height(self):
        return max(part.height() for part, _ in self.slots)

    def inside(self):
        """Heights of the tracks that fit over the devices, clear of the source and gate pads."""
        devices = [part for part, _ in self.slots if isinstance(part, Mos) and not part.dummy]
        if not devices or any(isinstance(part, Resistor) for part, _ in self.slots):
            return []
        low = devices[0].active - 0.25 + TRACK_WIDTH / 2
        high = devices[0].active + min(part.width for part in devices) - TRACK_WIDTH / 2
        count = int((high - low) / TRACK_PITCH + 1e-6) + 1 if high >= low else 0
        return [low + index * TRACK_PITCH for index in range(count)]


def dummy(kind, width, length):
    rail = "vdd" if kind == "p" else "vss"
    return Mos("dummy", kind, width, length, 1, rail, rail, rail, dummy=True)


def interleave(pattern, devices, kind, width, length, ends=True):
    """Single fingers in the order of the pattern's letters, with a dummy at each end."""
    parts = [Mos(*devices[letter][:1], kind, width, length, 1, *devices[letter][1:]) for letter in pattern]
    return [dummy(kind, width, length)] + parts + [dummy(kind, width, length)] if ends else parts


def dac_rows():
    grid = [["D"] * 7] + [["D"] + line.split() + ["D"] for line in DAC_MAP] + [["D"] * 7]
    counts = {}
    rows = []
    for number, letters in enumerate(reversed(grid)):
        parts = []
        for letter in letters:
            if letter == "D":
                parts.append((dummy("p", 1.0, 4.0), dummy("p", 1.0, 1.0)))
                continue
            index = counts[letter] = counts.get(letter, -1) + 1
            tag = "base" if letter == "B" else f"b{letter}u"
            node = f"s_{tag}{index}"
            unit = Mos(f"xp{tag}{index}", "p", 1.0, 4.0, 1, node, "ib", "vdd")
            cascode = Mos(f"xc{tag}{index}", "p", 1.0, 1.0, 1, DAC_OUTPUT[letter], "pcas", node)
            unit.joined.add("d")
            cascode.joined.add("s")
            parts.append((unit, cascode))
        rows.append(Row(f"dac{number}", "p", parts, group="dac" if number < len(grid) - 1 else None))
    return rows


def floorplan():
    rows = []

    # nmos block, bottom up
    rows.append(Row("resistors", "n", [
        Resistor("xrgate", 9.29, 47, ["vc", "gate"]),
        Resistor("xrlead", 9.15, 9, ["lead", "vss"]),
    ]))
    rows.append(Row("composite", "n", [
        Mos("xm1", "n", 4.0, 16.0, 2, "drain", "gate", "y"),
        Mos("xnshunt", "n", 1.6, 4.0, 1, "y", "shunt", "vss"),
        Mos("xnclampref", "n", 5.5, 4.0, 1, "sense", "ndac", "vss"),
        Mos("xnclamp", "n", 2.0, 1.0, 1, "gate", "sense", "vss"),
        Mos("xnbuf", "n", 2.0, 1.0, 1, "vdd", "gate", "buf"),
        Mos("xnbufsink", "n", 2.0, 4.0, 1, "buf", "ndac", "vss"),
    ]))
    rows.append(Row("sink", "n", [
        dummy("n", 5.0, 4.0),
        Mos("xnsink", "n", 5.0, 4.0, 4, "y", "sinkref", "vss"),
        Mos("xnsinkref", "n", 5.0, 4.0, 1, "sinkref", "sinkref", "vss"),
        Mos("xnsink", "n", 5.0, 4.0, 4, "y", "sinkref", "vss"),
        dummy("n", 5.0, 4.0),
    ]))

    # xm2 and its five-fold replica: two of twelve fingers, centred
    level = {"R": ("xnreflow", "level", "level", "vss"), "M": ("xm2", "iexp", "y", "vss")}
    for index, pattern in enumerate(("RRRR", "RMMR", "RRRR")):
        rows.append(Row(f"level{index}", "n", interleave(pattern, level, "n", 2.0, 8.0), group="level"))

    follower = {"F": ("xnfollow", "shunt", "bias", "y"), "H": ("xnrefhigh", "bias", "bias", "level")}
    cascode = {"R": ("xncasref", "casref", "casref", "vss"), "C": ("xncas", "pcas", "casref", "vss")}
    rows.append(Row("follower", "n", interleave("FH", follower, "n", 8.0, 2.0)
                    + interleave("RC", cascode, "n", 2.0, 4.0)))
    mirror = {"A": ("xnsum", "ndac", "ndac", "vss"), "B": ("xncopy", "pdac", "ndac", "vss")}
    rows.append(Row("dac_sink", "n", interleave("ABBA", mirror, "n", 2.0, 4.0) + [
        Mos("xsw0", "n", 1.0, 1.0, 1, "bit0", "code0", "ndac"),
        Mos("xsw1", "n", 1.0, 1.0, 1, "bit1", "code1", "ndac"),
        Mos("xsw2", "n", 2.0, 1.0, 1, "bit2", "code2", "ndac"),
        Mos("xsw3", "n", 4.0, 1.0, 1, "bit3", "code3", "ndac"),
    ]))

    # pmos block
    drain = {"A": ("xpdiode", "drain", "drain", "vdd"), "B": ("xpout", "iexp", "drain", "vdd")}
    rows.append(Row("drain_mirror", "p", [dummy("p", 15.0, 2.0)]
                    + interleave("ABBA", drain, "p", 15.0, 2.0, ends=False)
                    + [Mos("xpsink", "p", 6.75, 2.0, 1, "sinkref", "drain", "vdd"),
                       Mos("xpclamp", "p", 7.5, 2.0, 1, "sense", "drain", "vdd")]
                    + interleave("ABBA", drain, "p", 15.0, 2.0, ends=False)
                    + [dummy("p", 15.0, 2.0)]
                    + interleave("O", {"O": ("xpoffset", "drain", "ib", "vdd")}, "p", 1.2, 4.0)))
    output = {"A": ("xpdac", "pdac", "pdac", "vdd"), "B": ("xpiout", "iexp", "pdac", "vdd"),
              "C": ("xpi0", "i0", "pdac", "vdd")}
    rows.append(Row("dac_mirror", "p", interleave("ABCCBAABCCBA", output, "p", 2.0, 2.0)))
    halves = {"F": ("xpfollow", "shunt", "pdac", "vdd"), "R": ("xpref", "bias", "pdac", "vdd")}
    rows.append(Row("follower_source", "p", interleave("FRRF", halves, "p", 2.0, 2.0) + [
        Mos("xpcasref", "p", 1.0, 4.0, 4, "casref", "ib", "vdd"),
        Mos("xpcas", "p", 1.0, 6.0, 1, "pcas", "pcas", "vdd"),
    ]))
    for half in ("a", "b"):
        rows.append(Row(f"reference_{half}", "p", [Mos("xpref", "p", 1.0, 4.0, 16, "ib", "ib", "vdd")]))
    rows.extend(dac_rows())
    return rows


def left_edge(intervals):
    """Channel tracks for (net, low, high) intervals, each on the lowest track that is free."""
    ends = []
    tracks = {}
    for net, low, high in sorted(intervals, key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if end + 0.6 < low:
                ends[index] = high
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks, len(ends)


def tie(drawing, kind, x1, y1, x2, y2):
    """A contacted substrate (kind n) or well (kind p) tie; Metal1 is left to the caller."""
    drawing.box("activ", x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    start, end = (x1, x2) if horizontal else (y1, y2)
    middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    position = start + 0.15
    while position + 0.16 < end - 0.1:
        if horizontal:
            drawing.box("cont", position, middle - 0.08, position + 0.16, middle + 0.08)
        else:
            drawing.box("cont", middle - 0.08, position, middle + 0.08, position + 0.16)
        position += 0.36
    if kind == "n":
        drawing.box("psd", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def rail(drawing, row, base, right):
    drawing.box("m1", SUPPLY[0], base, right, base + RAIL)
    tie(drawing, row.kind, 0.3, base + 0.27, row.width, base + 0.73)

    # tie to the supply strap
    drawing.box("m2", SUPPLY[0], base + 0.1, SUPPLY[1], base + RAIL - 0.1)
    drawing.box("m3", SUPPLY[0], base, SUPPLY[1], base + RAIL)
    via = SUPPLY[0] + 0.3
    while via + VIA < SUPPLY[1] - 0.2:
        for layer in ("via1", "via2"):
            drawing.box(layer, via, base + 0.405, via + VIA, base + 0.595)
        via += 0.5


def guard_ring(drawing, kind, x1, y1, x2, y2):
    """Tie ring whose inner edge is the box x1, y1, x2, y2."""
    sides = [(x1 - 0.5, y1 - 0.5, x2 + 0.5, y1), (x1 - 0.5, y2, x2 + 0.5, y2 + 0.5),
             (x1 - 0.5, y1, x1, y2), (x2, y1, x2 + 0.5, y2)]
    for side in sides:
        tie(drawing, kind, *side)
        drawing.box("m1", side[0] - 0.05, side[1] - 0.05, side[2] + 0.05, side[3] + 0.05)


def build(path):
    drawing = Drawing()
    rows = floorplan()
    for row in rows:
        row.place()

    # trunks: nets that leave their row and the ports; the capacitor plates keep their own columns,
    # the others share a column where their rows do not overlap
    net_rows = {}
    for index, row in enumerate(rows):
        for net in row.nets():
            net_rows.setdefault(net, []).append(index)
    # vdd reaches the nmos block only at the clamp buffer's drain, and its trunk meets the
    # first pmos rail
    plates = ["vss", "lead", "shunt", "buf", "sense"]
    fixed = plates + ["vdd"] * ("vdd" in net_rows)
    shared = [(min(net_rows[net]), max(net_rows[net]), net) for net in sorted(net_rows)
              if (len(net_rows[net]) > 1 or net in PORTS) and net not in fixed]
    columns = {net: index for index, net in enumerate(fixed)}
    last = []
    for low, high, net in sorted(shared):
        free = [index for index, end in enumerate(last) if end < low]
        column = free[0] if free else len(last)
        if free:
            last[column] = high
        else:
            last.append(high)
        columns[net] = len(fixed) + column
    width = max(row.width for row in rows)
    right = width + 2.0
    trunk_x = {net: right + column * TRUNK_PITCH for net, column in columns.items()}
    joins = {net: [] for net in trunk_x}

    # channel of each row, from its stubs; rows of one matched group get the same pitch
    for row in rows:
        drawing.dry = True
        stubs = [stub for part, x in row.slots for stub in part.draw(drawing, x, 0.0, row.rail)]
        drawing.dry = False
        row.stubs = []
        for net, candidates, y in stubs:
            free = [x for x in candidates if all(abs(x - other) >= STUB_PITCH for _, other, _ in row.stubs)]
            if not free:
                raise RuntimeError(f"no room for a stub of {net} in row {row.name}")
            row.stubs.append((net, free[0], y))
        row.intervals = []
        for net in sorted({net for net, _, _ in row.stubs}):
            xs = [x for other, x, _ in row.stubs if other == net]
            high = trunk_x[net] if net in trunk_x else max(xs)
            row.intervals.append((net, min(xs) - PAD / 2, high + PAD / 2))
        row.tracks, count = left_edge(row.intervals)
        row.inner = row.inside()
        row.count = max(0, count - len(row.inner))
    for group in {row.group for row in rows if row.group}:
        count = max(row.count for row in rows if row.group == group)
        for row in rows:
            if row.group == group:
                row.count = count

    # rows, bottom up
    base = 0.0
    spans = {}
    for row in rows:
        if row.kind == "p" and "p" not in spans:
            base += 3.5
        block = "r" if row.name == "resistors" else row.kind
        spans.setdefault(block, [base, base])
        if row.kind == "n":
            rail(drawing, row, base, trunk_x["vss"] + 0.6)
            drawing.stack(trunk_x["vss"], base + RAIL / 2, 1, 3)
            joins["vss"].append(base + RAIL / 2)
        elif "vdd" in trunk_x and row.kind == "p" and spans["p"][0] == base:
            rail(drawing, row, base, trunk_x["vdd"] + 0.6)
            drawing.stack(trunk_x["vdd"], base + RAIL / 2, 1, 3)
            joins["vdd"].append(base + RAIL / 2)
        else:
            rail(drawing, row, base, width + RING + 0.5)
        for part, x in row.slots:
            part.draw(drawing, x, base, row.rail)

        # tracks over the devices first, then in the channel above the row
        channel = base + row.height() + 0.35 + PAD / 2
        levels = [base + y for y in row.inner]
        levels += [channel + index * TRACK_PITCH for index in range(len(row.tracks) + 1)]
        for net, low, high in row.intervals:
            y = levels[row.tracks[net]]
            drawing.box("m2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
            if net in trunk_x:
                drawing.square("via2", trunk_x[net], y, VIA)
                joins[net].append(y)
        for net, x, y in row.stubs:
            track = levels[row.tracks[net]]
            drawing.stack(x, base + y, 1, 3)
            drawing.box("m3", x - STUB_WIDTH / 2, base + y, x + STUB_WIDTH / 2, track)
            drawing.square("m3", x, track, PAD)
            drawing.square("via2", x, track, VIA)
        base = channel + row.count * TRACK_PITCH + 0.2
        spans[block][1] = base

    # wells, thick oxide and guard rings
    drawing.box("nwell", -RING - 0.9, spans["p"][0] - 1.4, width + RING + 0.9, spans["p"][1] + 1.4)
    for block in ("n", "p"):
        drawing.box("tgo", -0.8, spans[block][0], width + 0.8, spans[block][1])
    guard_ring(drawing, "n", -RING, spans["r"][0] - 0.7, width + RING, spans["n"][1] + 0.4)
    guard_ring(drawing, "p", -RING, spans["p"][0] - 0.5, width + RING, spans["p"][1] + 0.4)

    # supply straps
    for net, low, high in (("vss", spans["r"][0], spans["n"][1]), ("vdd", spans["p"][0], spans["p"][1])):
        drawing.box("m3", SUPPLY[0], low, SUPPLY[1], high)
        drawing.label(net, SUPPLY[0], high - 2.0, SUPPLY[1], high)

    # capacitors over the trunks; each top plate leaves on TopMetal1 above its own trunk
    edge = max(trunk_x.values()) - CAP
    shunt = spans["r"][0] + 4.0
    for y, bottom, top, down in ((shunt, "lead", "shunt", True), (shunt + CAP + 4.0, "buf", "sense", False)):
        drawing.pcell("cmim", {"w": f"{CAP:.2f}u", "l": f"{CAP:.2f}u"}, edge, y)
        plate = y + CAP / 2
        drawing.stack(trunk_x[bottom], plate, 3, 5)
        joins[bottom].append(plate)
        land = y - 2.6 if down else y + CAP + 2.6
        column = trunk_x[top]
        drawing.box("topmetal1", column - 1.0, min(land, plate), column + 1.0, max(land, plate))
        drawing.square("topmetal1", column, land, 2.0)
        drawing.square("m5", column, land, 1.2)
        drawing.square("topvia1", column, land, 0.42)
        drawing.stack(column, land, 3, 5)
        joins[top].append(land)

    # trunks and port labels
    for net, ys in joins.items():
        if not ys:
            raise RuntimeError(f"trunk {net} joins nothing")
        x = trunk_x[net]
        drawing.box("m3", x - TRUNK_WIDTH / 2, min(ys) - PAD / 2, x + TRUNK_WIDTH / 2, max(ys) + PAD / 2)
        if net in PORTS and net not in ("vss", "vdd"):
            drawing.label(net, x - TRUNK_WIDTH / 2, max(ys) - PAD / 2, x + TRUNK_WIDTH / 2, max(ys) + PAD / 2)

    drawing.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: converter.py OUT.gds")
    build(sys.argv[1])
