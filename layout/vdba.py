import sys

from cells import METAL, PITCH, VIAS, WIRE, Row, label, pcell, place, rect, snap, square, start, via, write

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
}
RESISTOR = ('XBUF/XR1', 'x', 'rc')
COMPENSATION = ('XBUF/XC1', 'rc', 'w')  # top plate, bottom plate
INTEGRATOR = ('XC1', 'XC2', 'XC3', 'XC4')  # top plates on z, bottom plates on cb
PORTS = ('p', 'n', 'z', 'w', 'ws', 'cb', 'rng', 'rng_n', 'vbn', 'vbb', 'vdd', 'vss')
PROBES = ('sa', 'mta1', 'mta2')  # inner nets that the ota bench reads, labelled to keep their names in extraction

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

write(sys.argv[1] if len(sys.argv) > 1 else 'build/gds/vdba.gds')
