import sys

from cells import (METAL, NWELL, PITCH, VIAS, WIRE, Row, Transistor, hwire, label, narrow, pcell, place, rect, snap,
                   square, stack, start, tie, via, vwire, write)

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
    **{f'XCF{n}': (32.92, 32.92) for n in range(1, 5)},
    'XCU': (8.3, 8.3),  # every unit of the trim plates
    'XSN5': (44, 0.3, 8),
    'XSP5': (44, 0.3, 8),
    'XSN4': (22, 0.3, 4),
    'XSP4': (22, 0.3, 4),
    'XSN3': (11, 0.3, 2),
    'XSP3': (11, 0.3, 2),
    'XSN2': (5.5, 0.3, 1),
    'XSP2': (5.5, 0.3, 1),
    'XSN1': (2.75, 0.3, 1),
    'XSP1': (2.75, 0.3, 1),
    'XSN0': (1.4, 0.3, 1),
    'XSP0': (1.4, 0.3, 1),
    **{f'XGN{bit}': (0.15, 20, 1) for bit in range(6)},
    **{f'XGP{bit}': (0.15, 40, 1) for bit in range(6)},
    **{f'XK{bit}': (0.15, 2, 1) for bit in range(6)},
    'XKR': (9, 2, 2),
    'XKI': (0.15, 20, 1),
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
    'XTA1T': ('n', 'mta1', 'vbn', 'sa'),  # source on the tail node, so its strap lies away from the gate strap
    'XTA1': ('n', 'mta1', 'vbn', 'vss'),
    'XTA2T': ('n', 'mta2', 'vbn', 'sa'),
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
    'XTB1T': ('n', 'mtb1', 'tg', 'sb'),
    'XTB1': ('n', 'mtb1', 'tg', 'vss'),
    'XTB2T': ('n', 'mtb2', 'tg', 'sb'),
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
    **{f'XSN{bit}': ('n', f'b{bit}', f'gn{bit}', 'cb') for bit in range(6)},
    **{f'XSP{bit}': ('p', f'b{bit}', f'gp{bit}', 'cb') for bit in range(6)},
    **{f'XGN{bit}': ('p', f'gn{bit}', 'vss', f't{bit}') for bit in range(6)},
    **{f'XGP{bit}': ('n', f'gp{bit}', 'vdd', f't{bit}_n') for bit in range(6)},
    **{f'XK{bit}': ('p', f'b{bit}', 'vk', 'cb') for bit in range(6)},
    'XKR': ('p', 'vk', 'vk', 'cb'),
    'XKI': ('n', 'vk', 'vbn', 'vss'),
}
RESISTOR = ('XBUF/XR1', 'x', 'rc')
COMPENSATION = ('XBUF/XC1', 'rc', 'w')  # top plate, bottom plate
BITS = range(5, -1, -1)
PORTS = ('p', 'n', 'z', 'w', 'ws', 'cb', 'rng', 'rng_n', *(f't{bit}' for bit in BITS), *(f't{bit}_n' for bit in BITS),
         'vbn', 'vbb', 'vdd', 'vss')
# inner nets that the benches read, labelled to keep their names in extraction: the tail's for the ota
# bench, and the trim's plate nodes, switch gates and keeper gate
PROBES = ('sa', 'mta1', 'mta2', *(f'b{bit}' for bit in BITS), *(f'gn{bit}' for bit in BITS), *(f'gp{bit}' for bit in BITS), 'vk')

# PLACEMENT
# Rows from the bottom up, left of the spines and right of them under the plates. NAME:k/n is
# the k-th of n parts of a device, and D:NAME a dummy finger of NAME tied to the row's tie. A third
# list sets the order of the row's tracks from the bottom up. dna takes a top track beside a quiet
# net, because load on OTA A's n-side mirror costs more HD2 than the same load on its p side.
PAIRS = ('n', ['D:XPA', 'XPA:1/2', 'XNA:1/2', 'XPB:1/2', 'XNB:1/2', 'XNB:2/2', 'XPB:2/2', 'XNA:2/2', 'XPA:2/2', 'D:XPA',
               'XSN', 'XSG', 'XBST', 'XBS', 'XBNT', 'XBNB'],
         ['vss', 'dpa', 'p', 'sa', 'n', 'dpb', 'sb', 'dnb', 'vbn', 'rng', 'tg', 'rng_n', 'vcp', 'mbs', 'vcn', 'ync', 'dna'])
