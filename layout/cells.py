import os
import shutil
import sys
import tempfile

import klayout.db as db

# GRID
PITCH = 0.8  # every via column and track
WIRE = 0.3
VIA = 0.19
GAP = 1.0  # between devices in a row

# LAYERS
ACTIV, POLY, CONT, NWELL, PSD, EXTBLOCK = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (111, 0)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]  # Metal1 to Metal5, TopMetal1
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]  # the via above each metal
TEXT = 25  # the datatype of net labels on a metal

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout')
os.environ.setdefault('KLAYOUT_PATH', KIT)
sys.modules['pya'] = db  # the kit's PCells import pya
sys.path += [os.path.join(KIT, 'python'), os.path.join(KIT, 'python', 'pycell4klayout-api', 'source', 'python')]
# The kit's PCell library writes preprocessed modules into the temp folder under fixed names, so two
# scripts at once would remove each other's files. Each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix='layout_')
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = None

# DEVICE TABLES OF THE CELL
SIZES = {}  # w and l in um as in the schematic, ng fingers
MOS = {}  # type, drain, gate, source
RESISTORS = {}  # name to its two ends
CAPACITORS = {}  # name to its top and bottom plates
TIES = {'n': 'vss', 'p': 'vdd'}


def start(name, sizes, mos, resistors=None, capacitors=None):
    """Open the top cell and take the tables that its rows are built from."""
    global top
    top = layout.create_cell(name)
    SIZES.update(sizes)
    MOS.update(mos)
    RESISTORS.update(resistors or {})
    CAPACITORS.update(capacitors or {})


def write(gds):
    os.makedirs(os.path.dirname(gds) or '.', exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    top.write(gds, options)
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*layer)).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(level, x, y):
    """A via from METAL[level] to the metal above it, with a pad on Metal1 where that is needed."""
    square(VIAS[level], x, y, VIA)
    if level == 0:
        square(METAL[0], x, y, 0.31)


def label(level, text, x, y):
    layer = layout.layer(METAL[level][0], TEXT)
    top.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def stack(x, y, low, high):
    """Vias from METAL[low] up to METAL[high] at one point, with a pad on each metal between them."""
    for level in range(low, high):
        via(level, x, y)
        if level > low:
            square(METAL[level], x, y, 0.42)


def hwire(level, y, x0, x1, width=WIRE):
    """A wire along x on METAL[level], reaching 0.2 um past both ends to cover their vias."""
    rect(METAL[level], min(x0, x1) - 0.2, y - width / 2, max(x0, x1) + 0.2, y + width / 2)


def vwire(level, x, y0, y1, width=WIRE):
    rect(METAL[level], x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


def pcell(name, **params):
    """A variant of one of the kit's PCells, with lengths in um."""
    values = {key: f'{snap(value):g}u' if isinstance(value, float) else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, 'SG13_dev', values)
    if cell is None:
        raise SystemExit(f'the kit has no PCell {name}')
    return cell


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))


def boxes(cell, layer):
    return sorted({(box.left, box.bottom, box.right, box.top) for box in
                   (shape.dbbox() for shape in cell.shapes(layout.layer(*layer)).each())})


def tie(kind, x0, y0, x1, y1):
    """A substrate tie (kind n, for NMOS) or a well tie (kind p) over a rectangle, with its Metal1."""
    place(pcell('ptap1' if kind == 'n' else 'ntap1', w=float(snap(x1 - x0)), l=float(snap(y1 - y0))), x0, y0)


