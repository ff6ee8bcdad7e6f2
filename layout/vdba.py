import os
import shutil
import sys
import tempfile

import klayout.db as db

# DEVICE SIZES
# w and l in um as in the schematic, ng fingers
SIZES = {
    'XBST': (19.2, 2, 4),
    'XBS': (19.2, 4, 4),
    'XBPT': (4, 0.5, 1),
    'XBPB': (4, 4, 1),
    'XBQT': (4, 0.5, 1),
    'XBQB': (4, 4, 1),
    'XBNT': (2, 0.5, 1),
    'XBNB': (2, 8, 1),
    'XPA': (10, 3, 2),
    'XNA': (10, 3, 2),
    'XTA1T': (76.8, 2, 16),
    'XTA1': (76.8, 4, 16),
    'XTA2T': (76.8, 2, 16),
    'XTA2': (76.8, 4, 16),
    'XLPA': (24, 0.4, 6),
    'XCLPA': (16, 0.5, 4),
    'XOPA': (24, 0.4, 6),
    'XCOPA': (16, 0.5, 4),
    'XLNA': (24, 0.4, 6),
    'XCLNA': (16, 0.5, 4),
    'XONA': (24, 0.4, 6),
    'XCONA': (16, 0.5, 4),
    'XMCA': (8, 0.5, 2),
    'XMDA': (8, 0.5, 2),
    'XMKA': (8, 0.5, 2),
    'XMOA': (8, 0.5, 2),
    'XPB': (10, 3, 2),
    'XNB': (10, 3, 2),
    'XTB1T': (76.8, 2, 16),
    'XTB1': (76.8, 4, 16),
    'XTB2T': (76.8, 2, 16),
    'XTB2': (76.8, 4, 16),
    'XLPB': (24, 0.4, 6),
    'XCLPB': (16, 0.5, 4),
    'XOPB': (24, 0.4, 6),
    'XCOPB': (16, 0.5, 4),
    'XLNB': (24, 0.4, 6),
    'XCLNB': (16, 0.5, 4),
    'XONB': (24, 0.4, 6),
    'XCONB': (16, 0.5, 4),
    'XMCB': (8, 0.5, 2),
    'XMDB': (8, 0.5, 2),
    'XMKB': (8, 0.5, 2),
    'XMOB': (8, 0.5, 2),
    'XSN': (1, 0.5, 1),
    'XSP': (1, 0.5, 1),
    'XSG': (1, 0.5, 1),
    'XKP': (1, 0.5, 1),
    'XKN': (1, 0.5, 1),
    'XBUF/XM1': (40, 1, 8),
    'XBUF/XM2': (40, 1, 8),
    'XBUF/XM5': (16, 2, 4),
    'XBUF/XM3': (8.7, 0.2, 2),
    'XBUF/XM4': (8.7, 0.2, 2),
    'XBUF/XM6': (95.7, 0.2, 22),
    'XBUF/XM7': (88, 2, 22),
    'XBUF/XR1': (1, 10),
    'XBUF/XC1': (14.5, 14.5),
    'XC1': (40.8, 40.8),
    'XC2': (40.8, 40.8),
    'XC3': (40.8, 40.8),
    'XC4': (40.8, 40.8),
}

