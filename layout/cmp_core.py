import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES, IN NM
CUT = 170
CUT_PITCH = 360
SOURCE_DRAIN = 290  # 60 to the gate, the cut, 60 of enclosure
ENDCAP = 130
PAD_GAP = 300  # poly contact to the column's diffusion
PAD_REACH = PAD_GAP + CUT + 80
FACING_GAP = 2 * (PAD_GAP + CUT + 100) + 270  # two gate pads in one gap, npc.2 apart
LINE = 260
TRACK = 300
TRACK_PITCH = 600
TRACK_MARGIN = 650
RISER = 400
RISER_PITCH = 1000
RING = 290
RING_CLEARANCE = 1500
SAME_RUN_GAP = 400
RUN_SPACE = 250

# RESISTOR HEAD, AS THE KIT'S GENERATOR DRAWS A 0.69 UM BODY
HEAD = 2080
HEAD_LI = 2160
SEGMENT_PITCH = 1170
SEGMENTS = 4

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# MIRRORED DEVICES
# The first of each pair sits on the side of OUTP. The nets of the shielded pairs run between rows of a rail.
MATCHED = [("Xinn", "Xinp"), ("Xsa1", "Xsa2"), ("Xsa3", "Xsa4"), ("Xsa5", "Xsa6"), ("Xloadp", "Xloadn"), ("Xcapp", "Xcapn"),
           ("Xsar1", "Xsar2"), ("Xsar3", "Xsar4"), ("Xsetn0", "Xresetn0"), ("Xsetp0", "Xresetp0"), ("Xsetn1", "Xresetn1"),
           ("Xsetp1", "Xresetp1"), ("Xsrn1", "Xsrn3"), ("Xsrp1", "Xsrp3"), ("Xsrn2", "Xsrn4"), ("Xsrp2", "Xsrp4")]
SHIELDED = [("Xinn", "Xinp"), ("Xsa1", "Xsa2"), ("Xsa3", "Xsa4"), ("Xsetn0", "Xresetn0"), ("Xsetn1", "Xresetn1"),
            ("Xsrn1", "Xsrn3")]


def nm(microns):
    return int(round(float(microns) * 1000 / 5)) * 5


# NETLIST

@dataclass
class Device:
    name: str
    nets: list
    model: str
    width: int
    length: int
    count: int

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]


def read_netlist(path, cell):
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    inside, devices, ports = False, {}, []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            at = words.index(model)
            values = dict(word.lower().split("=", 1) for word in words[at + 1:] if "=" in word)
            devices[words[0]] = Device(words[0], words[1:at], model, nm(values["w"]), nm(values["l"]), int(values.get("m", 1)))
    if not devices:
        sys.exit(f"no devices of {cell} found in {path}")
    return ports, devices


class Pairs:
    def __init__(self):
        self.partner, self.first, self.shielded = {}, set(), set()
        self.device_partner, self.first_devices = {}, set()

    def add(self, a, b, shielded=False):
        if self.partner.get(a, b) != b or self.partner.get(b, a) != a:
            sys.exit(f"{a} and {b} cannot mirror each other, {a} pairs with {self.partner.get(a)} and {b} with {self.partner.get(b)}")
        if a not in self.partner:
            self.first.add(a)
        self.partner[a], self.partner[b] = b, a
        if shielded:
            self.shielded |= {a, b}


def mirror(devices):
    pairs = Pairs()
    trim = [(name, "Xleft" + name[len("Xright"):]) for name in sorted(devices) if re.fullmatch(r"Xright\d+", name)]
    for first, second in MATCHED + trim:
        if first not in devices or second not in devices:
            sys.exit(f"missing from the netlist: {sorted({first, second} - set(devices))}")
        pairs.device_partner[first], pairs.device_partner[second] = second, first
        pairs.first_devices.add(first)
        for a, b in zip(devices[first].nets, devices[second].nets):
            if a != b:
                pairs.add(a, b, (first, second) in SHIELDED)
    return pairs


# ROW ORDER
# A shielded pair takes two adjacent rows between rows of the rail, and every pair keeps its first net on the
# same side, so the drops that cross one half of a pair cross the other half as often.

def merge(rows):
    return [net for index, net in enumerate(rows) if index == 0 or rows[index - 1] != net]


def arrange(nets, pairs, rail):
    nets = set(nets)
    guarded = sorted(n for n in nets if n in pairs.first and n in pairs.shielded and pairs.partner[n] in nets)
    paired = sorted(n for n in nets if n in pairs.first and n not in pairs.shielded and pairs.partner[n] in nets)
    rows = []
    for net in guarded:
        rows += [rail, net, pairs.partner[net], rail]
    for net in paired:
        rows += [net, pairs.partner[net]]
    rows += sorted(nets - set(rows))
    return merge(rows)


def balance(rows, spans, pairs):
    """Give both nets of a pair one span, and the rows beside a shielded pair the whole channel's."""
    spans = list(spans)
    where = {net: index for index, net in enumerate(rows)}
    for index, net in enumerate(rows):
        other = where.get(pairs.partner.get(net))
        if other is not None:
            spans[index] = spans[other] = (min(spans[index][0], spans[other][0]), max(spans[index][1], spans[other][1]))
    whole = (min(low for low, _ in spans), max(high for _, high in spans))
    for index, net in enumerate(rows):
        if net in pairs.shielded and pairs.partner[net] in where:
            for side in (index - 1, index + 1):
                if 0 <= side < len(rows) and rows[side] != pairs.partner[net]:
                    spans[side] = whole
    return spans


# DRAWING