BUFFER_P = ('p', ['XBUF/XC1', 'XBUF/XM6:1/2', 'XBUF/XM6:2/2',
                  'D:XBUF/XM3', 'XBUF/XM3:1/2', 'XBUF/XM4:1/2', 'XBUF/XM4:2/2', 'XBUF/XM3:2/2', 'D:XBUF/XM3',
                  'XSP', 'XKP', 'XKN', 'XBPT', 'XBPB', 'XBQT', 'XBQB', 'XBUF/XR1'])
BUFFER_N = ('n', ['XBUF/XM7:1/2', 'XBUF/XM7:2/2', 'XBUF/XM5',
                  'D:XBUF/XM1', 'XBUF/XM1:1/2', 'XBUF/XM2:1/2', 'XBUF/XM2:2/2', 'XBUF/XM1:2/2', 'D:XBUF/XM1'])
MIRRORS_N = ('n', ['D:XMDA', 'XMDA:1/2', 'XMOA:1/2', 'XMDB:1/2', 'XMOB:1/2', 'XMOB:2/2', 'XMDB:2/2', 'XMOA:2/2', 'XMDA:2/2', 'D:XMDA',
                   'D:XMCA', 'XMCA:1/2', 'XMKA:1/2', 'XMCB:1/2', 'XMKB:1/2', 'XMKB:2/2', 'XMCB:2/2', 'XMKA:2/2', 'XMCA:2/2', 'D:XMCA'],
             ['zcb', 'dmb', 'casb', 'vss', 'zca', 'dma', 'casa', 'vcn'])
CASCODES_P = ('p', ['D:XCLNA', 'XCLNA:1/2', 'XCONA:1/2', 'XCONA:2/2', 'XCLNA:2/2', 'XCLNB:1/2', 'XCONB:1/2', 'XCONB:2/2', 'XCLNB:2/2',
                    'XCLPB:1/2', 'XCOPB:1/2', 'XCOPB:2/2', 'XCLPB:2/2', 'XCLPA:1/2', 'XCOPA:1/2', 'XCOPA:2/2', 'XCLPA:2/2', 'D:XCLNA'])
MIRRORS_P = ('p', ['D:XLNA', 'XLNA:1/2', 'XONA:1/2', 'XONA:2/2', 'XLNA:2/2', 'XLNB:1/2', 'XONB:1/2', 'XONB:2/2', 'XLNB:2/2',
                   'XLPB:1/2', 'XOPB:1/2', 'XOPB:2/2', 'XLPB:2/2', 'XLPA:1/2', 'XOPA:1/2', 'XOPA:2/2', 'XLPA:2/2', 'D:XLNA'],
             ['mna', 'mona', 'mnb', 'dnb', 'monb', 'mpb', 'dpb', 'mopb', 'mpa', 'dpa', 'mopa', 'vdd', 'dna'])
# The four tails in a 4 by 4 common centroid, each a long device under a short one of the same
# width, and the short ones in the same pattern above. Their gates take the first via column, so
# the tail node's column is the farthest from it.
TAILS = [('n', ['D:XTA1', 'XTA1:1/4', 'XTB1:1/4', 'XTB2:1/4', 'XTA2:1/4', 'D:XTA1']),
         ('n', ['D:XTA1', 'XTB2:2/4', 'XTA2:2/4', 'XTA1:2/4', 'XTB1:2/4', 'D:XTA1']),
         ('n', ['D:XTA1', 'XTB1:3/4', 'XTA1:3/4', 'XTA2:3/4', 'XTB2:3/4', 'D:XTA1']),
         ('n', ['D:XTA1', 'XTA2:4/4', 'XTB2:4/4', 'XTB1:4/4', 'XTA1:4/4', 'D:XTA1']),
         ('n', ['D:XTA1T', 'XTA1T:1/4', 'XTB1T:1/4', 'XTB2T:1/4', 'XTA2T:1/4', 'D:XTA1T']),
         ('n', ['D:XTA1T', 'XTB2T:2/4', 'XTA2T:2/4', 'XTA1T:2/4', 'XTB1T:2/4', 'D:XTA1T']),
         ('n', ['D:XTA1T', 'XTB1T:3/4', 'XTA1T:3/4', 'XTA2T:3/4', 'XTB2T:3/4', 'D:XTA1T']),
         ('n', ['D:XTA1T', 'XTA2T:4/4', 'XTB2T:4/4', 'XTB1T:4/4', 'XTA1T:4/4', 'D:XTA1T'])]
