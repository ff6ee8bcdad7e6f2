import sys

from cells import METAL, PITCH, WIRE, Row, label, rect, snap, start, write

# DEVICE SIZES
# w and l in um as in the schematic, ng fingers. The unit copies one OTA input-pair device and the
# vbn diode one OTA tail, so both follow the OTA's table.
UNIT = (10, 3, 2)
TAIL_TOP, TAIL = (76.8, 2, 16), (76.8, 4, 16)
SIZES = {
    'XM1': UNIT,
    **{f'XM2{letter}': UNIT for letter in 'ABCDEFGHIJKLMNOP'},
    'XR1': (2, 87),
    'XM3': (64, 4, 8),
    'XM3C': (64, 0.5, 8),
    'XM4': (64, 4, 8),
    'XM4C': (64, 0.5, 8),
    'XM7': (64, 0.5, 8),
    'XM8': (0.15 * UNIT[0], UNIT[1], 1),
    'XM9': (8, 4, 1),
    'XM10': (40, 10, 4),
    'XM11': (UNIT[0] / 8, 4, 1),
    'XM5': (64, 4, 8),
    'XM5C': (64, 0.5, 8),
    'XM6T': TAIL_TOP,
    'XM6': TAIL,
    'XM13': (80, 4, 10),
    'XM13C': (80, 0.5, 10),
    'XM14': (9.6, 2, 2),
    'XM12': (0.5, 4, 1),
    'XS4': (0.5, 1, 1),
    'XS1': (0.3, 30, 1),
    'XS2': (4, 1, 1),
    'XS3': (0.5, 5, 1),
    'XCD': (640, 10, 64),
}

# CONNECTIONS
# transistors as type, drain, gate, source (bodies on vss and vdd), the resistor as its two ends
MOS = {
    'XM1': ('n', 'n1', 'n1', 'vss'),
    **{f'XM2{letter}': ('n', 'd2', 'n1', 'nr') for letter in 'ABCDEFGHIJKLMNOP'},
    'XM3': ('p', 'p3', 'n2', 'vdd'),
    'XM3C': ('p', 'n1', 'vcp', 'p3'),
    'XM4': ('p', 'p4', 'n2', 'vdd'),
    'XM4C': ('p', 'n2', 'vcp', 'p4'),
    'XM7': ('n', 'n2', 'vcn', 'd2'),
    'XM8': ('n', 'vcn', 'd2', 'vss'),
    'XM9': ('p', 'vcn', 'n2', 'vdd'),
    'XM10': ('n', 'vdd', 'n2', 'vcp'),
    'XM11': ('n', 'vcp', 'n1', 'vss'),
    'XM5': ('p', 'p5', 'n2', 'vdd'),
    'XM5C': ('p', 'vbn', 'vcp', 'p5'),
    'XM6T': ('n', 'vbn', 'vbn', 'm6'),
    'XM6': ('n', 'm6', 'vbn', 'vss'),
    'XM13': ('p', 'p13', 'n2', 'vdd'),
    'XM13C': ('p', 'vbb', 'vcp', 'p13'),
    'XM14': ('n', 'vbb', 'vbb', 'vss'),
    'XM12': ('p', 'kick', 'n2', 'vdd'),
    'XCD': ('n', 'vss', 'vbn', 'vss'),
    'XS4': ('n', 'kick', 's', 'n1'),
    'XS1': ('p', 's', 'vss', 'vdd'),
    'XS2': ('n', 's', 'n1', 'vss'),
    'XS3': ('n', 'n2', 's', 'vss'),
}
RESISTORS = {'XR1': ('nr', 'vss')}
PORTS = ('vbn', 'vbb', 'vdd', 'vss')
# inner nets that the benches read, labelled to keep their names in extraction
PROBES = ('nr', 'n1', 'n2', 'd2', 'vcn', 'vcp', 'p3', 'p4', 'p5', 'p13', 'm6', 's')