class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.drawn = defaultdict(int)
        self.lines = []
        self.risers = []

    def box(self, layer, x0, y0, x1, y1):
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=kind))

    def via1(self, x, y):
        self.square(VIA1, x, y, 150)

    def via2(self, x, y):
        self.square(VIA2, x, y, 200)

    def line(self, net, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        self.box(MET1, x - LINE // 2, low, x + LINE // 2, high)
        self.lines.append((net, x, low, high))

    def riser(self, net, x, y0, y1):
        low, high = min(y0, y1) - 200, max(y0, y1) + 200
        self.box(MET3, x - RISER // 2, low, x + RISER // 2, high)
        self.risers.append((net, x, low, high))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))


def contact_row(drawing, x, width, y):
    count = max(1, (width - 120 - CUT) // CUT_PITCH + 1)
    span = (count - 1) * CUT_PITCH + CUT
    start = x + (width - span) // 2
    for index in range(count):
        left = start + index * CUT_PITCH
        drawing.box(LICON, left, y, left + CUT, y + CUT)
        drawing.box(MCON, left, y, left + CUT, y + CUT)
    drawing.box(LI, start - 80, y - 20, start + span + 80, y + CUT + 20)
    drawing.box(MET1, start - 60, y - 30, start + span + 60, y + CUT + 30)


def poly_contact(drawing, x, y):
    """A licon at (x, y), its lower left corner, with poly, npc, li, mcon and met1 around it."""
    drawing.box(LICON, x, y, x + CUT, y + CUT)
    drawing.box(NPC, x - 100, y - 100, x + CUT + 100, y + CUT + 100)
    drawing.box(LI, x - 80, y - 20, x + CUT + 80, y + CUT + 20)
    drawing.box(MCON, x, y, x + CUT, y + CUT)
    drawing.box(MET1, x - 60, y - 30, x + CUT + 60, y + CUT + 30)


# TRANSISTOR COMBS
# Every column is one finger, drawn with its channel length along y under a gate strip that the columns
# of a run share. Its drain and source contacts face the channels above and below.

@dataclass
class Column:
    device: str | None
    width: int
    top: str
    bottom: str
    gate: str
    pad: str = "right"
    gate_way: str = "up"
    top_way: str = "up"
    bottom_way: str = "down"
    run: object = None
    x: int = 0

    @property
    def centre(self):
        return self.x + self.width // 2


def dummy(width, net, way, pad="right", run="dummy"):
    return Column(None, width, net, net, net, pad, way, way, way, run)


def runs(columns):
    groups = []
    for column in columns:
        key = (column.gate, column.pad, column.gate_way, column.run)
        if groups and groups[-1][0] == key:
            groups[-1][1].append(column)
        else:
            groups.append((key, [column]))
    return [group for _, group in groups]


def pack(columns, x=0):
    previous = None
    for group in runs(columns):
        if previous:
            gap = (PAD_REACH if previous[0].pad == "right" else ENDCAP) + RUN_SPACE + (PAD_REACH if group[0].pad == "left" else ENDCAP)
            if previous[0].pad == "right" and group[0].pad == "left":
                gap = max(gap, FACING_GAP)
            x = previous[-1].x + previous[-1].width + max(gap, SAME_RUN_GAP)
        for index, column in enumerate(group):
            if index:
                x = group[index - 1].x + group[index - 1].width + SAME_RUN_GAP
            column.x = x
        previous = group
    return columns


@dataclass
class Comb:
    name: str
    kind: str
    length: int
    columns: list
    terminals: list = field(default_factory=list)

    @property
    def height(self):
        return 2 * SOURCE_DRAIN + self.length

    @property
    def extent(self):
        return (min(c.x for c in self.columns) - PAD_REACH, max(c.x + c.width for c in self.columns) + PAD_REACH)

    def plan(self):
        """Terminals as (net, x, y above the comb's bottom, way)."""
        self.terminals = []
        middle = SOURCE_DRAIN + self.length // 2
        for column in self.columns:
            self.terminals.append((column.bottom, column.centre, 145, column.bottom_way))
            self.terminals.append((column.top, column.centre, SOURCE_DRAIN + self.length + 145, column.top_way))
        for group in runs(self.columns):
            head = group[0]
            if head.pad == "right":
                x = group[-1].x + group[-1].width + PAD_GAP + CUT // 2
            else:
                x = head.x - PAD_GAP - CUT // 2
            self.terminals.append((head.gate, x, middle, head.gate_way))
        return self.terminals

    def draw(self, drawing, y):
        gate_low, gate_high = y + SOURCE_DRAIN, y + SOURCE_DRAIN + self.length
        for column in self.columns:
            drawing.box(DIFF, column.x, y, column.x + column.width, y + self.height)
            contact_row(drawing, column.x, column.width, y + 60)
            contact_row(drawing, column.x, column.width, gate_high + 60)
            if column.device:
                drawing.drawn[column.device] += column.width
        for group in runs(self.columns):
            left, right = group[0].x - ENDCAP, group[-1].x + group[-1].width + ENDCAP
            if group[0].pad == "right":
                cut = group[-1].x + group[-1].width + PAD_GAP
                right = cut + CUT + 80
            else:
                cut = group[0].x - PAD_GAP - CUT
                left = cut - 80
            drawing.box(POLY, left, gate_low, right, gate_high)
            middle = (gate_low + gate_high) // 10 * 5
            half = max(self.length // 2, 135)
            drawing.box(POLY, cut - 80, middle - half, cut + CUT + 80, middle + half)
            poly_contact(drawing, cut, middle - CUT // 2)
        low, high = min(c.x for c in self.columns) - 125, max(c.x + c.width for c in self.columns) + 125
        drawing.box(NSDM if self.kind == "n" else PSDM, low, y - 125, high, y + self.height + 125)


# RESISTOR ARRAY
# Segments stand side by side, each a kit body of the drawn width, joined in metal into series chains.

@dataclass
class Resistors:
    name: str
    width: int
    length: int
    segments: list  # (device or None, top net, bottom net)
    x: int = 0
    terminals: list = field(default_factory=list)

    @property
    def height(self):
        return 2 * HEAD + self.length

    @property
    def extent(self):
        return (self.x - 300, self.x + (len(self.segments) - 1) * SEGMENT_PITCH + self.width + 300)

    def plan(self):
        self.terminals = []
        for index, (_, top, bottom) in enumerate(self.segments):
            centre = self.x + index * SEGMENT_PITCH + self.width // 2
            self.terminals.append((bottom, centre, HEAD // 2, "down"))
            self.terminals.append((top, centre, self.height - HEAD // 2, "up"))
        return self.terminals

    def head(self, drawing, x, y, flip):
        def box(layer, x0, y0, x1, y1):
            if flip:
                y0, y1 = self.height - y1, self.height - y0
            drawing.box(layer, x + x0, y + y0, x + x1, y + y1)

        slot = (self.width - 190) // 10 * 5
        box(LICON, slot, 80, slot + 190, HEAD)
        box(LI, 0, 0, self.width, HEAD_LI)
        box(MET1, 50, 30, self.width - 50, HEAD_LI - 25)
        for column in (80, self.width - 250):
            for row in range(6):
                box(MCON, column, 95 + row * CUT_PITCH, column + CUT, 95 + row * CUT_PITCH + CUT)

    def draw(self, drawing, y):
        for index, (device, _, _) in enumerate(self.segments):
            x = self.x + index * SEGMENT_PITCH
            drawing.box(POLY, x, y, x + self.width, y + self.height)
            drawing.box(POLYRES, x, y + HEAD, x + self.width, y + HEAD + self.length)
            drawing.box(NPC, x - 95, y - 95, x + self.width + 95, y + self.height + 95)
            self.head(drawing, x, y, False)
            self.head(drawing, x, y, True)
            if device:
                drawing.drawn[device] += self.length
        right = self.x + (len(self.segments) - 1) * SEGMENT_PITCH + self.width
        drawing.box(RPM, self.x - 290, y - 200, right + 290, y + self.height + 200)
        drawing.box(PSDM, self.x - 110, y - 110, right + 110, y + self.height + 110)


# CHANNELS, BLOCKS AND RINGS

@dataclass
class Gap:
    height: int
    terminals: list = field(default_factory=list)

    def plan(self):
        return []


@dataclass
class Channel:
    name: str
    tapped: bool = False
    rail: str | None = None
    rows: list = field(default_factory=list)  # net of each track from the top down, a rail may repeat
    ys: list = field(default_factory=list)
    spans: list = field(default_factory=list)
    terminals: list = field(default_factory=list)

    @property
    def height(self):
        return 2 * TRACK_MARGIN + max(len(self.rows) - 1, 0) * TRACK_PITCH if self.rows else TRACK_PITCH

    def place(self, top):
        self.ys = [top - TRACK_MARGIN - index * TRACK_PITCH for index in range(len(self.rows))]

    def ys_of(self, net):
        return [y for row, y in zip(self.rows, self.ys) if row == net]

    def row(self, net, way):
        """The row that a drop reaches first: the highest from above, the lowest from below."""
        found = [index for index, row in enumerate(self.rows) if row == net]
        return found[0] if way == "down" else found[-1]

    def arrange(self, pairs, rail):
        above = {net for net, _, _, _, way in self.terminals if way == "down"}
        below = {net for net, _, _, _, way in self.terminals if way == "up"}
        rail = self.rail or rail
        self.rows = merge(arrange(above - below, pairs, rail) + arrange(above & below, pairs, rail)
                          + arrange(below - above, pairs, rail)[::-1])


def ring(drawing, box, kind):
    x0, y0, x1, y1 = box
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for side in sides:
        drawing.box(TAP, *side)
        drawing.box(LI, *side)
        drawing.box(PSDM if kind == "p" else NSDM, side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)
    for x in range(x0 + 2 * CUT_PITCH, x1 - 2 * CUT_PITCH, CUT_PITCH):
        for y in (y0 + 60, y1 - RING + 60):
            drawing.box(LICON, x, y, x + CUT, y + CUT)
    for y in range(y0 + 2 * CUT_PITCH, y1 - 2 * CUT_PITCH, CUT_PITCH):
        for x in (x0 + 60, x1 - RING + 60):
            drawing.box(LICON, x, y, x + CUT, y + CUT)
    if kind == "n":
        drawing.box(NWELL, x0 - 180, y0 - 180, x1 + 180, y1 + 180)


def tie_ring(drawing, box, net, channels):
    """Join a ring to each track of its net that crosses the ring's left side."""
    x0, y0, x1, y1 = box
    x = x0 + RING // 2
    tied = 0
    for channel in channels:
        for row, y in enumerate(channel.ys):
            if channel.rows[row] != net or not y0 + 600 < y < y1 - 600 or channel.spans[row][0] >= x0:
                continue
            drawing.box(MCON, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
            drawing.box(MET1, x - 160, y - 160, x + 160, y + 160)
            drawing.via1(x, y)
            tied += 1
    if not tied:
        sys.exit(f"the ring at {box} meets no {net} track")


class Block:
    """Elements stacked from the top down, with channels of met2 tracks between them."""

    def __init__(self, name, items, band, pairs, rail):
        self.name, self.items, self.band, self.pairs, self.rail = name, items, band, pairs, rail
        self.risers = {}

    def channels(self):
        return [item for item in self.items if isinstance(item, Channel)]

    def plan(self):
        for index, item in enumerate(self.items):
            if isinstance(item, Channel):
                continue
            for net, x, height, way in item.plan():
                step = -1 if way == "up" else 1
                target = index + step
                while not isinstance(self.items[target], Channel):
                    target += step
                channel = self.items[target]
                channel.terminals.append((net, x, index, height, way))
        for channel in self.channels():
            channel.arrange(self.pairs, self.rail)

    def nets(self):
        return {net for channel in self.channels() for net in channel.rows}

    def place(self, drawing, top, left, global_nets):
        self.left = left
        x_shift = left + self.band * RISER_PITCH + RING_CLEARANCE + RING
        low = min(item.extent[0] for item in self.items if hasattr(item, "extent"))
        for item in self.items:
            if isinstance(item, Comb):
                for column in item.columns:
                    column.x += x_shift - low
            elif isinstance(item, Resistors):
                item.x += x_shift - low
        self.plan()
        self.right = max(item.extent[1] for item in self.items if hasattr(item, "extent")) + RING_CLEARANCE + RING

        y, self.tops = top, []
        for item in self.items:
            self.tops.append(y)
            if isinstance(item, Channel):
                item.place(y)
            y -= item.height
        self.bottom = y

        # RISER BAND
        counts = defaultdict(int)
        for channel in self.channels():
            for net in set(channel.rows):
                counts[net] += 1
        band = arrange([net for net, count in counts.items() if count > 1 or net in global_nets], self.pairs, self.rail)
        if len(band) > self.band:
            sys.exit(f"block {self.name} needs {len(band)} risers and has room for {self.band}")
        self.risers = defaultdict(list)
        for index, net in enumerate(band):
            self.risers[net].append(left + RISER_PITCH // 2 + index * RISER_PITCH)

        for index, item in enumerate(self.items):
            if isinstance(item, (Comb, Resistors)):
                item.draw(drawing, self.tops[index] - item.height)

        # DROPS AND TRACKS
        bottom_of = {i: self.tops[i] - self.items[i].height for i in range(len(self.items))}
        for channel in self.channels():
            ends = defaultdict(list)
            for net, x, source, height, way in sorted(channel.terminals, key=lambda t: t[1]):
                row = channel.row(net, way)
                y_pad = bottom_of[source] + height
                y_track = channel.ys[row]
                drawing.line(net, x, y_pad, channel.ys[self.depth(channel, net, way)] + (160 if way == "up" else -160))
                near = [other for other in ends[row] if abs(other - x) < LINE + 140]
                # Two lines of one net that land closer than a line and a space apart share one via, bridged in met1.
                if near and near[-1] != x:
                    drawing.box(MET1, min(near[-1], x), y_track - 160, max(near[-1], x), y_track + 160)
                elif not near:
                    drawing.via1(x, y_track)
                ends[row].append(x)
            reach = []
            for row, net in enumerate(channel.rows):
                xs = ends[row] + self.risers.get(net, [])
                if not xs:
                    sys.exit(f"{net} has a track in {channel.name} with neither a drop nor a riser")
                reach.append((min(xs) - 200, max(xs) + 200))
            # A track that reaches the band runs on to the channel's far end, so that drops of mirrored devices
            # in either half of a row cross it alike. A shielded pair's tracks end at its last drop, to load it less.
            right = max(high for _, high in reach)
            reach = [(low, right) if net in self.risers and net not in self.pairs.shielded else (low, high)
                     for (low, high), net in zip(reach, channel.rows)]
            channel.spans = balance(channel.rows, reach, self.pairs)
            for row, net in enumerate(channel.rows):
                y_track = channel.ys[row]
                drawing.box(MET2, channel.spans[row][0], y_track - TRACK // 2, channel.spans[row][1], y_track + TRACK // 2)
                for x in self.risers.get(net, []):
                    drawing.via2(x, y_track)

    def depth(self, channel, net, way):
        """The row where a drop ends: its own, or its shielded partner's where that lies farther, so that both drops match."""
        row, partner = channel.row(net, way), self.pairs.partner.get(net)
        if net not in self.pairs.shielded or partner not in channel.rows:
            return row
        other = channel.row(partner, way)
        return max(row, other) if way == "down" else min(row, other)

    def riser_ends(self, net):
        nets = {net, self.pairs.partner[net]} if net in self.pairs.shielded else {net}
        return [y for channel in self.channels() for other in nets for y in channel.ys_of(other)]


def check_lines(drawing):
    """Fail on met1 lines or met3 risers of different nets that touch."""
    for shapes, width, space, what in ((drawing.lines, LINE, 140, "met1 lines"), (drawing.risers, RISER, 300, "met3 risers")):
        by_x = sorted(shapes, key=lambda shape: shape[1])
        for index, (net, x, low, high) in enumerate(by_x):
            for other, x2, low2, high2 in by_x[index + 1:]:
                if x2 - x >= width + space:
                    break
                if other != net and low2 < high + space and low < high2 + space:
                    sys.exit(f"{what} of {net} and {other} collide near x={x / 1000} um, y={low / 1000} to {high / 1000} um")


# PLACEMENT

def fingers(device, split=1):
    """Columns of one device: its m fingers, each cut into split columns."""
    if device.width % split:
        sys.exit(f"{device.name} of w={device.width} nm cannot be split into {split} columns")
    return [device.width // split] * (device.count * split)


def centroid(first, second, split, **options):
    """Columns of two matched devices in the order ABBA ABBA ..., the gate pads of each AB and BA facing."""
    a = [Column(first.name, w, first.source, first.drain, first.gate, **options) for w in fingers(first, split)]
    b = [Column(second.name, w, second.source, second.drain, second.gate, **options) for w in fingers(second, split)]
    order = []
    for index in range(0, len(a), 2):
        order += [a[index], b[index]] + ([b[index + 1], a[index + 1]] if index + 1 < len(a) else [])
    if len(a) != len(b):
        sys.exit(f"{first.name} and {second.name} differ in finger count")
    for index, column in enumerate(order):
        column.pad = "left" if index % 2 else "right"
    return order


def centre(columns, reference):
    """Shift columns so that they sit evenly about the middle of the reference columns."""
    def edges(group):
        return min(c.x for c in group) + max(c.x + c.width for c in group)

    shift = (edges(reference) - edges(columns)) // 10 * 5
    for column in columns:
        column.x += shift
    return columns


def slot_names(slot):
    return frozenset(device.name for device in slot if device)


def mirrored(slots, pairs):
    """Slots of side A, the unpaired slots, then the mirrors of side A in reverse, each slot with its pad side."""
    by_names = {slot_names(slot): slot for slot in slots}
    paired = set(pairs.device_partner)

    def order(slot):
        guarded = any(net in pairs.shielded for device in slot if device for net in device.nets)
        return not guarded, sorted(slot_names(slot))

    side = sorted((slot for slot in slots if slot_names(slot) <= pairs.first_devices), key=order)
    single = [slot for slot in slots if not slot_names(slot) & paired]
    other = []
    for slot in side:
        partner = by_names.get(frozenset(pairs.device_partner[name] for name in slot_names(slot)))
        if partner is None:
            sys.exit(f"{sorted(slot_names(slot))} have no mirrored slot in the logic row")
        other.append(partner)
    if len(side) + len(single) + len(other) != len(slots):
        sys.exit("the logic row holds a slot that mixes mirrored and unpaired devices")
    return [(slot, "right") for slot in side + single] + [(slot, "left") for slot in reversed(other)]


def spread(groups, slots):
    """Slots for the units of each group, mirrored about the centre and spread along the array."""
    singles = [name for name, count in sorted(groups.items(), key=lambda item: -item[1]) if count % 2]
    halves = {name: count // 2 for name, count in groups.items()}
    pairs = sum(halves.values())
    if 2 * pairs + len(singles) != slots:
        sys.exit(f"trim array: {pairs} pairs and {len(singles)} single units do not fill {slots} slots")
    order, placed = [], defaultdict(int)
    for step in range(pairs):
        choices = [name for name in halves if placed[name] < halves[name]]
        name = max(choices, key=lambda n: (halves[n] * (step + 1) / pairs - placed[n], halves[n]))
        placed[name] += 1
        order.append(name)

    # Odd units sit in the middle, the largest group's at the very centre.
    positions = [None] * slots
    first = pairs
    middle = sorted(range(first, first + len(singles)), key=lambda index: abs(index - (slots - 1) / 2))
    for index, name in zip(middle, singles):
        positions[index] = name
    for step, name in enumerate(order):
        positions[first - 1 - step] = name
        positions[first + len(singles) + step] = name
    return positions


def take(devices, names):
    found = [devices.pop(name) for name in names if name in devices]
    if len(found) != len(names):
        sys.exit(f"missing from the netlist: {sorted(set(names) - {d.name for d in found})}")
    return found


def line_up(columns, left, pitch, phase):
    """Columns side by side from left with pack's spacing, each centred on phase plus a multiple of pitch."""
    previous = None
    for column in columns:
        if previous:
            if (previous.gate, previous.pad, previous.gate_way, previous.run) == (column.gate, column.pad, column.gate_way, column.run):
                gap = SAME_RUN_GAP
            else:
                gap = max((PAD_REACH if previous.pad == "right" else ENDCAP) + RUN_SPACE + (PAD_REACH if column.pad == "left" else ENDCAP),
                          SAME_RUN_GAP)
            left = previous.x + previous.width + gap
        centre = left + column.width // 2
        centre += (phase - centre) % pitch
        column.x = centre - column.width // 2
        previous = column
    return columns


def trim_block(devices, vss, pairs, slot_pitch=3000):
    units = [d for d in devices.values() if d.model in MOS and re.fullmatch(r"Xunit\d+_\d+|Xunith|Xtrimref\d+", d.name)]
    for unit in units:
        devices.pop(unit.name)
    if not units:
        sys.exit("no trim units in the netlist")
    unit_width, unit_length = units[0].width, units[0].length
    if any((u.width, u.length, u.gate, u.source) != (unit_width, unit_length, units[0].gate, vss) for u in units):
        sys.exit("trim units differ in size, gate or source")

    groups = defaultdict(list)
    for unit in units:
        groups[unit.drain] += [unit.name] * unit.count
    cascodes = {d.source: d for d in devices.values() if d.model in MOS and d.source in groups and d.drain not in groups}
    if set(cascodes) != set(groups):
        sys.exit(f"trim groups without a cascode: {sorted(set(groups) - set(cascodes))}")
    switches = defaultdict(list)
    for cascode in cascodes.values():
        devices.pop(cascode.name)
    for device in list(devices.values()):
        if device.model == MOS[0] and any(device.source == c.drain for c in cascodes.values()):
            switches[device.source].append(devices.pop(device.name))

    # A cascode narrower per unit than the reference's would hold its units at a lower VDS.
    share = {c.name: c.width * c.count / len(groups[c.source]) for c in cascodes.values()}
    if len(set(share.values())) != 1:
        sys.exit(f"trim cascodes differ in width per unit: {share}")

    total = sum(len(names) for names in groups.values())
    positions = spread({net: len(names) for net, names in groups.items()}, total)
    outputs = sorted({s.drain for group in switches.values() for s in group})
    lengths = {s.length for group in switches.values() for s in group}
    cascode_lengths = {c.length for c in cascodes.values()}
    if len(outputs) != 2 or len(lengths) != 1 or len(cascode_lengths) != 1:
        sys.exit("trim switches must steer to two outputs, and switches and cascodes must each share one length")
    if min(cascode_lengths) < 270:
        sys.exit("cascode gates under 0.27 um need a taller pad")

    cover, array = [], []
    slots = [None, None] + positions + [None, None]
    taken = defaultdict(int)
    for index, group in enumerate(slots):
        x0 = index * slot_pitch
        centre = x0 + slot_pitch // 2
        cover.append(Column(None, unit_width, vss, vss, vss, "right", "up", "up", "up", "cover", centre - unit_width // 2))
        if group is None:
            side = "left" if index < 2 else "right"
            array.append(Column(None, unit_width, vss, vss, vss, side, "up", "up", "up", f"dummy {side}", centre - unit_width // 2))
            continue
        unit = groups[group][taken[group]]
        taken[group] += 1
        array.append(Column(unit, unit_width, vss, group, units[0].gate, "right", "down", "up", "down", "units", centre - unit_width // 2))

    # CASCODE ROW
    # Cascode drops sit between slots and switch drops on slot centres, so neither meets a unit's drop
    # or each other's in the channels. A group's fingers go half to each side and an odd one to the middle.
    middle = len(slots) * slot_pitch // 2
    size = {group: len(names) for group, names in groups.items()}
    paired, single = [], []
    for cascode in sorted(cascodes.values(), key=lambda c: (-size[c.source], c.name)):
        finger = Column(cascode.name, cascode.width, cascode.source, cascode.drain, cascode.gate, "right", "down", "up", "down", "cascodes")
        paired += [finger] * (cascode.count // 2)
        if cascode.count % 2:
            single = single + [finger] if len(single) % 2 else [finger] + single
    cascode_row = line_up([Column(**vars(c)) for c in paired[::-1] + single + paired], 0, slot_pitch, 0)
    low, high = cascode_row[0].x, cascode_row[-1].x + cascode_row[-1].width
    shift = round((middle - (low + high) / 2) / slot_pitch) * slot_pitch
    for column in cascode_row:
        column.x += shift

    # SWITCH ROW
    # One output's switches run outward from the middle, largest group first, and the other's are their
    # mirror image, every pad outside.
    group_of = {c.drain: c.source for c in cascodes.values()}
    switch_row = []
    for output, mirrored in ((outputs[0], False), (outputs[1], True)):
        steering = sorted((s for group in switches.values() for s in group if s.drain == output),
                          key=lambda s: (-size[group_of[s.source]], group_of[s.source]))
        row = [Column(s.name, s.width, s.source, s.drain, s.gate, "right", "down", "up", "down", s.name) for s in steering]
        line_up(row, middle + ENDCAP + RUN_SPACE // 2, slot_pitch, slot_pitch // 2)
        if mirrored:
            for column in row:
                column.x, column.pad = 2 * middle - column.x - column.width, "left"
        switch_row += row
    switch_row.sort(key=lambda column: column.x)

    items = [Channel("trim_top"), Comb("cover", "n", unit_length, cover), Gap(800), Comb("units", "n", unit_length, array),
             Channel("trim_groups", True), Comb("cascodes", "n", cascode_lengths.pop(), cascode_row), Channel("trim_cascodes", True),
             Comb("switches", "n", lengths.pop(), switch_row), Channel("trim_out", True)]
    return Block("trim", items, 24, pairs, vss)


def preamp_block(devices, vss, pairs):
    first, second = take(devices, ["Xinp", "Xinn"])
    tails, references = (sorted((d for d in devices.values() if re.fullmatch(rf"{name}\d+", d.name)),
                                key=lambda d: int(d.name[len(name):])) for name in ("Xtail", "Xref"))
    if not tails or not references:
        sys.exit("no tail or tail reference units in the netlist")
    tails, references = take(devices, [d.name for d in tails]), take(devices, [d.name for d in references])
    tail = tails[0]
    pair = centroid(first, second, 4, gate_way="up", top_way="up", bottom_way="down")
    for column in pair:
        column.top, column.bottom = column.bottom, column.top
    for index, column in enumerate(pair):
        column.run = index
    width = pair[0].width
    pair = [dummy(width, vss, "up", "left", "left")] + pair + [dummy(width, vss, "up", "right", "right")]

    count = len(tails) + len(references)
    if any((d.width, d.length, d.gate, d.count) != (tail.width, tail.length, tail.gate, 1) for d in tails + references):
        sys.exit("the tail and its reference units must share one finger size and gate")
    places = {round((k + 0.5) * count / len(references) - 0.5) for k in range(len(references))}
    queues = {True: list(references), False: list(tails)}
    row = []
    for slot in range(count):
        device = queues[slot in places].pop(0)
        row.append(Column(device.name, device.width, device.drain, device.source, device.gate, "right", "up", "up", "down", "tail"))
    row = [dummy(tail.width, vss, "down", "left", "left"), dummy(tail.width, vss, "down", "left", "left")] + row \
        + [dummy(tail.width, vss, "down", "right", "right"), dummy(tail.width, vss, "down", "right", "right")]
    items = [Channel("pair_out"), Comb("pair", "n", first.length, pack(pair)), Channel("pair_tail", True),
             Comb("tail", "n", tail.length, pack(row)), Channel("tail_ground")]
    return Block("preamp", items, 10, pairs, vss)


def load_block(devices, vss, pairs):
    loads = take(devices, ["Xloadn", "Xloadp"])
    width, length = loads[0].width, loads[0].length
    for load in loads:
        if (load.width, load.length, load.count) != (width, length, 1) or load.nets[2] != vss:
            sys.exit(f"{load.name}: the loads must be equal single resistors with their body on {vss}")
        if load.width not in (350, 690, 1410, 2850, 5730):
            sys.exit(f"{load.name}: res_high_po has no body {load.width} nm wide")
    if length % (SEGMENTS * 5):
        sys.exit(f"a load of {length} nm does not split into {SEGMENTS} segments on the 5 nm grid")
    chains = []
    for load in loads:
        ends = [load.nets[0]] + [f"{load.name}_{k}" for k in range(1, SEGMENTS)] + [load.nets[1]]
        chain = []
        for k in range(SEGMENTS):
            first, second = ends[k], ends[k + 1]
            chain.append((load.name, first, second) if k % 2 == 0 else (load.name, second, first))
        chains.append(chain)
    first, second = sorted(loads, key=lambda load: load.name not in pairs.first_devices)
    for k in range(1, SEGMENTS):
        pairs.add(f"{first.name}_{k}", f"{second.name}_{k}")

    # The chains interleave as mirror images, so each segment of one load faces its twin across the centre.
    segments = [(None, vss, vss)] + [None] * (2 * SEGMENTS) + [(None, vss, vss)]
    for k in range(SEGMENTS):
        segments[1 + 2 * k] = chains[0][k]
        segments[2 * SEGMENTS - 2 * k] = chains[1][k]
    items = [Channel("load_top"), Resistors("loads", width, length // SEGMENTS, segments), Channel("load_bottom")]
    return Block("loads", items, 8, pairs, vss)


def logic_block(devices, vss, vdd, pairs):
    strongarm = take(devices, ["Xsa1", "Xsa2", "Xsa3", "Xsa4", "Xsa5", "Xsa6"])

    # STRONGARM ROWS
    # The cross-coupled pair has its own row, so that OUTP and OUTN share their channel with LTAIL alone and
    # X1 and X2 have a channel of their own. That pair starts with Xsa4, so each of its X1 and X2 drops
    # meets a drop of the same net from the inputs below.
    inputs = centroid(strongarm[0], strongarm[1], 4, gate_way="down", top_way="up", bottom_way="down")
    cross = centroid(strongarm[3], strongarm[2], 2, gate_way="up", top_way="up", bottom_way="down")
    loads = centroid(strongarm[4], strongarm[5], 2, gate_way="down", top_way="up", bottom_way="down")
    for index, column in enumerate(inputs + cross + loads):
        column.run = index
        column.top, column.bottom = column.bottom, column.top
    width = inputs[0].width
    lower = pack([dummy(width, vss, "down", "left", "a")] + inputs + [dummy(width, vss, "down", "right", "b")])
    middle = pack([dummy(width, vss, "up", "left", "a")] + cross + [dummy(width, vss, "up", "right", "b")])
    upper = pack([dummy(width, vdd, "up", "left", "a")] + loads + [dummy(width, vdd, "up", "right", "b")])
    centre(middle, lower)
    centre(upper, lower)

    # LOGIC ROWS
    rest = sorted(devices.values(), key=lambda d: d.name)
    short = {d.length for d in rest}
    if len(short) != 1:
        sys.exit(f"the remaining logic devices differ in length: {sorted(short)}")
    nfets = [d for d in rest if d.model == MOS[0]]
    pfets = [d for d in rest if d.model == MOS[1]]
    for device in rest:
        devices.pop(device.name)
    slots, spare = [], list(pfets)
    for nfet in nfets:
        partner = next((p for p in spare if (p.drain, p.gate, p.count) == (nfet.drain, nfet.gate, nfet.count)), None)
        if partner:
            spare.remove(partner)
        slots.append((nfet, partner))
    slots += [(None, pfet) for pfet in spare]

    # A slot with its pad on the left is the mirror image of one with its pad on the right.
    top_row, bottom_row, x = [], [], 0
    for index, ((nfet, pfet), pad) in enumerate(mirrored(slots, pairs)):
        for finger in range((nfet or pfet).count):
            widest = max(d.width for d in (nfet, pfet) if d)
            middle_x = x + (130 if pad == "right" else 1070) + widest // 2
            if pfet:
                top_row.append(Column(pfet.name, pfet.width, pfet.source, pfet.drain, pfet.gate, pad, "down", "up", "down",
                                      (index, finger), middle_x - pfet.width // 2))
            if nfet:
                bottom_row.append(Column(nfet.name, nfet.width, nfet.drain, nfet.source, nfet.gate, pad, "up", "up", "down",
                                         (index, finger), middle_x - nfet.width // 2))
            x += widest + 1200
    centre(top_row + bottom_row, lower)
    length = short.pop()
    items = [Channel("logic_supply", rail=vdd), Comb("latch_loads", "p", strongarm[4].length, upper), Channel("latch_outputs", rail=vdd),
             Comb("logic_p", "p", length, top_row), Gap(1800), Channel("logic"), Gap(1800), Comb("logic_n", "n", length, bottom_row),
             Channel("latch_nodes", True), Comb("latch_cross", "n", strongarm[2].length, middle), Channel("latch_drains", True),
             Comb("latch_inputs", "n", strongarm[0].length, lower), Channel("latch_tail")]
    return Block("logic", items, 30, pairs, vss)


def tap_strip(drawing, x0, x1, y):
    drawing.box(TAP, x0, y - RING // 2, x1, y + RING // 2)
    drawing.box(LI, x0, y - RING // 2, x1, y + RING // 2)
    drawing.box(PSDM, x0 - 125, y - RING // 2 - 125, x1 + 125, y + RING // 2 + 125)
    for x in range(x0 + 2 * CUT_PITCH, x1 - 2 * CUT_PITCH, CUT_PITCH):
        drawing.box(LICON, x, y - CUT // 2, x + CUT, y + CUT // 2)


def block_rings(drawing, block, vss, vdd):
    x0, x1 = block.left + block.band * RISER_PITCH, block.right
    for index, item in enumerate(block.items):
        if isinstance(item, Channel) and item.tapped:
            tap_strip(drawing, x0, x1, (block.tops[index] - item.height // 2) // 5 * 5)
    if block.name != "logic":
        box = (x0, block.bottom, x1, block.tops[0])
        ring(drawing, box, "p")
        tie_ring(drawing, box, vss, block.channels())
        return
    gaps = [index for index, item in enumerate(block.items) if isinstance(item, Gap)]
    split_p = block.tops[gaps[0]] - 900 - RING // 2
    split_n = block.tops[gaps[1]] - 900 + RING // 2
    for box, kind, net in (((x0, split_p, x1, block.tops[0]), "n", vdd), ((x0, block.bottom, x1, split_n), "p", vss)):
        ring(drawing, box, kind)
        tie_ring(drawing, box, net, block.channels())


def capacitors(drawing, devices, left, top, global_nets):
    """Both MIM capacitors in a row under the global channel. Returns {net: [(riser x, riser y)]}."""
    caps = take(devices, ["Xcapn", "Xcapp"])
    ends, x = defaultdict(list), left + 2000
    for cap in caps:
        width, length = cap.width, cap.length
        for _ in range(cap.count):
            plate_top = top - 5000
            x0, y0 = x, plate_top - length
            drawing.box(CAPM, x0, y0, x0 + width, plate_top)
            drawing.box(MET3, x0 - 200, y0 - 200, x0 + width + 200, plate_top + 200)
            drawing.box(MET4, x0 + 200, y0 + 200, x0 + width - 200, plate_top - 200)
            for cx in range(x0 + 300, x0 + width - 300 - 199, 400):
                for cy in range(y0 + 300, plate_top - 300 - 199, 400):
                    drawing.box(VIA3, cx, cy, cx + 200, cy + 200)
            strap = x0 + width // 2
            drawing.box(MET4, strap - 1000, plate_top - 400, strap + 1000, plate_top + 3000)
            drawing.box(MET3, strap - 1000, plate_top + 1900, strap + 1000, plate_top + 3000)
            for cx in (strap - 700, strap + 500):
                for cy in (plate_top + 2150, plate_top + 2550):
                    drawing.box(VIA3, cx, cy, cx + 200, cy + 200)
            ends[cap.nets[0]].append((strap, plate_top + 2500))
            ends[cap.nets[1]].append((x0 + 800, plate_top))
            drawing.drawn[cap.name] += 1
            x += width + 6000
    for net in ends:
        if net not in global_nets:
            sys.exit(f"capacitor net {net} reaches no other block")
    return ends, x


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="cells/cmp_core.spice")
    parser.add_argument("--cell", default="cmp_core")
    parser.add_argument("--out", default="build/gds/cmp_core.gds")
    args = parser.parse_args()

    ports, devices = read_netlist(args.netlist, args.cell)
    wanted = {d.name: (d.width * d.count if d.model != RESISTOR else d.length, d) for d in devices.values()}
    for device in devices.values():
        if device.model in MOS and device.nets[3] != ("VSS" if device.model == MOS[0] else "VDD"):
            sys.exit(f"{device.name}: its body must be on the substrate or the well ({device.nets[3]})")
        if device.model not in (*MOS, RESISTOR, CAPACITOR):
            sys.exit(f"{device.name}: no drawing for {device.model}")
    vss, vdd = "VSS", "VDD"
    drawing = Drawing(args.cell)
    pool = dict(devices)
    pairs = mirror(devices)

    trim = trim_block(pool, vss, pairs)
    preamp = preamp_block(pool, vss, pairs)
    loads = load_block(pool, vss, pairs)
    cap_devices = {name: pool[name] for name in ("Xcapn", "Xcapp") if name in pool}
    logic = logic_block({n: d for n, d in pool.items() if d.model in MOS}, vss, vdd, pairs)
    for name in [n for n, d in pool.items() if d.model in MOS]:
        pool.pop(name)
    for name in cap_devices:
        pool.pop(name)
    if pool:
        sys.exit(f"devices with no place in the layout: {sorted(pool)}")

    # GLOBAL NETS
    blocks = [trim, preamp, loads, logic]
    for block in blocks:
        block.plan()
        for channel in block.channels():
            channel.terminals.clear()
    users = defaultdict(set)
    for block in blocks:
        for net in block.nets():
            users[net].add(block.name)
    for cap in cap_devices.values():
        for net in cap.nets[:2]:
            users[net].add("caps")
    global_nets = sorted(net for net, names in users.items() if len(names) > 1)

    # PLACEMENT
    trim.place(drawing, 0, -trim.band * RISER_PITCH - RING_CLEARANCE - RING, global_nets)
    global_channel = Channel("global", rows=arrange(global_nets, pairs, vss))
    global_top = trim.bottom - 1500
    global_channel.place(global_top)
    row_top = global_top - global_channel.height - 1500
    left = 0
    for block in (preamp, loads):
        block.place(drawing, row_top, left, global_nets)
        left = block.right + 1000
    cap_ends, left = capacitors(drawing, cap_devices, left, row_top, global_nets)
    logic.place(drawing, row_top, left, global_nets)
    for block in blocks:
        block_rings(drawing, block, vss, vdd)

    # RISERS AND GLOBAL TRACKS
    reach = defaultdict(list)
    risers = [(net, x, block.riser_ends(net)) for block in blocks for net, xs in block.risers.items() for x in xs]
    risers += [(net, x, [y]) for net, points in cap_ends.items() for x, y in points]
    # Both risers of a shielded pair reach the farther of its two rows, so that they are of one length.
    for net, x, ys in risers:
        if net in global_nets:
            ys = ys + global_channel.ys_of(net) + (global_channel.ys_of(pairs.partner[net]) if net in pairs.shielded else [])
            reach[net].append(x)
            for y in global_channel.ys_of(net):
                drawing.via2(x, y)
        drawing.riser(net, x, min(ys), max(ys))
    spans = [(min(reach[net]) - 300, max(reach[net]) + 300) for net in global_channel.rows]
    global_channel.spans = balance(global_channel.rows, spans, pairs)
    for (low, high), y in zip(global_channel.spans, global_channel.ys):
        drawing.box(MET2, low, y - TRACK // 2, high, y + TRACK // 2)
    check_lines(drawing)

    # PORT LABELS
    for port in ports:
        channel = next((c for c in [global_channel] + [c for b in blocks for c in b.channels()] if port in c.rows), None)
        if channel is None:
            sys.exit(f"port {port} has no track to carry its label")
        row = channel.rows.index(port)
        drawing.label(MET2, port, channel.spans[row][0] + 200, channel.ys[row])

    # DRAWN AGAINST THE NETLIST
    faults = []
    for name, (amount, device) in wanted.items():
        drawn = drawing.drawn.get(name, 0)
        expected = device.count if device.model == CAPACITOR else amount
        if drawn != expected:
            faults.append(f"{name}: {drawn} drawn against {expected} in the netlist")
    faults += [f"{name} is drawn but not in the netlist" for name in drawing.drawn if name not in wanted]
    if faults:
        sys.exit("layout and netlist differ:\n  " + "\n  ".join(faults))

    drawing.write(args.out)
    box = drawing.cell.bounding_box()
    print(f"wrote {args.out}, {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, {len(devices)} devices")


if __name__ == "__main__":
    main()