TAIL_TRACKS = ['mta1', 'mta2', 'mtb1', 'mtb2', 'vbn', 'tg', 'vss', 'sb', 'sa']  # vss between the tail gates and the tail nodes
LEFT = [PAIRS, BUFFER_P, BUFFER_N, MIRRORS_N, CASCODES_P, MIRRORS_P]  # z on three neighbouring rows
RIGHT = TAILS
# Left spines from the left. rng and rng_n stay far from z, d1 and the output cascode sources sit
# nearest the rows to keep their tracks short, and dna has an empty pitch on each side.
SPINE_ORDER = ['rng', 'rng_n', 'd1', 'mopb', 'mopa', 'mpa', 'mpb', 'vcn', 'vcp', None, 'dna', None, 'vdd', 'dpa', 'mna', 'mona',
               'casa', 'casb', 'monb', 'mnb', 'dnb', 'dpb', 'n', 'p', 'vbb', 'w', 'ws', 'x']
SHARED_ORDER = ['vss', 'vbn', 'tg', 'mta1', 'mta2', 'mtb1', 'mtb2', 'sa', 'sb']  # tail gates apart from the tail nodes

start('vdba', SIZES, MOS, {RESISTOR[0]: RESISTOR[1:]}, {COMPENSATION[0]: COMPENSATION[1:]})
left = [Row(*row, guarded='z') for row in LEFT]
right = [Row(*row, order=TAIL_TRACKS, gate_first=True) for row in RIGHT]
rows = left + right

# SPINES
# Nets of the rows beside the plates run on Metal3 spines, which the tracks of the left rows
# reach from Metal4 and those of the right rows from Metal2, so the two sides never cross.
used = {}
for row in rows:
    for net in filter(None, row.order):
        used[net] = used.get(net, 0) + 1
shared = {net for row in right for net in row.order if net}
shared = [net for net in SHARED_ORDER if net in shared] + sorted(shared - set(SHARED_ORDER))
spined = [net for net in used if (used[net] > 1 or net in PORTS) and net not in shared]
spined = [net for net in SPINE_ORDER if net is None or net in spined] + sorted(set(spined) - set(SPINE_ORDER) - {'z'})
first = max(row.width for row in left) + 2.0
spines = {net: snap(first + PITCH * n) for n, net in enumerate(spined + shared + [None, 'z']) if net}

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
    taps = {net: [tap] for net, tap in row.taps.items()}
    for net in row.tracks:
        if net in spines and row in left:
            taps.setdefault(net, []).append((spines[net], 2 if net in shared else 3))
    row.wire(taps)

# INTEGRATING CAPACITOR
# Above the rows: the fixed part as a 2 by 2 square on the left, the trim plates in an 8 column
# array on the right, and their switches and keepers between the two. One TopMetal1 sheet covers
# each group of top plates, and a strip along the bottom of the switches joins both sheets to the z
# spine, which rises between them. The switches stand by the array's edge with their keepers on
# their left, and the keepers' digital ends face the top of the cell, away from the z strip.
UNIT = snap(SIZES['XCU'][0] + 1.2)  # Metal5 of neighbouring units abuts
PLATE = snap(SIZES['XCF1'][0] + 1.2)
GROUP_GAP = 0.8  # Metal5 space between the bottom plates of two bits, over the 0.6 um of M5.f
# array rows from the bottom, each as (bit, units) from the left; the last row leaves one slot empty
ARRAY = [[(5, 8)]] * 4 + [[(4, 8)]] * 2 + [[(3, 8)]] + [[(0, 1), (1, 2), (2, 4)]]
base = snap(max(y, sum(row.height for row in left)) + 2.2)  # bottom of every bottom plate
right_edge = beside + max(row.width for row in right)
array_x = snap(right_edge - 8 * UNIT)
fixed_x = 0.0