# PLACEMENT
# Rows from the bottom up. NAME:k/n is the k-th of n parts of a device, D:NAME a dummy finger of
# NAME tied to the row's tie, and R:NAME a resistor between two dummy strips.
RESISTOR = ('n', ['R:XR1'])
# The sixteen units and the two halves of the unit diode in a common centroid over two rows
UNITS = [('n', ['D:XM2A', 'XM2A', 'XM2B', 'XM2C', 'XM2D', 'XM1:1/2', 'XM2E', 'XM2F', 'XM2G', 'XM2H', 'D:XM2A']),
         ('n', ['D:XM2A', 'XM2I', 'XM2J', 'XM2K', 'XM2L', 'XM1:2/2', 'XM2M', 'XM2N', 'XM2O', 'XM2P', 'D:XM2A'])]
CORE_N = ('n', ['XM7', 'XM8', 'XM11', 'XS2', 'XS4', 'XS3', 'XM14', 'XM10'])
DIODE = [('n', ['D:XM6T', 'XM6T', 'D:XM6T']),
         ('n', ['D:XM6', 'XM6', 'D:XM6'])]
CASCODES_P = ('p', ['D:XM3C', 'XM3C:1/2', 'XM4C:1/2', 'XM4C:2/2', 'XM3C:2/2', 'D:XM3C',
                    'D:XM5C', 'XM13C:1/5', 'XM5C:1/4', 'XM13C:2/5', 'XM5C:2/4', 'XM13C:3/5', 'XM5C:3/4',
                    'XM13C:4/5', 'XM5C:4/4', 'XM13C:5/5', 'D:XM5C', 'XM9', 'XM12', 'XS1'])
MIRRORS_P = ('p', ['D:XM3', 'XM3:1/4', 'XM4:1/4', 'XM4:2/4', 'XM3:2/4', 'XM3:3/4', 'XM4:3/4', 'XM4:4/4', 'XM3:4/4', 'D:XM3'])
LEGS_P = ('p', ['D:XM5', 'XM13:1/5', 'XM5:1/4', 'XM13:2/5', 'XM5:2/4', 'XM13:3/5', 'XM5:3/4', 'XM13:4/5', 'XM5:4/4',
                'XM13:5/5', 'D:XM5'])
DECOUPLING = [('n', [f'XCD:{part}/8', f'XCD:{part + 1}/8']) for part in range(1, 9, 2)]
ROWS = [*DECOUPLING, RESISTOR, *UNITS, CORE_N, *DIODE, CASCODES_P, MIRRORS_P, LEGS_P]

start('bias', SIZES, MOS, RESISTORS)
rows = [Row(*row) for row in ROWS]

# FLOORPLAN
# The rows are centred on the widest, and every net of two rows or a port runs on a Metal5 spine
# to their right, reached from the Metal4 tracks.
widest = max(row.width for row in rows)
y = 0.0
for row in rows:
    row.draw(snap((widest - row.width) / 2), y)
    y += row.height

used = {}
for row in rows:
    for net in row.tracks:
        used[net] = used.get(net, 0) + 1
spined = sorted(net for net in used if used[net] > 1 or net in PORTS)
spines = {net: snap(widest + 2.0 + PITCH * n) for n, net in enumerate(spined)}

for row in rows:
    row.wire({net: [(spines[net], 3)] for net in row.tracks if net in spines})

# SPINES AND LABELS
for net, x in spines.items():
    heights = [row.tracks[net] for row in rows if net in row.tracks]
    rect(METAL[4], x - WIRE / 2, min(heights) - 0.2, x + WIRE / 2, max(min(heights) + 1.0, max(heights)) + 0.2)
    if net in PORTS or net in PROBES:
        label(4, net, x, max(heights))
for row in rows:
    for net in row.tracks:
        if net in PROBES and net not in spines:
            slot = min(slot for one, slot, _ in row.points if one == net)
            label(3, net, slot, row.tracks[net])

write(sys.argv[1] if len(sys.argv) > 1 else 'build/gds/bias.gds')
