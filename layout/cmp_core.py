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
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET5: (72, 5)}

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
TRACK_PITCH = 500
TRACK_MARGIN = 650
RISER = 400
SUPPLY_RISER = 1200
RISER_PITCH = 800
BAND_GAP = 1000
GLOBAL_TRACK = 400
GLOBAL_PITCH = 800
GLOBAL_MARGIN = 600
RAIL = 3200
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
    """Shapes in nm. While axis is set, every shape is drawn mirrored about the vertical line x = axis."""

    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.drawn = defaultdict(int)
        self.lines = []
        self.risers = []
        self.axis = None

    def x(self, value):
        return value if self.axis is None else 2 * self.axis - value

    def box(self, layer, x0, y0, x1, y1):
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        x0, x1 = sorted((self.x(x0), self.x(x1)))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (self.x(x) / 1000, y / 1000), layer=number, texttype=kind))

    def via1(self, x, y):
        self.square(VIA1, x, y, 150)

    def via2(self, x, y):
        self.square(VIA2, x, y, 200)

    def via3(self, x, y):
        self.square(VIA3, x, y, 200)

    def stack(self, x, y, low, high):
        """Vias and landing pads from metal low up to metal high (1 to 5) at one point."""
        pads = {1: (MET1, 320), 2: (MET2, 400), 3: (MET3, 400), 4: (MET4, 1400), 5: (MET5, 1600)}
        vias = {1: (VIA1, 150), 2: (VIA2, 200), 3: (VIA3, 200), 4: (VIA4, 800)}
        for level in range(low, high + 1):
            layer, size = pads[level]
            if level >= 3 and high >= 4:
                size = max(size, 1400 if level < 5 else 1600)
            self.square(layer, x, y, size)
        for level in range(low, high):
            layer, size = vias[level]
            if level == 3 and high >= 4:
                for dx in (-300, 300):
                    for dy in (-300, 300):
                        self.square(layer, x + dx, y + dy, size)
            else:
                self.square(layer, x, y, size)

    def line(self, net, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        self.box(MET1, x - LINE // 2, low, x + LINE // 2, high)
        self.lines.append((net, self.x(x), low, high))

    def riser(self, net, x, y0, y1, width=RISER):
        low, high = min(y0, y1) - 200, max(y0, y1) + 200
        self.box(MET3, x - width // 2, low, x + width // 2, high)
        self.risers.append((net, self.x(x), low, high, width))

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
    length: int | None = None  # a shorter gate than the row's, drawn on the row's bottom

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

    def gate_length(self, column):
        return column.length or self.length

    def plan(self):
        """Terminals as (net, x, y above the comb's bottom, way)."""
        self.terminals = []
        for column in self.columns:
            self.terminals.append((column.bottom, column.centre, 145, column.bottom_way))
            self.terminals.append((column.top, column.centre, SOURCE_DRAIN + self.gate_length(column) + 145, column.top_way))
        for group in runs(self.columns):
            head = group[0]
            if head.pad == "right":
                x = group[-1].x + group[-1].width + PAD_GAP + CUT // 2
            else:
                x = head.x - PAD_GAP - CUT // 2
            self.terminals.append((head.gate, x, SOURCE_DRAIN + self.gate_length(head) // 2, head.gate_way))
        return self.terminals

    def draw(self, drawing, y):
        for column in self.columns:
            gate_high = y + SOURCE_DRAIN + self.gate_length(column)
            drawing.box(DIFF, column.x, y, column.x + column.width, gate_high + SOURCE_DRAIN)
            contact_row(drawing, column.x, column.width, y + 60)
            contact_row(drawing, column.x, column.width, gate_high + 60)
            if column.device:
                drawing.drawn[column.device] += column.width
        for group in runs(self.columns):
            gate_low, gate_high = y + SOURCE_DRAIN, y + SOURCE_DRAIN + self.gate_length(group[0])
            left, right = group[0].x - ENDCAP, group[-1].x + group[-1].width + ENDCAP
            if group[0].pad == "right":
                cut = group[-1].x + group[-1].width + PAD_GAP
                right = cut + CUT + 80
            else:
                cut = group[0].x - PAD_GAP - CUT
                left = cut - 80
            drawing.box(POLY, left, gate_low, right, gate_high)
            middle = (gate_low + gate_high) // 10 * 5
            half = max((gate_high - gate_low) // 2, 135)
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
        # A tapped channel carries a ground track over its tap strip.
        if self.tapped and rail not in self.rows:
            self.rows.append(rail)

    def strip_ys(self, rail):
        """Every ground track of a tapped channel carries a strip, so both nets of a pair lie beside one."""
        return [y for net, y in zip(self.rows, self.ys) if net == rail]


class Band:
    """Riser slots beside a column of blocks, one for a net and two for a supply."""

    def __init__(self, nets, supplies, left):
        self.left, self.x, self.supplies, slot = left, defaultdict(list), supplies, 0
        for net in nets:
            size = 2 if net in supplies and net not in self.x else 1
            self.x[net].append(left + (2 * slot + size) * RISER_PITCH // 2)
            slot += size
        self.width = slot * RISER_PITCH

    def wide(self, net, x):
        """The first riser of a supply is its wide one."""
        return net in self.supplies and x == self.x[net][0]

    def riser_width(self, net, x):
        return SUPPLY_RISER if self.wide(net, x) else RISER


def ring(drawing, box, kind, crossings):
    """A tap ring with li and met1 on every side and contacts at the cut pitch. The met1 of the top and bottom
    sides stays open where a drop crosses them."""
    x0, y0, x1, y1 = box
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for side in sides:
        drawing.box(TAP, *side)
        drawing.box(LI, *side)
        drawing.box(PSDM if kind == "p" else NSDM, side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)
    for y in (y0, y1 - RING):
        for x in range(x0 + 2 * CUT_PITCH, x1 - 2 * CUT_PITCH, CUT_PITCH):
            drawing.box(LICON, x, y + 60, x + CUT, y + 60 + CUT)
        crossing = sorted(x for x, low, high in crossings if x0 <= x <= x1 and low < y + RING + 200 and high > y - 200)
        segments, start = [], x0
        for x in crossing:
            if x - 450 > start:
                segments.append((start, x - 450))
            start = max(start, x + 450)
        if x1 > start:
            segments.append((start, x1))
        for low, high in segments:
            if high - low < 600 and low != x0 and high != x1:
                continue
            drawing.box(MET1, low, y, high, y + RING)
            for x in range(x0 + 2 * CUT_PITCH, x1 - 2 * CUT_PITCH, CUT_PITCH):
                if low + 100 <= x and x + CUT <= high - 100:
                    drawing.box(MCON, x, y + 60, x + CUT, y + 60 + CUT)
    for x in (x0, x1 - RING):
        drawing.box(MET1, x, y0, x + RING, y1)
        for y in range(y0 + 2 * CUT_PITCH, y1 - 2 * CUT_PITCH, CUT_PITCH):
            drawing.box(LICON, x + 60, y, x + 60 + CUT, y + CUT)
            drawing.box(MCON, x + 60, y, x + 60 + CUT, y + CUT)
    if kind == "n":
        drawing.box(NWELL, x0 - 180, y0 - 180, x1 + 180, y1 + 180)


def tie_ring(drawing, box, net, channels):
    """Join a ring on both sides to each track of its net that reaches the side."""
    x0, y0, x1, y1 = box
    ties = {"left": 0, "right": 0}
    for side, x in (("left", x0 + RING // 2), ("right", x1 - RING // 2)):
        for channel in channels:
            for row, y in enumerate(channel.ys):
                low, high = channel.spans[row]
                if channel.rows[row] != net or not y0 + 600 < y < y1 - 600 or not low <= x - 160 < x + 160 <= high:
                    continue
                drawing.box(MET1, x - 160, y - 160, x + 160, y + 160)
                drawing.via1(x, y)
                ties[side] += 1
    if not all(ties.values()):
        sys.exit(f"the ring at {box} meets no {net} track on its {[side for side, count in ties.items() if not count]} side")


def tap_strip(drawing, x0, x1, y, rail, axis):
    """A p-tap strip under a ground track, stitched to it wherever no drop of another net passes, at places
    mirrored about the block's axis so that the stitches load both halves of every pair alike."""
    drawing.box(TAP, x0, y - RING // 2, x1, y + RING // 2)
    drawing.box(LI, x0, y - RING // 2, x1, y + RING // 2)
    drawing.box(PSDM, x0 - 125, y - RING // 2 - 125, x1 + 125, y + RING // 2 + 125)
    for x in range(x0 + 2 * CUT_PITCH, x1 - 2 * CUT_PITCH, CUT_PITCH):
        drawing.box(LICON, x, y - CUT // 2, x + CUT, y + CUT // 2)
    lines = [(net, drawing.x(x), low, high) for net, x, low, high in drawing.lines if low < y + 400 and high > y - 400]
    cuts = []
    for net, x, low, high in sorted(lines, key=lambda line: line[1]):
        if net == rail and low <= y - 160 and high >= y + 160 and x0 + 400 < x < x1 - 400:
            if all(abs(x - other) >= 400 for other in cuts):
                drawing.square(MCON, x, y, CUT)
                cuts.append(x)
    def free(x):
        return x0 + 2 * CUT_PITCH <= x <= x1 - 2 * CUT_PITCH and all(abs(x - other) >= 700 for _, other, _, _ in lines) \
            and all(abs(x - other) >= 400 for other in cuts)

    for x in range(axis // 5 * 5, x1 - 2 * CUT_PITCH, 4 * CUT_PITCH):
        image = 2 * axis - x
        if not (free(x) and free(image)) or abs(x - image) < 400 and x != image:
            continue
        for place in {x, image}:
            drawing.square(MCON, place, y, CUT)
            drawing.square(MET1, place, y, 320)
            drawing.via1(place, y)
            cuts.append(place)
    if not cuts:
        sys.exit(f"the tap strip at y={y / 1000} um has no stitch to its track")


class Block:
    """Elements stacked from the top down, with channels of met2 tracks between them."""

    def __init__(self, name, items, pairs, rail):
        self.name, self.items, self.pairs, self.rail = name, items, pairs, rail
        self.risers = {}

    def channels(self):
        return [item for item in self.items if isinstance(item, Channel)]

    def plan(self):
        for channel in self.channels():
            channel.terminals.clear()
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

    def band_nets(self, shared, supplies):
        """Nets that need a riser: those in more than one channel, those shared with other blocks, and supplies."""
        counts = defaultdict(int)
        for channel in self.channels():
            for net in set(channel.rows):
                counts[net] += 1
        return {net for net, count in counts.items() if count > 1 or net in shared or net in supplies}

    def width(self):
        low = min(item.extent[0] for item in self.items if hasattr(item, "extent"))
        high = max(item.extent[1] for item in self.items if hasattr(item, "extent"))
        return high - low + 2 * (RING_CLEARANCE + RING)

    def height(self):
        self.plan()
        return sum(item.height for item in self.items)

    def place(self, drawing, top, band, supplies):
        self.left, self.band = band.left, band
        x_shift = band.left + band.width + RING_CLEARANCE + RING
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

        self.risers = defaultdict(list)
        for net in self.nets():
            if net in band.x:
                self.risers[net] += band.x[net]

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
                if net in supplies and net in self.risers:
                    xs += [self.risers[net][0] - 600]
                if not xs and net not in supplies:
                    sys.exit(f"{net} has a track in {channel.name} with neither a drop nor a riser")
                reach.append((min(xs) - 200, max(xs) + 200) if xs else (self.right, self.right))
            # A track that reaches the band runs on to the channel's far end, so that drops of mirrored devices
            # in either half of a row cross it alike. A shielded pair's tracks end at its last drop, to load it less.
            right = max(high for _, high in reach)
            reach = [(low, right) if net in self.risers and net not in self.pairs.shielded else (low, high)
                     for (low, high), net in zip(reach, channel.rows)]
            channel.spans = balance(channel.rows, reach, self.pairs)
            # Supply tracks run on to both sides of the ring, which they tie.
            ring_left, ring_right = band.left + band.width - 20, self.right + 20
            channel.spans = [(min(low, ring_left), max(high, ring_right)) if net in supplies else (low, high)
                             for (low, high), net in zip(channel.spans, channel.rows)]
            for row, net in enumerate(channel.rows):
                y_track = channel.ys[row]
                drawing.box(MET2, channel.spans[row][0], y_track - TRACK // 2, channel.spans[row][1], y_track + TRACK // 2)
                for x in self.risers.get(net, []):
                    if band.wide(net, x):
                        for dx in (-400, 0, 400):
                            drawing.via2(x + dx, y_track)
                    else:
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


def block_rings(drawing, block, supplies):
    """Tap strips, then one ring around the block, or two split at its gaps with the well ring around the PMOS."""
    x0, x1 = block.band.left + block.band.width, block.right
    combs = [item for item in block.items if isinstance(item, Comb)]
    axis = (min(item.extent[0] for item in combs) + max(item.extent[1] for item in combs)) // 10 * 5
    for index, item in enumerate(block.items):
        if isinstance(item, Channel) and item.tapped:
            for y in item.strip_ys(block.rail):
                tap_strip(drawing, x0, x1, y, block.rail, axis)
    crossings = [(drawing.x(x), low, high) for _, x, low, high in drawing.lines]
    gaps = [index for index, item in enumerate(block.items) if isinstance(item, Gap)]
    if not gaps:
        parts = [((x0, block.bottom, x1, block.tops[0]), block.items)]
    else:
        upper = block.tops[gaps[0]] - block.items[gaps[0]].height // 2 - RING // 2
        lower = block.tops[gaps[-1]] - block.items[gaps[-1]].height // 2 + RING // 2
        parts = [((x0, upper, x1, block.tops[0]), block.items[:gaps[0]]), ((x0, block.bottom, x1, lower), block.items[gaps[-1]:])]
    for box, items in parts:
        kinds = {item.kind for item in items if isinstance(item, Comb)}
        if len(kinds) > 1:
            sys.exit(f"block {block.name} mixes NMOS and PMOS inside one ring")
        kind = kinds.pop() if kinds else "n"
        net = supplies[1] if kind == "p" else block.rail
        ring(drawing, box, "n" if kind == "p" else "p", crossings)
        tie_ring(drawing, box, net, block.channels())
        block.rings = getattr(block, "rings", []) + [(box, net)]


def check_lines(drawing):
    """Fail on met1 lines or met3 risers of different nets that touch."""
    for shapes, space, what in ((drawing.lines, 140, "met1 lines"), (drawing.risers, 300, "met3 risers")):
        shapes = [shape + (LINE,) if len(shape) == 4 else shape for shape in shapes]
        by_x = sorted(shapes, key=lambda shape: shape[1])
        for index, (net, x, low, high, width) in enumerate(by_x):
            for other, x2, low2, high2, width2 in by_x[index + 1:]:
                if x2 - x >= (SUPPLY_RISER + width) // 2 + space:
                    break
                if other != net and x2 - x < (width + width2) // 2 + space and low2 < high + space and low < high2 + space:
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


def take(devices, names):
    found = [devices.pop(name) for name in names if name in devices]
    if len(found) != len(names):
        sys.exit(f"missing from the netlist: {sorted(set(names) - {d.name for d in found})}")
    return found


def clear_of(columns, left, avoid, clearance=450):
    """Columns side by side from left with pack's spacing, each moved on until its drops keep clear of the
    x in avoid. Returns the right end of the last column."""
    previous = None
    for column in columns:
        if previous:
            if (previous.gate, previous.pad, previous.gate_way, previous.run) == (column.gate, column.pad, column.gate_way, column.run):
                gap = SAME_RUN_GAP
            else:
                gap = max((PAD_REACH if previous.pad == "right" else ENDCAP) + RUN_SPACE + (PAD_REACH if column.pad == "left" else ENDCAP),
                          SAME_RUN_GAP)
            left = previous.x + previous.width + gap
        column.x = left
        while any(abs(column.centre - x) < clearance for x in avoid):
            column.x += 50
        previous = column
    return previous.x + previous.width


def spread(groups, slots):
    """Groups along one row of slots, each as evenly as its count allows."""
    order, placed = [], defaultdict(int)
    total = sum(groups.values())
    if total != slots:
        sys.exit(f"trim array: {total} units do not fill {slots} slots")
    for step in range(slots):
        choices = [name for name in groups if placed[name] < groups[name]]
        name = max(choices, key=lambda n: (groups[n] * (step + 1) / slots - placed[n], groups[n], str(n)))
        placed[name] += 1
        order.append(name)
    return order


def array_plan(groups, columns):
    """Groups of the two unit rows. Slot (c, 0) and its image (columns - 1 - c, 1) hold one group, so every
    group of pairs has its centroid at the array's centre. The odd units of the two largest groups share the
    centre column, and the other odd units, or a unit and a dummy, take the two ends."""
    singles = sorted((name for name, count in groups.items() if count % 2), key=lambda n: (-groups[n], str(n)))
    if len(singles) % 2:
        singles.append(None)
    if 2 * columns != sum(groups.values()) + singles.count(None) or len(singles) > 4:
        sys.exit(f"trim array: {sum(groups.values())} units do not fill two rows of {columns}")
    top, bottom = [None] * columns, [None] * columns
    taken = set()
    for (first, second), column in zip(zip(singles[0::2], singles[1::2]), (columns // 2, 0)):
        top[column], bottom[columns - 1 - column] = first, second
        taken.add(column)
    rest = {name: count // 2 for name, count in groups.items() if count // 2}
    free = [column for column in range(columns) if column not in taken]
    for column, name in zip(free, spread(rest, len(free))):
        top[column] = bottom[columns - 1 - column] = name
    return top, bottom


def inverter_chain(devices, gates):
    """The inverters that drive the given gate nets: their NMOS and PMOS, by output."""
    found = defaultdict(dict)
    for device in list(devices.values()):
        if device.model in MOS and device.drain in gates:
            found[device.drain][device.model] = devices.pop(device.name)
    if any(len(pair) != 2 for pair in found.values()):
        sys.exit(f"trim inverters without both devices: {sorted(found)}")
    return found


def trim_block(devices, vss, vdd, pairs, pitch=2000):
    units = [d for d in devices.values() if d.model in MOS and re.fullmatch(r"Xunit\d+_\d+|Xunith|Xtrimref\d+", d.name)]
    for unit in units:
        devices.pop(unit.name)
    if not units:
        sys.exit("no trim units in the netlist")
    unit_width, unit_length = units[0].width, units[0].length
    if any((u.width, u.length, u.gate, u.source, u.count) != (unit_width, unit_length, units[0].gate, vss, 1) for u in units):
        sys.exit("trim units differ in size, gate or source")
    gate = units[0].gate

    groups = defaultdict(list)
    for unit in units:
        groups[unit.drain].append(unit.name)
    cascodes = {d.source: d for d in devices.values() if d.model in MOS and d.source in groups and d.drain not in groups}
    if set(cascodes) != set(groups):
        sys.exit(f"trim groups without a cascode: {sorted(set(groups) - set(cascodes))}")
    for cascode in cascodes.values():
        devices.pop(cascode.name)
    switches = [devices.pop(d.name) for d in list(devices.values())
                if d.model == MOS[0] and any(d.source == c.drain for c in cascodes.values())]
    outputs = sorted({s.drain for s in switches})
    lengths = {s.length for s in switches}
    cascode_lengths = {c.length for c in cascodes.values()}
    if len(outputs) != 2 or len(lengths) != 1 or len(cascode_lengths) != 1:
        sys.exit("trim switches must steer to two outputs, and switches and cascodes must each share one length")
    if min(cascode_lengths) < 270:
        sys.exit("cascode gates under 0.27 um need a taller pad")
    share = {c.name: c.width * c.count / len(groups[c.source]) for c in cascodes.values()}
    if len(set(share.values())) != 1:
        sys.exit(f"trim cascodes differ in width per unit: {share}")
    inverters = inverter_chain(devices, {s.gate for s in switches})

    # UNIT ROWS
    # Two rows of units face each other across the channel of their drains, the lower row half a pitch along,
    # so that the drops of the two rows never meet. Dummy columns close each row, and dummy rows lie above and below.
    total = len(units)
    columns = (total + 1) // 2 + ((total + 1) // 2 + 1) % 2
    top_groups, bottom_groups = array_plan({net: len(names) for net, names in groups.items()}, columns)
    queue = {net: list(names) for net, names in groups.items()}

    # Each row ends in dummies on their own gate strip, and the units' gate pad sits between them and the units
    # on one side, the left in the upper row and the right in the lower.
    def unit_row(names, shift, drain_way, pad):
        filled = [index for index, net in enumerate(names) if net is not None]
        ends = [filled[0], len(names) - 1 - filled[-1]]
        row = []
        for index, net in enumerate(names):
            if net is None:
                if ends[0] <= index < len(names) - ends[1]:
                    sys.exit("a dummy inside a unit row would break its gate strip")
                continue
            top, bottom = (vss, net) if drain_way == "down" else (net, vss)
            centre = shift + index * pitch + pitch // 2
            row.append(Column(queue[net].pop(0), unit_width, top, bottom, gate, pad, drain_way, "up", "down", "units",
                              centre - unit_width // 2))
        gaps = {side: ENDCAP + RUN_SPACE + PAD_REACH if side == pad else pitch - unit_width for side in ("left", "right")}
        left = [Column(None, unit_width, vss, vss, vss, "left", drain_way, "up", "down", "end left") for _ in range(ends[0] + 1)]
        right = [Column(None, unit_width, vss, vss, vss, "right", drain_way, "up", "down", "end right") for _ in range(ends[1] + 1)]
        x = row[0].x - gaps["left"] - unit_width
        for column in left[::-1]:
            column.x, x = x, x - pitch
        x = row[-1].x + unit_width + gaps["right"]
        for column in right:
            column.x, x = x, x + pitch
        return left + row + right

    upper = unit_row(top_groups, 0, "down", "left")
    lower = unit_row(bottom_groups, pitch // 2, "up", "right")

    def dummy_row(reference, pad_way):
        return [Column(None, unit_width, vss, vss, vss, "right", pad_way, "up", "down", "dummy row", column.x) for column in reference]

    cover_top = dummy_row(upper, "up")
    cover_bottom = dummy_row(lower, "down")

    # CASCODE ROWS
    # The cascodes share the units' width per unit in fingers of up to 17 um, in one row above the array and one
    # below, each about the array's middle.
    rows, widths = [[], []], [0, 0]
    for cascode in sorted(cascodes.values(), key=lambda c: (-c.width * c.count, c.name)):
        for _ in range(cascode.count):
            target = 0 if widths[0] <= widths[1] else 1
            rows[target].append(Column(cascode.name, cascode.width, cascode.source, cascode.drain, cascode.gate,
                                       "right", "up", "up", "down", "cascodes"))
            widths[target] += cascode.width
    middle = (upper[0].x + upper[-1].x + upper[-1].width) // 2
    cascode_rows = []
    for row in rows:
        row.sort(key=lambda column: -column.width)
        ordered = pack(row[1::2][::-1] + row[0::2])
        low, high = ordered[0].x, ordered[-1].x + ordered[-1].width
        shift = (middle - (low + high) // 2) // 5 * 5
        for column in ordered:
            column.x += shift
        cascode_rows.append(ordered)
    cascode_top, cascode_bottom = cascode_rows
    for column in cascode_top:
        column.top, column.bottom = column.bottom, column.top
    for column in cascode_bottom:
        column.gate_way = "down"

    # SWITCH ROW
    # One output's switches run outward from their middle, largest group first, and the other's are their
    # mirror image, every pad outside. The inverters that drive the switch gates close the row on the band's
    # side, and the whole row is centred on the array. The drops of the row keep clear of the lower cascodes'.
    above = [column.centre for column in cascode_bottom]
    above.append(cascode_bottom[-1].x + cascode_bottom[-1].width + PAD_GAP + CUT // 2)
    group_of = {c.drain: c.source for c in cascodes.values()}
    size = {group: len(names) for group, names in groups.items()}
    halves = {}
    for output in outputs:
        steering = sorted((s for s in switches if s.drain == output), key=lambda s: (-size[group_of[s.source]], group_of[s.source]))
        halves[output] = [Column(s.name, s.width, s.source, s.drain, s.gate, "right", "down", "up", "down", s.name) for s in steering]
    order = sorted(inverters, key=lambda net: min(s.name for s in switches if s.gate == net))
    nfets = [Column(inverters[net][MOS[0]].name, inverters[net][MOS[0]].width, vss, net, inverters[net][MOS[0]].gate,
                    "left", "down", "up", "down", ("inverter", net), length=inverters[net][MOS[0]].length) for net in order]
    pfets = [Column(inverters[net][MOS[1]].name, inverters[net][MOS[1]].width, net, vdd, inverters[net][MOS[1]].gate,
                    "left", "up", "up", "down", ("inverter", net)) for net in order]
    inverter_width = clear_of(pfets, 0, [])
    switch_middle = (middle + (inverter_width + FACING_GAP) // 2) // 500 * 500
    avoid = above + [2 * switch_middle - x for x in above]
    for output, mirrored in ((outputs[0], False), (outputs[1], True)):
        clear_of(halves[output], switch_middle + ENDCAP + RUN_SPACE // 2, avoid)
        if mirrored:
            for column in halves[output]:
                column.x, column.pad = 2 * switch_middle - column.x - column.width, "left"
    switch_row = sorted(halves[outputs[0]] + halves[outputs[1]], key=lambda column: column.x)
    start = switch_row[0].x - PAD_REACH - FACING_GAP - inverter_width
    # The PMOS are the wider, so they set the inverters' pitch.
    while clear_of(pfets, start, avoid) > switch_row[0].x - PAD_REACH - FACING_GAP:
        start -= 500
    for nfet, pfet in zip(nfets, pfets):
        nfet.x = pfet.centre - nfet.width // 2
    switch_row = nfets + switch_row
    pfet_length = {d[MOS[1]].length for d in inverters.values()}
    if len(pfet_length) != 1:
        sys.exit("the trim inverters differ in length")

    cascode_length = cascode_lengths.pop()
    items = [Channel("trim_top"), Comb("cascodes_top", "n", cascode_length, cascode_top),
             Channel("trim_groups_top"), Comb("dummies_top", "n", unit_length, cover_top), Channel("trim_sources_top", True),
             Comb("units_top", "n", unit_length, upper), Channel("trim_groups"), Comb("units_bottom", "n", unit_length, lower),
             Channel("trim_sources_bottom", True), Comb("dummies_bottom", "n", unit_length, cover_bottom),
             Channel("trim_groups_bottom"), Comb("cascodes_bottom", "n", cascode_length, cascode_bottom),
             Channel("trim_cascodes", True), Comb("switches", "n", lengths.pop(), switch_row), Gap(1800), Channel("trim_out"),
             Gap(1800), Comb("inverters", "p", pfet_length.pop(), pfets), Channel("trim_supply", rail=vdd)]
    return Block("trim", items, pairs, vss)


def load_row(devices, vss, pairs):
    loads = take(devices, ["Xloadn", "Xloadp"])
    width, length = loads[0].width, loads[0].length
    for load in loads:
        if (load.width, load.length, load.count) != (width, length, 1) or load.nets[2] != vss:
            sys.exit(f"{load.name}: the loads must be equal single resistors with their body on {vss}")
        if load.width not in (350, 690, 1410, 2850, 5730):
            sys.exit(f"{load.name}: res_high_po has no body {load.width} nm wide")
    if length % (SEGMENTS * 5) or SEGMENTS % 4:
        sys.exit(f"a load of {length} nm does not split into {SEGMENTS} segments in groups of four on the 5 nm grid")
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

    # The segments stand ABBAABBA between two dummies, so both loads have their centroid at the middle.
    places = {"A": [], "B": []}
    for index in range(SEGMENTS * 2):
        places["ABBA"[index % 4]].append(index)
    segments = [(None, vss, vss)] + [None] * (2 * SEGMENTS) + [(None, vss, vss)]
    for k in range(SEGMENTS):
        segments[1 + places["A"][k]] = chains[0][k]
        segments[1 + places["B"][SEGMENTS - 1 - k]] = chains[1][k]
    return Resistors("loads", width, length // SEGMENTS, segments)


def preamp_block(devices, vss, pairs):
    loads = load_row(devices, vss, pairs)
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
    pair, row = pack(pair), pack(row)
    centre(row, pair)
    middle = (min(c.x for c in pair) + max(c.x + c.width for c in pair)) // 2
    loads.x = (middle - ((len(loads.segments) - 1) * SEGMENT_PITCH + loads.width) // 2) // 5 * 5
    items = [Channel("load_top"), loads, Channel("pair_out"), Comb("pair", "n", first.length, pair), Channel("pair_tail", True),
             Comb("tail", "n", tail.length, row), Channel("tail_ground")]
    return Block("preamp", items, pairs, vss)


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
    return Block("logic", items, pairs, vss)


def capacitors(drawing, caps, block, vss):
    """Both MIM capacitors in a column over the trim units, on one VSS bottom plate that the units' ground
    tracks hold from below. Returns the y of each top plate's met4 strap, by net."""
    if len({(cap.width, cap.length, cap.count) for cap in caps}) != 1 or any(cap.nets[1] != vss for cap in caps):
        sys.exit("the capacitors must be equal, with their bottom plates on VSS")
    width, length = caps[0].width, caps[0].length
    first = next(index for index, item in enumerate(block.items) if isinstance(item, Comb) and item.name == "dummies_top")
    last = next(index for index, item in enumerate(block.items) if isinstance(item, Comb) and item.name == "dummies_bottom")
    top, bottom = block.tops[first], block.tops[last] - block.items[last].height
    plates = [cap for cap in caps for _ in range(cap.count)]
    gap = 1000
    needed = len(plates) * length + (len(plates) - 1) * gap
    if needed > top - bottom:
        sys.exit(f"the capacitors need {needed / 1000} um over an array {(top - bottom) / 1000} um tall")
    x0 = block.band.left + block.band.width + RING + RING_CLEARANCE + 1500
    y = top_plate = (top + bottom + needed) // 2 // 5 * 5
    # The plate runs on towards the band, where via2 off the capacitors may reach the ground tracks below.
    rim = block.band.left + block.band.width + RING
    drawing.box(MET3, rim, y - needed - 300, x0 + width + 300, y + 300)
    straps = defaultdict(list)
    for cap in plates:
        y0 = y - length
        drawing.box(CAPM, x0, y0, x0 + width, y)
        drawing.box(MET4, x0 + 200, y0 + 200, x0 + width - 200, y - 200)
        for cx in range(x0 + 300, x0 + width - 300 - 199, 400):
            for cy in range(y0 + 300, y - 300 - 199, 400):
                drawing.box(VIA3, cx, cy, cx + 200, cy + 200)
        straps[cap.nets[0]].append((y0 + y) // 2 // 5 * 5)
        drawing.drawn[cap.name] += 1
        y = y0 - gap
    # The units' ground tracks under the plate hold it through via2 between the drops.
    held = 0
    for channel in block.channels():
        if not channel.tapped:
            continue
        for row, net in enumerate(channel.rows):
            y_track = channel.ys[row]
            if net != vss or not bottom < y_track < top:
                continue
            drops = [x for other, x, low, high in drawing.lines if low <= y_track + 160 and high >= y_track - 160]
            for x in range(rim + 500, x0 - 400, 500):
                if all(abs(drawing.x(other) - x) >= 400 for other in drops):
                    drawing.via2(x, y_track)
                    held += 1
    if not held:
        sys.exit("the capacitors' bottom plate meets no ground track")
    return straps, x0, (y - 300 + gap, top_plate + 300)


def strap(drawing, x_from, x_to, y):
    drawing.box(MET4, min(x_from, x_to) - 500, y - 500, max(x_from, x_to) + 500, y + 500)
    drawing.via3(x_to, y)


def rail(drawing, net, x_from, x_to, y, stacks):
    """A met5 rail from x_from to x_to, with via stacks down at each (x, lowest metal, tracks there). A stack that
    reaches met2 lands on a track of its own net inside the rail's width, or keeps clear of every track."""
    drawing.box(MET5, min(x_from, x_to) - 800, y - RAIL // 2, max(x_from, x_to) + 800, y + RAIL // 2)
    for x, low, tracks in stacks:
        at = y
        if low <= 2:
            candidates = sorted(range(y - 850, y + 851, 50), key=lambda c: abs(c - y))
            own = sorted((track for other, track in tracks if other == net and abs(track - y) <= 850), key=lambda c: abs(c - y))
            clear = [c for c in candidates if all(abs(c - track) >= 490 for _, track in tracks)]
            if not own and not clear:
                sys.exit(f"no room for a via stack of {net} at x={x / 1000} um near y={y / 1000} um")
            at = (own or clear)[0]
        drawing.stack(x, at, low, 5)


def tracks_at(block, x):
    """Net and y of the met2 tracks of a block that reach x (in the block's own coordinates)."""
    return [(net, y) for channel in block.channels() for net, y, (low, high) in zip(channel.rows, channel.ys, channel.spans)
            if low - 500 <= x <= high + 500]


def free_y(low, high, taken, rails=(), keep_out=()):
    """The y nearest the middle of low and high that keeps a rail's stacks clear of the met4 at every y taken,
    the rail clear of the other rails, and both its edges off every span in keep_out."""
    middle = (low + high) // 2
    for step in range(0, (high - low) // 2 + 100, 100):
        for y in (middle - step, middle + step):
            edges = (y - RAIL // 2, y + RAIL // 2)
            if low <= y <= high and all(abs(y - other) >= 2000 for other in taken) \
                    and all(abs(y - other) >= RAIL + 1600 for other in rails) \
                    and not any(bottom < edge < top for edge in edges for bottom, top in keep_out):
                return y // 5 * 5
    sys.exit(f"no free y for a rail between {low / 1000} and {high / 1000} um")


def matched_spans(blocks, pairs):
    """The y span of every pair of matched tracks, which a rail must cover whole or not at all."""
    spans = []
    for block in blocks:
        for channel in block.channels():
            for index, net in enumerate(channel.rows):
                if pairs.partner.get(net) in channel.rows:
                    ys = [channel.ys[index]] + channel.ys_of(pairs.partner[net])
                    spans.append((min(ys) - 400, max(ys) + 400))
    return spans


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
    supplies = (vss, vdd)
    drawing = Drawing(args.cell)
    pool = dict(devices)
    pairs = mirror(devices)

    trim = trim_block(pool, vss, vdd, pairs)
    preamp = preamp_block(pool, vss, pairs)
    caps = take(pool, ["Xcapn", "Xcapp"])
    logic = logic_block({n: d for n, d in pool.items() if d.model in MOS}, vss, vdd, pairs)
    for name in [n for n, d in pool.items() if d.model in MOS]:
        pool.pop(name)
    if pool:
        sys.exit(f"devices with no place in the layout: {sorted(pool)}")

    # SHARED NETS
    # The trim block stands left of the band, mirrored, and the preamp and the logic right of it, one above the other.
    right = [preamp, logic]
    for block in (trim, *right):
        block.plan()
    trim_users = trim.nets() | {net for cap in caps for net in cap.nets[:2]}
    right_users = preamp.nets() | logic.nets()
    global_nets = sorted((trim_users & right_users) - {vss})
    inside_right = (preamp.nets() & logic.nets()) | set(global_nets)
    cap_nets = {cap.nets[0] for cap in caps}

    def band_order(nets):
        rest = [net for net in arrange(sorted(set(nets) - set(supplies)), pairs, vss)]
        return [vss, vdd] + rest

    trim_band = band_order(trim.band_nets(set(global_nets) | cap_nets, supplies))
    right_band = band_order(preamp.band_nets(inside_right, supplies) | logic.band_nets(inside_right, supplies))

    # PLACEMENT
    band = Band(trim_band, supplies, 0)
    drawing.axis = 0
    trim.place(drawing, 0, band, supplies)
    block_rings(drawing, trim, supplies)
    straps, cap_left, plates = capacitors(drawing, caps, trim, vss)
    # The trim block is drawn about x = 0 and mirrored onto negative x, so its band ends at x = 0.
    trim_far = trim.right
    global_channel = Channel("global", rows=arrange(global_nets, pairs, vss))
    global_height = 2 * GLOBAL_MARGIN + (len(global_channel.rows) - 1) * GLOBAL_PITCH
    right_band = Band(right_band, supplies, BAND_GAP)
    drawing.axis = None
    preamp.place(drawing, 0, right_band, supplies)
    # The global tracks cross the bands on met4 beside the preamp, where only the preamp's ground riser runs, and
    # clear of the capacitors' straps, which cross the trim band on met4 as well.
    strap_ys = [y for ys in straps.values() for y in ys]
    # They start below the top of the preamp, which the analog ground rail takes above the capacitors.
    for global_top in range(preamp.tops[0] - 8000, preamp.bottom + global_height, -100):
        ys = [global_top - GLOBAL_MARGIN - index * GLOBAL_PITCH for index in range(len(global_channel.rows))]
        if all(abs(y - other) >= 1300 for y in ys for other in strap_ys):
            break
    else:
        sys.exit("no room for the global tracks beside the preamp")
    global_channel.ys = ys
    logic.place(drawing, preamp.bottom - 2000, right_band, supplies)

    for block in right:
        block_rings(drawing, block, supplies)

    # RISERS
    # Each block's ground riser holds only its own tracks, so the logic's ground meets the preamp's at the port alone.
    def global_ys(net):
        nets = {net, pairs.partner[net]} if net in pairs.shielded else {net}
        return [y for other in nets for y in global_channel.ys_of(other)]

    taken = {y for ys in straps.values() for y in ys} | set(global_channel.ys)
    risers = []
    drawing.axis = 0
    for net, xs in band.x.items():
        for x in xs:
            ys = trim.riser_ends(net) + global_ys(net)
            if net in cap_nets or pairs.partner.get(net) in cap_nets:
                ys += [y for other in (net, pairs.partner.get(net)) for y in straps.get(other, [])]
            if ys:
                drawing.riser(net, x, min(ys), max(ys), band.riser_width(net, x))
                risers.append((net, -x))
    for net, ys in straps.items():
        for y in ys:
            strap(drawing, cap_left, band.x[net][0], y)
    drawing.axis = None
    for net, xs in right_band.x.items():
        for x in xs:
            width = right_band.riser_width(net, x)
            if net == vss:
                for block in right:
                    ys = block.riser_ends(net) + (global_ys(net) if block is preamp else [])
                    if ys:
                        drawing.riser(net, x, min(ys), max(ys), width)
            else:
                ys = preamp.riser_ends(net) + logic.riser_ends(net) + global_ys(net)
                if ys:
                    drawing.riser(net, x, min(ys), max(ys), width)
            risers.append((net, x))

    # GLOBAL TRACKS
    for net, y in zip(global_channel.rows, global_channel.ys):
        xs = [x for other, x in risers if other == net]
        if len(xs) < 2:
            sys.exit(f"the global track of {net} joins {len(xs)} riser")
        drawing.box(MET4, min(xs) - 300, y - GLOBAL_TRACK // 2, max(xs) + 300, y + GLOBAL_TRACK // 2)
        for x in xs:
            drawing.via3(x, y)
    check_lines(drawing)

    # SUPPLY RAILS
    # Rails on met5 over each block, held by via stacks on the block's supply riser and, where a ring of the rail's net
    # lies under its far end, on that ring.
    analog_low = max(trim.rings[0][0][1], preamp.rings[0][0][1]) + 1500
    analog_high = min(trim.rings[0][0][3], preamp.rings[0][0][3]) - 1500
    # A rail over one capacitor's top plate and not the other's would load one preamp output alone.
    y_analog = free_y(analog_low, analog_high, taken, keep_out=matched_spans([trim, preamp], pairs) + [plates])
    trim_vss = -band.x[vss][0]
    trim_side, preamp_side, link_x = -(trim_far - RING // 2), preamp.right - RING // 2, logic.right - RING // 2
    rail(drawing, vss, trim_side, max(preamp_side, link_x), y_analog,
         [(trim_side, 1, tracks_at(trim, -trim_side)), (trim_vss, 3, []), (right_band.x[vss][0], 3, []),
          (preamp_side, 1, tracks_at(preamp, preamp_side))])
    logic_ground = next(box for box, net in logic.rings if net == vss)
    logic_supply = next(box for box, net in logic.rings if net == vdd)
    y_logic = free_y(logic_ground[1] + 1500, logic_ground[3] - 1500, taken, keep_out=matched_spans([logic], pairs))
    rail(drawing, vss, right_band.x[vss][0], link_x, y_logic, [(right_band.x[vss][0], 3, []), (link_x, 1, tracks_at(logic, link_x))])
    y_logic_vdd = free_y(logic_supply[1] + 1500, logic_supply[3] - 1500, taken, keep_out=matched_spans([logic], pairs))
    rail(drawing, vdd, right_band.x[vdd][0], link_x - 3000, y_logic_vdd, [(right_band.x[vdd][0], 3, [])])
    loads = next(index for index, item in enumerate(preamp.items) if isinstance(item, Resistors))
    y_loads = free_y(preamp.tops[loads] - preamp.items[loads].height, preamp.tops[0] - RAIL // 2, taken, [y_analog],
                     matched_spans([preamp], pairs))
    rail(drawing, vdd, right_band.x[vdd][0], preamp.right - 2000, y_loads, [(right_band.x[vdd][0], 3, [])])
    trim_supply = next(box for box, net in trim.rings if net == vdd)
    y_trim_vdd = (trim_supply[1] + trim_supply[3]) // 10 * 5
    rail(drawing, vdd, trim_side, -band.x[vdd][0], y_trim_vdd, [(trim_side, 1, tracks_at(trim, -trim_side)), (-band.x[vdd][0], 3, [])])
    # The logic's ground meets the analog ground at the port, by a met4 link on the logic's far side.
    drawing.box(MET4, link_x - 700, y_logic - 700, link_x + 700, y_analog + 700)
    drawing.square(VIA4, link_x, y_analog, 800)
    port_at = {vss: (MET5, link_x, y_analog)}

    # PORT LABELS
    for port in ports:
        if port in port_at:
            layer, x, y = port_at[port]
            drawing.label(layer, port, x, y)
            continue
        found = None
        for block, mirrored in ((trim, True), (preamp, False), (logic, False)):
            channel = next((c for c in block.channels() if port in c.rows), None)
            if channel is not None:
                found = (channel, mirrored)
                break
        if found is None:
            sys.exit(f"port {port} has no track to carry its label")
        channel, mirrored = found
        row = channel.rows.index(port)
        drawing.axis = 0 if mirrored else None
        drawing.label(MET2, port, channel.spans[row][0] + 200, channel.ys[row])
        drawing.axis = None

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