def narrow(kind, length, x, y, vertical=False):
    """A kit nmos or pmos of one 0.15 um finger, whose ends are contact heads wider than the channel.

    It lies along x from x with its channel on y, or stands along y from y with its channel on x.
    The gate takes a contact on a poly tab beside the middle of the channel, above it or to its
    right. Returns the two ends and the gate, each with a Via1 onto a Metal2 pad.
    """
    cell = pcell('nmos' if kind == 'n' else 'pmos', w=0.15, l=float(length), ng=1)
    first, last, middle = 0.15, length + 0.59, 0.37 + length / 2  # from the cell's origin along the channel
    if vertical:
        place(cell, x + 0.15, y, rotation=1)
        ends = [(x, y + first), (x, y + last)]
        gate = (x + 0.51, y + middle)
        rect(POLY, x + 0.1, gate[1] - 0.15, x + 0.66, gate[1] + 0.15)
    else:
        place(cell, x, y - 0.15)
        ends = [(x + first, y), (x + last, y)]
        gate = (x + middle, y + 0.51)
        rect(POLY, gate[0] - 0.15, y + 0.1, gate[0] + 0.15, y + 0.66)
    square(CONT, *gate, 0.16)
    for point in ends + [gate]:
        via(0, *point)
        square(METAL[1], *point, 0.42)  # of the Metal2 minimum area where nothing else joins it
    return [tuple(snap(value) for value in point) for point in ends + [gate]]


