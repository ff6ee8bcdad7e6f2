#!/usr/bin/env python3
"""Write the decoder's SPICE subcircuit from its routed netlist of kit cells."""
import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

MODULE = "decoder"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TRIM_BITS = range(5, -1, -1)


def _bus(name, direction, spice_name):
    return [(f"{name}[{bit}]", direction, spice_name(bit)) for bit in TRIM_BITS]


# Each port bit as (Verilog name, direction, SPICE name), in the order of the subcircuit's port line.
# The bus bits trim[0], t[5] and t_n[5] become trim0, t5 and t5_n.
PORTS = (
    [(name, "input", name) for name in ("mode0", "mode1", "range", "en")]
    + _bus("trim", "input", lambda bit: f"trim{bit}")
    + [(name, "output", name) for name in ("sel1", "sel1_n", "sel2", "sel2_n", "sel3", "sel3_n", "rng", "rng_n")]
    + _bus("t", "output", lambda bit: f"t{bit}")
    + _bus("t_n", "output", lambda bit: f"t{bit}_n")
)

SPICE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
BIT_NAME = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$")
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+)
  | (?P<punct>[()\[\]:;,.])
""", re.S | re.X)


class NetlistError(Exception):
    pass


def read_cell_pins(spice_text):
    """Pin order of every .subckt in the kit's SPICE."""
    cells = {}
    for line in spice_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        raise NetlistError("no .subckt in the cell SPICE")
    return cells


# TOKENS AND STATEMENTS

