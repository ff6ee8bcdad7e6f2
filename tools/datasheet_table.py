import argparse
import csv
import math
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class TableError(Exception):
    pass


# READING

def read_rows(paths):
    """Rows of the limits and configuration files, in file order, by name."""
    rows = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise TableError(f"{path}: a [[spec]] row without name or figure")
            if "min" not in spec and "max" not in spec:
                raise TableError(f"{path}: row {spec['name']} has no limit")
            rows[spec["name"]] = dict(spec, source=str(path))
    return rows


def read_values(path):
    """Values of one run by row, each as (where, value, unit, netlist)."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise TableError(f"{path}: unexpected header {reader.fieldnames}")
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: line {number}: not a number: {line['value']!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: line {number}: not a finite number")
                values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not values:
        raise TableError(f"{path}: no values")
    return values


# FIGURES

def margin(spec, worst):
    """Distance from the worst value to the nearest limit; negative when the limit is missed."""
    distances = []
    if "min" in spec:
        distances.append(worst - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - worst)
    return min(distances)


def worst_value(spec, entries):
    return min((value for _, value, _, _ in entries), key=lambda value: margin(spec, value))


def typical(entries):
    plain = [value for where, value, _, _ in entries if where == "tt"]
    if len(plain) == 1:
        return plain[0]
    samples = [value for where, value, _, _ in entries if " sample " in where]
    if samples:
        return statistics.fmean(samples)
    return None


def origin(spec):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "flow"
    return "transistors"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return ", ".join(parts)


def number(value):
    if value is None:
        return "--"
    return f"{value:.4g}"


def table_rows(rows, values, names):
    lines = []
    for name in names:
        spec = rows[name]
        entries = values.get(name)
        label = spec.get("about", name)
        if spec.get("stretch"):
            label += " (stretch)"
        if not entries:
            lines.append([label, limit_text(spec), "--", "--", "--", spec.get("unit", ""), "--", "not measured", origin(spec)])
            continue
        numbers = [value for _, value, _, _ in entries]
        worst = worst_value(spec, entries)
        where = next(where for where, value, _, _ in entries if value == worst)
        room = margin(spec, worst)
        lines.append([label, limit_text(spec), number(min(numbers)), number(typical(entries)), number(max(numbers)),
                      spec.get("unit", ""), number(room), where, origin(spec)])
    return lines


def corner_rows(rows, values, names):
    """One line a row, with its value at each corner (plain runs only)."""
    lines = []
    for name in names:
        spec = rows[name]
        found = {where: value for where, value, _, _ in values.get(name, [])}
        lines.append([spec.get("about", name)] + [number(found.get(corner)) for corner in CORNERS] + [spec.get("unit", "")])
    return lines


# WRITING

def list_table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables from one signoff run's values.csv.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--locked", nargs="*", default=[], help="locked limits files, the specification's rows")
    parser.add_argument("--project", nargs="+", required=True, help="configuration files with the project's rows")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--by-corner", nargs="*", default=[], help="rows also tabled corner by corner")
    parser.add_argument("--corners-only", action="store_true", help="only the table by corner")
    parser.add_argument("--project-title", default="Further characteristics", help="title of the project rows' table")
    args = parser.parse_args(argv)
    try:
        locked = read_rows(args.locked)
        project = read_rows(args.project)
        values = read_values(args.values)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    project = {name: spec for name, spec in project.items() if name not in locked}
    header = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Margin", "Worst at", "From"]

    every = {**locked, **project}
    unknown = [name for name in args.by_corner if name not in every]
    if unknown:
        print(f"datasheet_table: no row {', '.join(unknown)}", file=sys.stderr)
        return 1
    if args.corners_only and not args.by_corner:
        print("datasheet_table: --corners-only needs rows after --by-corner", file=sys.stderr)
        return 1

    print(f".. Generated by tools/datasheet_table.py from {args.run}. Do not edit.")
    print()
    if not args.corners_only:
        if locked:
            print(list_table("Rows of the specification", header, table_rows(locked, values, list(locked))))
        print(list_table(args.project_title, header, table_rows(project, values, list(project))))
    if args.by_corner:
        print(list_table("By corner", ["Parameter"] + CORNERS + ["Unit"], corner_rows(every, values, args.by_corner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