# CONNECTIONS
# transistors as type, drain, gate, source (bodies on vss and vdd)
MOS = {
    'XBST': ('n', 'vcp', 'vbn', 'mbs'),
    'XBS': ('n', 'mbs', 'vbn', 'vss'),
    'XBPT': ('p', 'vcp', 'vcp', 'ypc'),
    'XBPB': ('p', 'ypc', 'vcp', 'vdd'),
    'XBQT': ('p', 'vcn', 'vcp', 'yqc'),
    'XBQB': ('p', 'yqc', 'vcp', 'vdd'),
    'XBNT': ('n', 'vcn', 'vcn', 'ync'),
    'XBNB': ('n', 'ync', 'vcn', 'vss'),
    'XPA': ('n', 'dpa', 'p', 'sa'),
    'XNA': ('n', 'dna', 'n', 'sa'),
    'XTA1T': ('n', 'sa', 'vbn', 'mta1'),
    'XTA1': ('n', 'mta1', 'vbn', 'vss'),
    'XTA2T': ('n', 'sa', 'vbn', 'mta2'),
    'XTA2': ('n', 'mta2', 'vbn', 'vss'),
    'XLPA': ('p', 'mpa', 'dpa', 'vdd'),
    'XCLPA': ('p', 'dpa', 'vcp', 'mpa'),
    'XOPA': ('p', 'mopa', 'dpa', 'vdd'),
    'XCOPA': ('p', 'z', 'vcp', 'mopa'),
    'XLNA': ('p', 'mna', 'dna', 'vdd'),
    'XCLNA': ('p', 'dna', 'vcp', 'mna'),
    'XONA': ('p', 'mona', 'dna', 'vdd'),
    'XCONA': ('p', 'casa', 'vcp', 'mona'),
    'XMCA': ('n', 'casa', 'vcn', 'dma'),
    'XMDA': ('n', 'dma', 'casa', 'vss'),
    'XMKA': ('n', 'z', 'vcn', 'zca'),
    'XMOA': ('n', 'zca', 'casa', 'vss'),
    'XPB': ('n', 'dpb', 'p', 'sb'),
    'XNB': ('n', 'dnb', 'n', 'sb'),
    'XTB1T': ('n', 'sb', 'tg', 'mtb1'),
    'XTB1': ('n', 'mtb1', 'tg', 'vss'),
    'XTB2T': ('n', 'sb', 'tg', 'mtb2'),
    'XTB2': ('n', 'mtb2', 'tg', 'vss'),
    'XLPB': ('p', 'mpb', 'dpb', 'vdd'),
    'XCLPB': ('p', 'dpb', 'vcp', 'mpb'),
    'XOPB': ('p', 'mopb', 'dpb', 'vdd'),
    'XCOPB': ('p', 'z', 'vcp', 'mopb'),
    'XLNB': ('p', 'mnb', 'dnb', 'vdd'),
    'XCLNB': ('p', 'dnb', 'vcp', 'mnb'),
    'XONB': ('p', 'monb', 'dnb', 'vdd'),
    'XCONB': ('p', 'casb', 'vcp', 'monb'),
    'XMCB': ('n', 'casb', 'vcn', 'dmb'),
    'XMDB': ('n', 'dmb', 'casb', 'vss'),
    'XMKB': ('n', 'z', 'vcn', 'zcb'),
    'XMOB': ('n', 'zcb', 'casb', 'vss'),
    'XSN': ('n', 'vbn', 'rng', 'tg'),
    'XSP': ('p', 'vbn', 'rng_n', 'tg'),
    'XSG': ('n', 'tg', 'rng_n', 'vss'),
    'XKP': ('p', 'dpb', 'rng', 'vdd'),
    'XKN': ('p', 'dnb', 'rng', 'vdd'),
    'XBUF/XM1': ('n', 'd1', 'ws', 'tail'),
    'XBUF/XM2': ('n', 'x', 'z', 'tail'),
    'XBUF/XM5': ('n', 'tail', 'vbb', 'vss'),
    'XBUF/XM3': ('p', 'd1', 'd1', 'vdd'),
    'XBUF/XM4': ('p', 'x', 'd1', 'vdd'),
    'XBUF/XM6': ('p', 'w', 'x', 'vdd'),
    'XBUF/XM7': ('n', 'w', 'vbb', 'vss'),
}
RESISTOR = ('XBUF/XR1', 'x', 'rc')
COMPENSATION = ('XBUF/XC1', 'rc', 'w')  # top plate, bottom plate
INTEGRATOR = ('XC1', 'XC2', 'XC3', 'XC4')  # top plates on z, bottom plates on cb
PORTS = ('p', 'n', 'z', 'w', 'ws', 'cb', 'rng', 'rng_n', 'vbn', 'vbb', 'vdd', 'vss')
PROBES = ('sa', 'mta1', 'mta2')  # inner nets that the ota bench reads, labelled to keep their names in extraction

# PLACEMENT
# Rows from the bottom up, left of the spines and right of them under the plates. NAME:k/n is
# the k-th of n parts of a device, and D:NAME a dummy finger of NAME tied to the row's tie.
PAIRS = ('n', ['D:XPA', 'XPA:1/2', 'XNA:1/2', 'XPB:1/2', 'XNB:1/2', 'XNB:2/2', 'XPB:2/2', 'XNA:2/2', 'XPA:2/2', 'D:XPA',
               'XSN', 'XSG', 'XBST', 'XBS', 'XBNT', 'XBNB'])
BUFFER_P = ('p', ['XBUF/XC1', 'XBUF/XM6:1/2', 'XBUF/XM6:2/2',
                  'D:XBUF/XM3', 'XBUF/XM3:1/2', 'XBUF/XM4:1/2', 'XBUF/XM4:2/2', 'XBUF/XM3:2/2', 'D:XBUF/XM3',
                  'XSP', 'XKP', 'XKN', 'XBPT', 'XBPB', 'XBQT', 'XBQB', 'XBUF/XR1'])