for n in range(4):
    place(pcell('cmim', w=float(SIZES[f'XCF{n + 1}'][0]), l=float(SIZES[f'XCF{n + 1}'][1])),
          fixed_x + 0.6 + PLATE * (n % 2), base + 0.6 + PLATE * (n // 2))
fixed_right = snap(fixed_x + 2 * PLATE)
rect(METAL[5], fixed_x + 0.67, base + 0.67, fixed_right - 0.67, base + 2 * PLATE - 0.67)
label(4, 'cb', fixed_right - 0.3, base + PLATE)

# Each bit's bottom plate: its Metal5 rectangles, from which the switch's tap is taken at the left edge
unit = pcell('cmim', w=float(SIZES['XCU'][0]), l=float(SIZES['XCU'][1]))
plates = {}
row_y = base
for number, groups in enumerate(ARRAY):
    x = array_x
    for bit, count in groups:
        for column in range(count):
            place(unit, x + UNIT * column + 0.6, row_y + 0.6)
        plates.setdefault(bit, []).append((x, row_y, x + UNIT * count, row_y + UNIT))
        x = snap(x + UNIT * count + GROUP_GAP)
    follows = ARRAY[number + 1][0][0] if number + 1 < len(ARRAY) else None
    row_y = snap(row_y + UNIT + (GROUP_GAP if follows != groups[-1][0] else 0.0))
array_top = snap(row_y)
rect(METAL[5], array_x + 0.67, base + 0.67, array_x + 8 * UNIT - 0.67, array_top - 0.67)

# the z strip, which enters both sheets through the side of their bottom plates
z_tap = snap(base + 2.6)
rect(METAL[5], fixed_right - 1.1, z_tap - 1.0, array_x + 1.1, z_tap + 1.0)
square(METAL[4], spines['z'], z_tap, 0.62)
square(VIAS[4], spines['z'], z_tap, 0.42)

# TRIM SWITCHES
# Bands from the bottom, each the device row's height above the plates' bottom. A band holds the
# bit's NMOS and PMOS switch side by side, their drain straps joined on the plate node and their
# source straps on cb, and the bit's plate keeper below them. The gates leave on Metal4 to the
# left, gn on the level of the gate strap and gp one pitch above it. The replica XKR takes the
# lowest band.
BANDS = [(5, 16.0), (4, 36.0), (3, 52.0), (2, 59.4), (1, 66.8), (0, 71.45)]
REPLICA = 9.0
LINES = {'vss': 4.6, 'vbn': 5.6, 'vdd': 6.6, 'vk': 7.6}  # Metal4 lines under the bands, vbn between the supplies
lines = {net: snap(base + height) for net, height in LINES.items()}
well_tie = snap(array_x - 3.2)  # the switches' well tie, between them and the array
keeper_x = snap(well_tie - 1.0 - 2.74)
vk_x = snap(keeper_x + 1.37)
p_x = snap(keeper_x - 1.0 - 5.74)
n_x = snap(p_x - 1.6 - 5.74)
substrate_tie = snap(n_x - 1.6)
cb_x = snap(substrate_tie - 0.8)
gate_levels = {}  # net to the Metal4 level at which the switch takes it, and the x it ends at


TAPS = {3: 59.2, 2: 70.5}  # plate taps above the plates' bottom for the bits whose drain strap misses the plate


def plate_tap(bit, height):
    """The bit's tap into its bottom plate, at the left edge of its leftmost rectangle that spans the
    height, inside the Metal5 margin of the unit."""
    height = snap(base + TAPS[bit]) if bit in TAPS else height
    x0 = min(x0 for x0, y0, x1, y1 in plates[bit] if y0 + 0.4 <= height <= y1 - 0.4)
    return snap(x0 + 0.3), height


jogs = {}
bands = [('XKR', None, REPLICA)] + [(f'XSN{bit}', f'XSP{bit}', height) for bit, height in BANDS]
for first, second, height in bands:
    y = snap(base + height)
    devices = [(first, n_x if second else p_x)] + ([(second, p_x)] if second else [])
    drawn = []
    for name, x in devices:
        device = Transistor(name, MOS[name][0], MOS[name][1:], *SIZES[name])
        device.draw(x, y)
        drawn.append((device, x))
    h = drawn[0][0].height
    source, drain, gate = snap(y + min(0.24, h - 0.75)), snap(y + h - 0.24), snap(y + h + 0.33)
    last = drawn[-1][1] + drawn[-1][0].width
    if first == 'XKR':
        # source on cb, drain and gate on vk
        hwire(1, source, cb_x, p_x, 0.28)
        via(1, cb_x, source)
        for level in (drain, gate):
            hwire(1, level, last, vk_x, 0.28 if level == drain else WIRE)
            via(1, vk_x, level)
        continue
    bit = int(first[3:])

    # the plate keeper below the band, its ends on cb and the plate node and its gate on vk
    keeper = narrow('p', SIZES[f'XK{bit}'][1], keeper_x, y - 1.05)
    hwire(1, source, cb_x, keeper[0][0], 0.28)
    via(1, cb_x, source)
    vwire(1, keeper[0][0], keeper[0][1], source)
    vwire(1, keeper[1][0], keeper[1][1], drain)
    via(1, vk_x, keeper[2][1])

    # drain strap to the array, up to the plate through a jog where the strap misses it
    x_tap, y_tap = plate_tap(bit, drain)
    jog = snap(array_x - 1.0 - (0.8 * len(jogs) + 0.8 if abs(y_tap - drain) > 0.01 else 0.0))
    if abs(y_tap - drain) > 0.01:
        jogs[bit] = jog
    hwire(1, drain, n_x, jog, 0.28)
    via(1, jog, drain)
    square(METAL[2], jog, drain, 0.42)
    vwire(2, jog, drain, y_tap)
    via(2, jog, y_tap)
    hwire(3, y_tap, jog, x_tap)
    via(3, x_tap, y_tap)
    label(3, f'b{bit}', jog, y_tap)

    # gates: gn onto the NMOS gate strap, gp over the NMOS onto the PMOS gate strap
    gn_x, gp_x = snap(n_x + 1.2), snap(p_x + 1.2)
    stack(gn_x, gate, 1, 3)
    via(1, gp_x, gate)
    vwire(2, gp_x, gate, gate + 0.77)
    via(2, gp_x, gate + 0.77)
    gate_levels[f'gn{bit}'] = (gate, gn_x)
    gate_levels[f'gp{bit}'] = (snap(gate + 0.77), gp_x)

top_band = snap(base + BANDS[-1][1] + SIZES['XSN0'][0] + 0.48)
vwire(2, cb_x, base + REPLICA + 0.24, base + BANDS[-1][1] + 0.24, 0.5)
vwire(2, vk_x, lines['vk'], base + BANDS[-1][1] - 0.54)
label(3, 'vk', vk_x, lines['vk'])
tie('n', substrate_tie, base + 4.2, substrate_tie + 1.0, top_band)
stack(substrate_tie + 0.5, lines['vss'], 0, 3)
tie('p', well_tie, base + 5.1, well_tie + 1.0, top_band - 0.2)
stack(well_tie + 0.5, lines['vdd'], 0, 3)
rect(NWELL, p_x - 0.6, base + 4.8, well_tie + 1.4, top_band + 0.4)

# cb reaches the fixed part's bottom plate on a Metal5 strip between the lowest two bands
cb_strip = snap(base + 28.0)
stack(cb_x, cb_strip, 2, 4)
hwire(4, cb_strip, cb_x, fixed_right - 0.5, 2.0)

# SWITCH GATE KEEPERS
# Two banks of standing keepers left of the switches, their drains at the bottom and their digital
# sources at the top, where the trim lines leave the cell. Each drain rises or falls on Metal3 to
# its gate's Metal4 level, which runs to the right over the other banks. The XGP bank's gates take
# vdd and the XGN bank's vss, each on a Metal2 bar across its gate tabs.
keeper_top = snap(array_top - 0.7)  # the digital ends
cell_top = snap(array_top + 0.4)
banks = [('XGP', 'gp', snap(fixed_right + 3.55), 'vdd'), ('XGN', 'gn', snap(fixed_right + 14.55), 'vss')]
bars = {}
for prefix, gate_net, x0, bar_net in banks:
    length = SIZES[f'{prefix}0'][1]
    bottom = snap(keeper_top - length - 0.59)
    bar = []
    for n, bit in enumerate(BITS):
        x = snap(x0 + 1.2 * n)
        drain, digital, gate = narrow(MOS[f'{prefix}{bit}'][0], length, x, bottom, vertical=True)
        level, end = gate_levels[f'{gate_net}{bit}']
        via(1, *drain)
        vwire(2, x, drain[1], level)
        via(2, x, level)
        hwire(3, level, x, end)
        label(3, f'{gate_net}{bit}', end, level)
        via(1, *digital)
        vwire(2, x, digital[1], cell_top - 0.2)
        label(2, MOS[f'{prefix}{bit}'][3], x, cell_top - 0.2)
        bar.append(gate)
    bars[prefix] = bar

# XGP bank: NMOS in the substrate, its tie on its left; the bar runs right to the XGN well tie and vdd
ground_tie = snap(fixed_right + 1.35)
tie('n', ground_tie, base + 4.2, ground_tie + 1.0, cell_top - 0.4)
stack(ground_tie + 0.5, lines['vss'], 0, 3)
xgn_x = banks[1][2]
xgn_bottom = snap(keeper_top - SIZES['XGN0'][1] - 0.59)
xgn_tie = snap(xgn_x - 2.2)
tie('p', xgn_tie, xgn_bottom - 0.4, xgn_tie + 1.0, keeper_top + 0.2)
rect(NWELL, xgn_tie - 0.5, xgn_bottom - 0.9, snap(xgn_x + 1.2 * 5 + 1.3), keeper_top + 0.6)
vdd_drop = snap(xgn_tie + 0.5)
bar_y = bars['XGP'][0][1]
hwire(1, bar_y, bars['XGP'][0][0], vdd_drop)
stack(vdd_drop, bar_y, 0, 2)
vwire(2, vdd_drop, bar_y, lines['vdd'])
via(2, vdd_drop, lines['vdd'])
vss_drop = snap(xgn_x + 1.2 * 5 + 2.5)
bar_y = bars['XGN'][0][1]
hwire(1, bar_y, bars['XGN'][0][0], vss_drop)
via(1, vss_drop, bar_y)
vwire(2, vss_drop, bar_y, lines['vss'])
via(2, vss_drop, lines['vss'])

# XKI, the replica's sink, standing below the XGP bank: drain on vk, gate on vbn, source to the tie
sink_x = snap(ground_tie + 4.7)
drain, source, gate = narrow('n', SIZES['XKI'][1], sink_x, base + 8.5, vertical=True)
via(1, *drain)
vwire(2, sink_x, drain[1], lines['vk'])
via(2, sink_x, lines['vk'])
hwire(3, lines['vk'], sink_x, vk_x)
via(2, vk_x, lines['vk'])
hwire(1, source[1], ground_tie + 0.5, sink_x)
via(0, ground_tie + 0.5, source[1])
vbn_drop = snap(gate[0] + 1.2)
hwire(1, gate[1], gate[0], vbn_drop)
via(1, vbn_drop, gate[1])
vwire(2, vbn_drop, gate[1], lines['vbn'])
via(2, vbn_drop, lines['vbn'])
hwire(3, lines['vbn'], vbn_drop, spines['vbn'])
via(2, spines['vbn'], lines['vbn'])

# supply lines from the spines
hwire(3, lines['vss'], ground_tie + 0.5, spines['vss'])
via(2, spines['vss'], lines['vss'])
hwire(3, lines['vdd'], vdd_drop, well_tie + 0.5)
via(3, spines['vdd'], lines['vdd'])
RISERS = {'vss': lines['vss'], 'vbn': lines['vbn'], 'vdd': lines['vdd'], 'z': z_tap}  # spines that rise to the trim

# SPINES AND LABELS
for net, x in spines.items():
    level = 2 if net in shared else 4
    heights = [row.tracks[net] for row in rows if net in row.tracks] + ([RISERS[net]] if net in RISERS else [])
    rect(METAL[level], x - WIRE / 2, min(heights) - 0.2, x + WIRE / 2, max(min(heights) + 1.0, max(heights)) + 0.2)
    if net in PORTS or net in PROBES:
        label(level, net, x, max(heights))

write(sys.argv[1] if len(sys.argv) > 1 else 'build/gds/vdba.gds')