def tokens(verilog_text):
    """Tokens as (kind, text), without comments and attributes. An escaped name keeps its text alone."""
    found = []
    position = 0
    while position < len(verilog_text):
        match = TOKEN.match(verilog_text, position)
        if not match:
            raise NetlistError(f"unparsed text: {verilog_text[position:position + 40]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            found.append(("name", match.group()[1:]))
        elif kind in ("name", "number", "punct"):
            found.append((kind, match.group()))
        position = match.end()
    return found


def statements(verilog_text):
    """Statements of one module as lists of tokens, from the module header to endmodule."""
    found = tokens(verilog_text)
    ends = [index for index, token in enumerate(found) if token == ("name", "endmodule")]
    if not ends:
        raise NetlistError("no endmodule")
    if ends[0] != len(found) - 1:
        rest = " ".join(text for _, text in found[ends[0] + 1:])
        raise NetlistError(f"text after endmodule: {rest[:40]}")
    parts = [[]]
    for token in found[:-1]:
        if token == ("punct", ";"):
            parts.append([])
        else:
            parts[-1].append(token)
    if parts[-1]:
        raise NetlistError(f"statement without a semicolon: {show(parts[-1])}")
    return parts[:-1]


def show(part):
    return " ".join(text for _, text in part)[:60]


class Reader:
    """One statement's tokens, read from the left."""

    def __init__(self, part):
        self.part = part
        self.index = 0

    def peek(self):
        return self.part[self.index] if self.index < len(self.part) else (None, None)

    def take(self, kind, text=None):
        token = self.peek()
        if token[0] != kind or (text is not None and token[1] != text):
            raise NetlistError(f"unparsed statement: {show(self.part)}")
        self.index += 1
        return token[1]

    def accept(self, text):
        if self.peek() == ("punct", text):
            self.index += 1
            return True
        return False

    def done(self):
        if self.index != len(self.part):
            raise NetlistError(f"unparsed statement: {show(self.part)}")

    def net(self):
        """A net, a bit of a bus as NAME[N], or nothing for an open pin."""
        if self.peek() == ("punct", ")"):
            return None
        name = self.take("name")
        if self.accept("["):
            bit = self.take("number")
            self.take("punct", "]")
            name = f"{name}[{int(bit)}]"
        return name


def declared_names(reader):
    """The bits of a declaration: [MSB:LSB] NAME, NAME ... or NAME, NAME ..."""
    bits = None
    if reader.accept("["):
        high = int(reader.take("number"))
        reader.take("punct", ":")
        low = int(reader.take("number"))
        reader.take("punct", "]")
        step = -1 if high >= low else 1
        bits = range(high, low + step, step)
    names = []
    while True:
        name = reader.take("name")
        names.append((name, [name] if bits is None else [f"{name}[{bit}]" for bit in bits]))
        if not reader.accept(","):
            break
    reader.done()
    return names


def instance_pins(reader):
    """The connections of an instance, ( .PIN(NET), ... ) or ( ), as (pin, net) pairs."""
    connections = []
    reader.take("punct", "(")
    if not reader.accept(")"):
        while True:
            reader.take("punct", ".")
            pin = reader.take("name")
            reader.take("punct", "(")
            connections.append((pin, reader.net()))
            reader.take("punct", ")")
            if not reader.accept(","):
                break
        reader.take("punct", ")")
    reader.done()
    return connections


# NETLIST

def parse_netlist(verilog_text, cells):
    """Instances as (name, cell, {pin: net}) in netlist order, and a count of the cells left out.

    A cell whose pins in the kit's SPICE are all supplies (fill, decap) is counted and left out.
    Every other cell, the antenna diodes and tie cells among them, is instanced.
    """
    parts = statements(verilog_text)
    if not parts:
        raise NetlistError("empty netlist")
    head = Reader(parts[0])
    try:
        head.take("name", "module")
        module = head.take("name")
        head.take("punct", "(")
        header = [head.take("name")]
        while head.accept(","):
            header.append(head.take("name"))
        head.take("punct", ")")
        head.done()
    except NetlistError:
        raise NetlistError(f"unparsed module header: {show(parts[0])}") from None
    if module != MODULE:
        raise NetlistError(f"module {module}, expected {MODULE}")
    if len(set(header)) != len(header):
        raise NetlistError(f"a port named twice in the header: {header}")

    directions = {}
    declared_ports = set()
    nets = set()
    instances = []
    names = set()
    left_out = Counter()
    for part in parts[1:]:
        reader = Reader(part)
        first = reader.peek()
        if first in (("name", "input"), ("name", "output"), ("name", "wire")):
            kind = reader.take("name")
            for name, bits in declared_names(reader):
                for bit in bits:
                    if bit in nets:
                        raise NetlistError(f"net {bit} declared twice")
                    nets.add(bit)
                    if kind != "wire":
                        directions[bit] = kind
                if kind != "wire":
                    declared_ports.add(name)
            continue

        # CELL INSTANCE
        cell = reader.take("name")
        if cell in ("assign", "module", "endmodule", "supply0", "supply1", "reg", "inout"):
            raise NetlistError(f"unparsed statement: {show(part)}")
        name = reader.take("name")
        if name in names:
            raise NetlistError(f"instance {name} named twice")
        names.add(name)
        try:
            connections = instance_pins(reader)
        except NetlistError:
            raise NetlistError(f"{name}: unparsed connection in {show(part)}") from None
        pins = {}
        for pin, net in connections:
            if pin in pins:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            if net is None:
                raise NetlistError(f"{name}: pin {pin} is open")
            pins[pin] = net
        if cell not in cells:
            raise NetlistError(f"{name}: unknown cell {cell}, which the kit's cell SPICE does not hold")
        signal_pins = [pin for pin in cells[cell] if pin not in SUPPLIES]
        if sorted(pins) != sorted(signal_pins):
            raise NetlistError(f"{name}: pins {sorted(pins)} against {cell}'s {sorted(signal_pins)}")
        if not signal_pins:
            left_out[cell] += 1
            continue
        instances.append((name, cell, pins))

    expected = {verilog: direction for verilog, direction, _ in PORTS}
    if directions != expected or declared_ports != set(header):
        missing = sorted(set(expected) - set(directions))
        extra = sorted(set(directions) - set(expected))
        raise NetlistError(f"ports {header} against {[verilog for verilog, _, _ in PORTS]}"
                           f" (missing {missing}, extra {extra})")
    used = {net for _, _, pins in instances for net in pins.values()}
    if used - nets:
        raise NetlistError(f"undeclared nets {sorted(used - nets)}")
    if nets - used:
        raise NetlistError(f"nets that reach no cell {sorted(nets - used)}")
    return instances, left_out


def spice_names(names, taken):
    """A SPICE name for each Verilog name: NAME[N] becomes NAME_N. SPICE ignores case, so no two may
    differ by case alone, nor meet a name already taken."""
    result = {}
    seen = {name.lower(): name for name in taken}
    for name in sorted(names):
        bit = BIT_NAME.match(name)
        spice = f"{bit.group(1)}_{bit.group(2)}" if bit else name
        if not SPICE_NAME.match(spice):
            raise NetlistError(f"{name} has no SPICE name")
        if spice.lower() in seen:
            raise NetlistError(f"{name} and {seen[spice.lower()]} meet in SPICE as {spice}")
        seen[spice.lower()] = name
        result[name] = spice
    return result


def write_spice(instances, cells, source, left_out=None):
    port_names = {verilog: spice for verilog, _, spice in PORTS}
    inner = {net for _, _, pins in instances for net in pins.values()} - set(port_names)
    nodes_of = dict(port_names)
    nodes_of.update(spice_names(inner, list(port_names.values()) + list(SUPPLIES.values())))
    instance_of = spice_names({name for name, _, _ in instances}, [])

    counted = ", ".join(f"{count} {cell}" for cell, count in sorted((left_out or {}).items()))
    lines = [
        f"* Generated by tools/decoder_spice.py from {source},",
        "* with each cell's pin order from the kit's sg13g2_stdcell.spice. Do not edit.",
        f"* Left out, as cells with supply pins alone: {counted or 'none'}.",
        f".subckt {MODULE} {' '.join(spice for _, _, spice in PORTS)} {' '.join(SUPPLIES.values())}",
    ]
    for name, cell, pins in instances:
        nodes = [SUPPLIES.get(pin) or nodes_of[pins[pin]] for pin in cells[cell]]
        lines.append(f"X{instance_of[name]} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="routed Verilog with every instance (ORFS 6_final.odb.v)")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--cells", type=Path, help="the kit's cell SPICE (default: under PDK_ROOT)")
    args = parser.parse_args(argv)

    if not args.cells and not os.environ.get("PDK_ROOT"):
        print("decoder_spice: PDK_ROOT is not set", file=sys.stderr)
        return 1
    cells_path = args.cells or Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    try:
        cells = read_cell_pins(cells_path.read_text())
        instances, left_out = parse_netlist(args.netlist.read_text(), cells)
        if not instances:
            raise NetlistError("no cells")
        text = write_spice(instances, cells, args.netlist, left_out)
    except (OSError, NetlistError) as error:
        print(f"decoder_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