BUFFER_N = ('n', ['XBUF/XM7:1/2', 'XBUF/XM7:2/2', 'XBUF/XM5',
                  'D:XBUF/XM1', 'XBUF/XM1:1/2', 'XBUF/XM2:1/2', 'XBUF/XM2:2/2', 'XBUF/XM1:2/2', 'D:XBUF/XM1'])
MIRRORS_N = ('n', ['D:XMDA', 'XMDA:1/2', 'XMOA:1/2', 'XMDB:1/2', 'XMOB:1/2', 'XMOB:2/2', 'XMDB:2/2', 'XMOA:2/2', 'XMDA:2/2', 'D:XMDA',
                   'D:XMCA', 'XMCA:1/2', 'XMKA:1/2', 'XMCB:1/2', 'XMKB:1/2', 'XMKB:2/2', 'XMCB:2/2', 'XMKA:2/2', 'XMCA:2/2', 'D:XMCA'])
CASCODES_P = ('p', ['D:XCLNA', 'XCLNA:1/2', 'XCONA:1/2', 'XCONA:2/2', 'XCLNA:2/2', 'XCLNB:1/2', 'XCONB:1/2', 'XCONB:2/2', 'XCLNB:2/2',
                    'XCLPB:1/2', 'XCOPB:1/2', 'XCOPB:2/2', 'XCLPB:2/2', 'XCLPA:1/2', 'XCOPA:1/2', 'XCOPA:2/2', 'XCLPA:2/2', 'D:XCLNA'])
MIRRORS_P = ('p', ['D:XLNA', 'XLNA:1/2', 'XONA:1/2', 'XONA:2/2', 'XLNA:2/2', 'XLNB:1/2', 'XONB:1/2', 'XONB:2/2', 'XLNB:2/2',
                   'XLPB:1/2', 'XOPB:1/2', 'XOPB:2/2', 'XLPB:2/2', 'XLPA:1/2', 'XOPA:1/2', 'XOPA:2/2', 'XLPA:2/2', 'D:XLNA'])
# The four tails in a 4 by 4 common centroid, each a long device under a short one of the same
# width, and the short ones in the same pattern above
TAILS = [('n', ['D:XTA1', 'XTA1:1/4', 'XTB1:1/4', 'XTB2:1/4', 'XTA2:1/4', 'D:XTA1']),
         ('n', ['D:XTA1', 'XTB2:2/4', 'XTA2:2/4', 'XTA1:2/4', 'XTB1:2/4', 'D:XTA1']),
         ('n', ['D:XTA1', 'XTB1:3/4', 'XTA1:3/4', 'XTA2:3/4', 'XTB2:3/4', 'D:XTA1']),
         ('n', ['D:XTA1', 'XTA2:4/4', 'XTB2:4/4', 'XTB1:4/4', 'XTA1:4/4', 'D:XTA1']),
         ('n', ['D:XTA1T', 'XTA1T:1/4', 'XTB1T:1/4', 'XTB2T:1/4', 'XTA2T:1/4', 'D:XTA1T']),
         ('n', ['D:XTA1T', 'XTB2T:2/4', 'XTA2T:2/4', 'XTA1T:2/4', 'XTB1T:2/4', 'D:XTA1T']),
         ('n', ['D:XTA1T', 'XTB1T:3/4', 'XTA1T:3/4', 'XTA2T:3/4', 'XTB2T:3/4', 'D:XTA1T']),
         ('n', ['D:XTA1T', 'XTA2T:4/4', 'XTB2T:4/4', 'XTB1T:4/4', 'XTA1T:4/4', 'D:XTA1T'])]
LEFT = [PAIRS, BUFFER_P, BUFFER_N, MIRRORS_N, CASCODES_P, MIRRORS_P]  # z on three neighbouring rows
RIGHT = TAILS
TIES = {'n': 'vss', 'p': 'vdd'}
SPINE_ORDER = ['rng', 'rng_n']  # first from the left, far from z, which is the last spine beside the plates

# GRID
PITCH = 0.8  # every via column and track
WIRE = 0.3
VIA = 0.19
GAP = 1.0  # between devices in a row

