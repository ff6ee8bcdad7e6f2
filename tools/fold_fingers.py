"""Fold identical parallel devices of an extracted cell into one instance with m.

Magic writes every finger of a drawn transistor and every unit plate of a MIM array as a device of
its own. Fingers that share all four nets, the same model and the same sizes, diffusion areas and
perimeters (source and drain taken either way round) are the same device m times over, and so are
unit plates on the same two nets. Each such set becomes its first member with m set to the count.
Fingers that differ in any value, such as the outer fingers with their wider diffusion, stay apart,
so the circuit is unchanged: the kit's transistor multiplies its current and charges by m. Its
threshold and mobility mismatch take the sigma of all m fingers' area, as the average of m
independent fingers does; its width and length errors are drawn once for the set rather than once a
finger, which is pessimistic. Wiring capacitors and every other element are copied as they are.

    python3 tools/fold_fingers.py build/extracted/vdba.spice -o build/folded/vdba.spice
"""
import argparse
import sys
from pathlib import Path

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PLATES = ("cap_cmim",)


def lines_of(text):
    """The netlist's lines with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split(line):
    """Name, nodes, model and parameters of a subcircuit call, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    params = [tuple(word.split("=", 1)) for word in words[1:] if "=" in word]
    if not plain:
        return None
    return words[0], plain[:-1], plain[-1], params


def key_of(nodes, model, params):
    """What two parallel copies share, and the copy's nodes and parameters in that order."""
    values = dict(params)
    if model in TRANSISTORS and len(nodes) == 4:
        drain, gate, source, body = nodes
        one = (drain, values.get("ad"), values.get("pd"))
        other = (source, values.get("as"), values.get("ps"))
        if one > other:  # the same finger with source and drain named the other way round
            nodes = [source, gate, drain, body]
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            params = [(name, values[swap.get(name, name)]) for name, _ in params]
    elif model not in PLATES:
        return None, nodes, params
    sizes = tuple((name, value) for name, value in params if name != "m")
    return (model, tuple(nodes), sizes), nodes, params


def fold(text):
    """The netlist with each set of identical parallel devices written once, with m."""
    out, groups, inside = [], {}, False

    def flush():
        for (model, nodes, sizes), (name, count) in groups.items():
            words = [name, *nodes, model, *(f"{key}={value}" for key, value in sizes)]
            out.append(" ".join(words + ([f"m={count}"] if count > 1 else [])))
        groups.clear()

    for line in lines_of(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
        elif lower.startswith(".ends"):
            flush()
            inside = False
        elif inside and (call := split(line)):
            name, nodes, model, params = call
            key, nodes, params = key_of(nodes, model, params)
            if key is not None:
                count = int(float(dict(params).get("m", "1")))
                first, total = groups.get(key, (name, 0))
                groups[key] = (first, total + count)
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="a netlist that signoff extract wrote")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    text = args.netlist.read_text()
    first = text.splitlines()[0] if text else ""
    if "extracted by Magic" not in first:
        sys.exit(f"{args.netlist}: its first line is not signoff's 'extracted by Magic'")
    folded = fold(text)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {first[2:].split(',')[0]}, extracted by Magic, identical parallel devices folded into m by tools/fold_fingers.py\n"
    args.output.write_text(header + folded.split("\n", 1)[1])
    before = sum(1 for line in lines_of(text) if split(line))
    after = sum(1 for line in folded.splitlines() if split(line))
    print(f"{args.output}: {before} devices folded into {after}")


if __name__ == "__main__":
    main()