# ELEMENTS OF A ROW
class Transistor:
    """A kit nmos or pmos with its drain, source and gate on Metal2 straps, and one via column for each net."""

    space = 0.0

    def __init__(self, token, kind, nets, width, length, fingers, gate_first=False):
        finger = width / fingers
        if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SystemExit(f'{token}: a finger of {finger:g} um would be drawn without contacts')
        self.kind, self.nets = kind, nets
        self.cell = pcell('nmos' if kind == 'n' else 'pmos', w=float(width), l=float(length), ng=fingers)
        active = max(boxes(self.cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.active, self.height = active[2] - active[0], active[3] - active[1]
        strips = [(left + right) / 2 for left, bottom, right, up in boxes(self.cell, METAL[0]) if up - bottom > self.height - 0.01]
        self.strips = sorted(set(strips))
        self.gates = sorted({(left + right) / 2 for left, _, right, _ in boxes(self.cell, POLY)})
        drain, gate, source = nets
        self.columns = list(dict.fromkeys((gate, drain, source) if gate_first else nets))
        self.width = max(self.active, PITCH * len(self.columns))
        self.top = self.height + 0.48

    def slots(self, x):
        return {net: snap(x + PITCH / 2 + PITCH * n) for n, net in enumerate(self.columns)}

    def draw(self, x, y):
        left = snap(x + (self.width - self.active) / 2)
        place(self.cell, left, y)
        # A finger under about 1 um has no room for both straps, so its source strap drops below it.
        levels = {'s': y + min(0.24, self.height - 0.75), 'd': y + self.height - 0.24, 'g': y + self.height + 0.33}

        # source and drain straps
        for n, strip in enumerate(self.strips):
            via(0, left + strip, levels['sd'[n % 2]])
            if levels['s'] < y + 0.24 and n % 2 == 0:
                rect(METAL[0], left + strip - 0.08, levels['s'], left + strip + 0.08, y + 0.1)
        for key in 'sd':
            rect(METAL[1], x, levels[key] - 0.14, x + self.width, levels[key] + 0.14)

        # gate bar over the fingers
        rect(POLY, left, y + self.height + 0.18, left + self.active, y + self.height + 0.48)
        rect(METAL[0], left, y + self.height + 0.19, left + self.active, y + self.height + 0.47)
        rect(METAL[1], x, levels['g'] - 0.15, x + self.width, levels['g'] + 0.15)
        for finger in self.gates:
            square(CONT, left + finger, levels['g'], 0.16)
            square(VIAS[0], left + finger, levels['g'], VIA)

        points = []
        for net, slot in self.slots(x).items():
            points += [(net, slot, levels[key]) for key, one in zip('dgs', self.nets) if one == net]
        return points


class Resistor:
    """The kit's rppd laid on its side, with a via column at each end.

    With dummies, a strip of the same size lies above and below it, its ends joined by Metal1 bars
    outside the real ends and down to the row's substrate tie.
    """

    kind = 'r'
    space = 2.5  # clear of the well of the row
    strip_space = 0.4  # the salicide blocks of neighbouring strips abut

    def __init__(self, name, ends, tie=None):
        self.strip_width, self.length = SIZES[name]
        self.ends, self.tie = ends, tie
        self.cell = pcell('rppd', w=float(self.strip_width), l=float(self.length), b=0)
        self.pitch = self.strip_width + self.strip_space
        self.strips = 3 if tie else 1
        self.bars = 0.8 if tie else 0.0
        self.width = self.length + 1.22 + 2 * self.bars
        self.top = self.pitch * self.strips - self.strip_space + 0.4

    def slots(self, x):
        x += self.bars
        return {self.ends[0]: snap(x + 0.61 + self.length + 0.28), self.ends[1]: snap(x + 0.33)}

    def draw(self, x, y):
        for strip in range(self.strips):
            place(self.cell, x + self.bars + 0.61 + self.length, y + 0.2 + self.pitch * strip, rotation=1)
        if self.tie:
            self.draw_dummy_ties(x, y)
        middle = y + 0.2 + self.pitch * (self.strips // 2) + self.strip_width / 2
        points = []
        for net, slot in self.slots(x).items():
            via(0, slot, middle)
            rect(METAL[1], slot - 0.15, middle - 0.3, slot + 0.15, middle + 0.3)
            points.append((net, slot, middle))
        return points

    def draw_dummy_ties(self, x, y):
        # The heads of neighbouring strips sit closer than the pSD and EXTBlock spaces, so one shape
        # of each covers the stack.
        for layer in (PSD, EXTBLOCK):
            rect(layer, x + self.bars, y + 0.02, x + self.bars + self.length + 1.22, y + self.top - 0.02)
        ends = [x + self.bars + 0.18, x + self.bars + 0.43 + self.length + 0.61]
        bars = [x + 0.2, x + self.width - 0.2]
        for strip in (0, self.strips - 1):
            low = y + 0.22 + self.pitch * strip
            for end, bar in zip(ends, bars):
                rect(METAL[0], end, low, bar, low + self.strip_width - 0.04)
        for bar in bars:
            rect(METAL[0], bar - 0.2, y - 1.6, bar + 0.2, y + self.top - 0.2)


class Capacitor:
    """The buffer's cmim, first in its row, fed from the two lowest tracks of the row's channel."""

    kind, space, top = 'c', 0.0, 0.0

    def __init__(self, name, plates):
        self.plates = plates
        self.size = SIZES[name]
        self.cell = pcell('cmim', w=float(self.size[0]), l=float(self.size[1]))
        self.width = 2.6 + self.size[0] + 0.6
        self.height = self.size[1] + 1.2 - 1.8

    def slots(self, x):
        return {net: None for net in self.plates}

    def draw(self, x, y):
        self.x, self.y = x + 2.6, y - 1.2
        place(self.cell, self.x, self.y)
        return []

    def taps(self, tracks):
        """The top plate reaches its track through TopMetal1 and a TopVia1 left of the plate."""
        top_net, bottom_net = self.plates
        height = tracks[top_net]
        heights = [tracks[net] for net in self.plates]
        if not self.y + 1.0 <= min(heights) < max(heights) <= self.y + self.size[1] - 1.0:
            raise SystemExit('the tracks of the compensation capacitor miss its plates')
        rect(METAL[5], self.x - 2.6, height - 1.0, self.x + 0.5, height + 1.0)
        square(METAL[4], self.x - 1.9, height, 0.62)
        square(VIAS[4], self.x - 1.9, height, 0.42)
        return {top_net: (self.x - 1.9, 3), bottom_net: (self.x + self.size[0] / 2, 3)}


def element(token, tie, gate_first=False):
    if token in CAPACITORS:
        return Capacitor(token, CAPACITORS[token])
    if token in RESISTORS:
        return Resistor(token, RESISTORS[token])
    if token.startswith('R:'):
        return Resistor(token[2:], RESISTORS[token[2:]], tie)
    if token.startswith('D:'):
        width, length, fingers = SIZES[token[2:]]
        return Transistor(token, MOS[token[2:]][0], (tie, tie, tie), width / fingers, length, 1)
    name, _, part = token.partition(':')
    width, length, fingers = SIZES[name]
    if not part:
        return Transistor(token, MOS[name][0], MOS[name][1:], width, length, fingers, gate_first)

    # Parts differ by one finger at most where ng does not divide, and a single finger is cut in width.
    which, parts = map(int, part.split('/'))
    if fingers < parts:
        return Transistor(token, MOS[name][0], MOS[name][1:], width / parts, length, 1, gate_first)
    share = fingers // parts + (which <= fingers % parts)
    return Transistor(token, MOS[name][0], MOS[name][1:], width / fingers * share, length, share, gate_first)


# ROWS
class Row:
    """Elements side by side over a tie, with a channel of Metal4 tracks above them.

    The guarded net takes the top track with an empty one below it, to keep its coupling low. Tracks
    follow order from the bottom up where one is given, and the nets it leaves out follow in the order
    of their first columns. gate_first puts each gate on the device's first via column.
    """

    def __init__(self, kind, tokens, order=(), guarded=None, gate_first=False):
        self.kind, self.tie = kind, TIES[kind]
        self.parts, x = [], 0.0
        for token in tokens:
            part = element(token, self.tie, gate_first)
            x += part.space
            self.parts.append((part, x))
            x += part.width + GAP
        self.width = x - GAP
        self.devices = max(part.top for part, _ in self.parts)
        nets = [net for part, at in self.parts for net in part.slots(at)]

        nets = list(dict.fromkeys(nets))
        nets = [net for net in order if net in nets] + [net for net in nets if net not in order]
        nets = sorted(nets, key=lambda net: net == guarded)
        nets[-1:] = [None, guarded] if nets[-1] == guarded else nets[-1:]
        self.order = nets
        self.height = max([2.0 + self.devices + 1.0 + PITCH * len(nets) + 0.6] +
                          [2.0 + part.height + 1.0 for part, _ in self.parts if part.kind == 'c'])

    def draw(self, x, y):
        base = y + 2.0
        self.tracks = {net: snap(base + self.devices + 1.0 + PITCH * n) for n, net in enumerate(self.order) if net}
        tied = [part for part, _ in self.parts if part.kind == self.kind or getattr(part, 'tie', None)]
        spans = [(x + at, x + at + part.width) for part, at in self.parts if part in tied]
        ends = (spans[0][0] - 0.5, max(right for _, right in spans) + 0.5)

        # substrate or well tie along the row
        tie = pcell('ptap1' if self.kind == 'n' else 'ntap1', w=float(snap(ends[1] - ends[0])), l=1.0)
        place(tie, ends[0], base - 1.8)
        if self.kind == 'p':
            rect(NWELL, ends[0] - 0.6, base - 2.4, ends[1] + 0.6, base + self.devices + 0.3)

        self.points, self.taps = [], {}
        for part, at in self.parts:
            self.points += part.draw(x + at, base)
            if part.kind == 'c':
                self.taps.update(part.taps(self.tracks))
            if part in tied and self.tie in part.slots(x + at):
                slot = part.slots(x + at)[self.tie]
                via(0, slot, base - 1.3)
                rect(METAL[1], slot - 0.15, base - 1.6, slot + 0.15, base - 1.0)
                self.points.append((self.tie, slot, base - 1.3))

    def wire(self, taps):
        """Via columns from the devices up to the tracks, and each track from its first column to its last tap.

        taps gives each net a list of (x, level): a via from METAL[level] at x onto the track, or none for level None.
        """
        columns = {}
        for net, slot, height in self.points:
            square(VIAS[1], slot, height, VIA)
            columns.setdefault((net, slot), []).append(height)
        for (net, slot), heights in columns.items():
            track = self.tracks[net]
            rect(METAL[2], slot - WIRE / 2, min(heights) - 0.2, slot + WIRE / 2, track + 0.2)
            via(2, slot, track)
        for net, track in self.tracks.items():
            xs = [slot for one, slot in columns if one == net] + [tap for tap, _ in taps.get(net, [])]
            rect(METAL[3], min(xs) - 0.2, track - WIRE / 2, max(xs) + 0.2, track + WIRE / 2)
            for tap, level in taps.get(net, []):
                if level:
                    via(level, tap, track)