# LAYERS
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]  # Metal1 to Metal5, TopMetal1
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]  # the via above each metal
TEXT = 25  # the datatype of net labels on a metal

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout')
os.environ.setdefault('KLAYOUT_PATH', KIT)
sys.modules['pya'] = db  # the kit's PCells import pya
sys.path += [os.path.join(KIT, 'python'), os.path.join(KIT, 'python', 'pycell4klayout-api', 'source', 'python')]
# The kit's PCell library writes preprocessed modules into the temp folder under fixed names, so two
# scripts at once would remove each other's files. Each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix='vdba_layout_')
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('vdba')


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


# ELEMENTS OF A ROW
class Transistor:
    """A kit nmos or pmos with its drain, source and gate on Metal2 straps, and one via column for each net."""

    space = 0.0

    def __init__(self, token, kind, nets, width, length, fingers):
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
        self.columns = list(dict.fromkeys(nets))
        self.width = max(self.active, PITCH * len(self.columns))
        self.top = self.height + 0.48

    def slots(self, x):
        return {net: snap(x + PITCH / 2 + PITCH * n) for n, net in enumerate(self.columns)}

    def draw(self, x, y):
        left = snap(x + (self.width - self.active) / 2)
        place(self.cell, left, y)
        levels = {'s': y + 0.24, 'd': y + self.height - 0.24, 'g': y + self.height + 0.33}

        # source and drain straps
        for n, strip in enumerate(self.strips):
            via(0, left + strip, levels['sd'[n % 2]])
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
    """The kit's rppd laid on its side, with a via column at each end."""

    kind = 'r'
    space = 2.5  # clear of the well of the row

    def __init__(self, name, ends):
        width, length = SIZES[name]
        self.ends = ends
        self.cell = pcell('rppd', w=float(width), l=float(length), b=0)
        self.length = length
        self.width = length + 1.22
        self.top = 1.4

    def slots(self, x):
        return {self.ends[0]: snap(x + 0.61 + self.length + 0.28), self.ends[1]: snap(x + 0.33)}

    def draw(self, x, y):
        place(self.cell, x + 0.61 + self.length, y + 0.2, rotation=1)
        points = []
        for net, slot in self.slots(x).items():
            via(0, slot, y + 0.7)
            rect(METAL[1], slot - 0.15, y + 0.4, slot + 0.15, y + 1.0)
            points.append((net, slot, y + 0.7))
        return points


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


def element(token, tie):
    if token == COMPENSATION[0]:
        return Capacitor(token, COMPENSATION[1:])
    if token == RESISTOR[0]:
        return Resistor(token, RESISTOR[1:])
    if token.startswith('D:'):
        width, length, fingers = SIZES[token[2:]]
        return Transistor(token, MOS[token[2:]][0], (tie, tie, tie), width / fingers, length, 1)
    name, _, part = token.partition(':')
    width, length, fingers = SIZES[name]
    if not part:
        return Transistor(token, MOS[name][0], MOS[name][1:], width, length, fingers)

    # Parts differ by one finger at most where ng does not divide, and a single finger is cut in width.
    which, parts = map(int, part.split('/'))
    if fingers < parts:
        return Transistor(token, MOS[name][0], MOS[name][1:], width / parts, length, 1)
    share = fingers // parts + (which <= fingers % parts)
    return Transistor(token, MOS[name][0], MOS[name][1:], width / fingers * share, length, share)


# ROWS
class Row:
    """Elements side by side over a tie, with a channel of Metal4 tracks above them."""

    def __init__(self, kind, tokens):
        self.kind, self.tie = kind, TIES[kind]
        self.parts, x = [], 0.0
        for token in tokens:
            part = element(token, self.tie)
            x += part.space
            self.parts.append((part, x))
            x += part.width + GAP
        self.width = x - GAP
        self.devices = max(part.top for part, _ in self.parts)
        nets = [net for part, at in self.parts for net in part.slots(at)]

        # z takes the top track with an empty one below it, to keep its coupling low
        nets = sorted(dict.fromkeys(nets), key=lambda net: net == 'z')
        nets[-1:] = [None, 'z'] if nets[-1] == 'z' else nets[-1:]
        self.order = nets
        self.height = max([2.0 + self.devices + 1.0 + PITCH * len(nets) + 0.6] +
                          [2.0 + part.height + 1.0 for part, _ in self.parts if part.kind == 'c'])

    def draw(self, x, y):
        base = y + 2.0
        self.tracks = {net: snap(base + self.devices + 1.0 + PITCH * n) for n, net in enumerate(self.order) if net}
        transistors = [(part, x + at) for part, at in self.parts if part.kind == self.kind]
        ends = (transistors[0][1] - 0.5, max(at + part.width for part, at in transistors) + 0.5)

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
            if part.kind == self.kind and self.tie in part.slots(x + at):
                slot = part.slots(x + at)[self.tie]
                via(0, slot, base - 1.3)
                rect(METAL[1], slot - 0.15, base - 1.6, slot + 0.15, base - 1.0)
                self.points.append((self.tie, slot, base - 1.3))


left, right = [Row(*row) for row in LEFT], [Row(*row) for row in RIGHT]
rows = left + right

# SPINES
# Nets of the rows beside the plates run on Metal3 spines, which the tracks of the left rows
# reach from Metal4 and those of the right rows from Metal2, so the two sides never cross.
used = {}
for row in rows:
    for net in filter(None, row.order):
        used[net] = used.get(net, 0) + 1
shared = sorted({net for row in right for net in row.order if net})
spined = [net for net in used if (used[net] > 1 or net in PORTS) and net not in shared]
spined = [net for net in SPINE_ORDER if net in spined] + sorted(set(spined) - set(SPINE_ORDER) - {'z'})
start = max(row.width for row in left) + 2.0
spines = {net: snap(start + PITCH * n) for n, net in enumerate(spined + shared + [None, 'z']) if net}

# FLOORPLAN
y = 0.0
for row in left:
    row.draw(0.0, y)
    y += row.height
beside = spines['z'] + 3.0
y = 0.0
for row in right:
    row.draw(beside, y)
    y += row.height
    for net, track in row.tracks.items():
        square(METAL[2], beside - 0.6, track, 0.42)
        via(1, beside - 0.6, track)
        via(2, beside - 0.6, track)
        rect(METAL[1], spines[net] - 0.2, track - WIRE / 2, beside - 0.4, track + WIRE / 2)
        via(1, spines[net], track)
        row.taps[net] = (beside - 0.6, None)

# VIA COLUMNS AND TRACKS
for row in rows:
    columns = {}
    for net, slot, height in row.points:
        square(VIAS[1], slot, height, VIA)
        columns.setdefault((net, slot), []).append(height)
    for (net, slot), heights in columns.items():
        track = row.tracks[net]
        rect(METAL[2], slot - WIRE / 2, min(heights) - 0.2, slot + WIRE / 2, track + 0.2)
        via(2, slot, track)
    for net, track in row.tracks.items():
        taps = [row.taps[net]] if net in row.taps else []
        if net in spines and row in left:
            taps.append((spines[net], 2 if net in shared else 3))
        xs = [slot for one, slot in columns if one == net] + [tap for tap, _ in taps]
        rect(METAL[3], min(xs) - 0.2, track - WIRE / 2, max(xs) + 0.2, track + WIRE / 2)
        for tap, level in taps:
            if level:
                via(level, tap, track)

# INTEGRATING CAPACITOR
width, length = SIZES[INTEGRATOR[0]]
plates = snap(width + 1.2)  # Metal5 of neighbouring plates abuts
cap_x, cap_y = beside + 0.6, y + 0.6
for n, name in enumerate(INTEGRATOR):
    cell = pcell('cmim', w=float(SIZES[name][0]), l=float(SIZES[name][1]))
    place(cell, cap_x + plates * (n % 2), cap_y + plates * (n // 2))
# The top plates sit closer than the TopMetal1 space, so one plate covers all four.
rect(METAL[5], cap_x + 0.07, cap_y + 0.07, cap_x + plates + width - 0.07, cap_y + plates + length - 0.07)
z_rows = [row.tracks['z'] for row in rows if 'z' in row.tracks]
z_tap = snap(min(max(sum(z_rows) / len(z_rows), cap_y + 2.0), cap_y + plates + length - 2.0))
rect(METAL[5], spines['z'] - 0.7, z_tap - 1.0, cap_x + 0.5, z_tap + 1.0)
square(METAL[4], spines['z'], z_tap, 0.62)
square(VIAS[4], spines['z'], z_tap, 0.42)
label(4, 'cb', cap_x - 0.3, cap_y + width / 2)

# SPINES AND LABELS
for net, x in spines.items():
    level = 2 if net in shared else 4
    heights = [row.tracks[net] for row in rows if net in row.tracks] + ([z_tap] if net == 'z' else [])
    rect(METAL[level], x - WIRE / 2, min(heights) - 0.2, x + WIRE / 2, max(min(heights) + 1.0, max(heights)) + 0.2)
    if net in PORTS or net in PROBES:
        label(level, net, x, max(heights))

gds = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/vdba.gds'
os.makedirs(os.path.dirname(gds) or '.', exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
top.write(gds, options)
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
