#!/usr/bin/env python3
"""Search the trim code that centres f0 in both ranges and judge the trim at one corner."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import biquad_fit
from model_bench import ModelError, ngspice, read_printed, run_folder

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim" / "bandpass.sp"

TARGETS_HZ = {"low": 2.3e6, "high": 4.6e6}
CODES = 64
NEAR = ("previous", "found", "next")
TRIM_TEMP = 27.0     # where a part is trimmed at test
TRIM_VDD = 1.2


def at_trim_conditions(header):
    """The corner's header with its temperature and supply set to those of the trim at test."""
    lines = header.splitlines()
    temps = [n for n, line in enumerate(lines) if re.fullmatch(r"\s*\.temp\s+\S+\s*", line, re.IGNORECASE)]
    supplies = [n for n, line in enumerate(lines) if re.fullmatch(r"\s*\.param\s+vdd\s*=\s*\S+\s*", line, re.IGNORECASE)]
    if len(temps) != 1 or len(supplies) != 1:
        raise ModelError(f"the header holds {len(temps)} .temp and {len(supplies)} .param vdd lines, expected one each")
    lines[temps[0]] = f".temp {TRIM_TEMP:g}"
    lines[supplies[0]] = f".param vdd={TRIM_VDD:g}"
    return "\n".join(lines) + "\n"


def nominal_step_ratio(f0_by_code):
    """The 31 to 32 step over the step of an ideal unit array between the measured ends.

    With equal units 1/f0 is linear in the code, so the ends give the step that the units should make.
    """
    ends = 1 / f0_by_code[0], 1 / f0_by_code[CODES - 1]
    slope = (ends[1] - ends[0]) / (CODES - 1)
    nominal = 1 / (ends[0] + 31 * slope) - 1 / (ends[0] + 32 * slope)
    if nominal <= 0:
        raise ModelError("f0 does not fall from code 0 to code 63")
    return (f0_by_code[31] - f0_by_code[32]) / nominal


def best_near(folder, prefix, found, target):
    """The code next to the search's result whose f0 lies nearest the target, with its fit.

    The three codes must bracket the target, f0 falling as the code rises, unless the range ends there.
    """
    fits = {}
    for offset, name in zip((-1, 0, 1), NEAR):
        code = found + offset
        if 0 <= code < CODES:
            fits[code] = biquad_fit.fit_file(folder / f"{prefix}_{name}.dat")
    lowest, highest = min(fits), max(fits)
    if (lowest > 0 and fits[lowest].f0_hz < target) or (highest < CODES - 1 and fits[highest].f0_hz > target):
        raise ModelError(f"{prefix}: codes {lowest} to {highest} give f0 of {fits[lowest].f0_hz / 1e6:.4g} to "
                         f"{fits[highest].f0_hz / 1e6:.4g} MHz, which does not bracket {target / 1e6:.4g} MHz")
    code = min(fits, key=lambda code: abs(fits[code].f0_hz / target - 1))
    return code, fits[code], abs(fits[code].f0_hz / target - 1)


def run(folder, header, full, field=None):
    """One run of the deck: the search in both ranges and, if full, the fixed codes."""
    header_path = folder / f"header_{'corner' if full else 'trim'}.sp"
    header_path.write_text(header)
    codes_path = folder / "trim_codes.sp"
    field = field or {"low": -1, "high": -1}
    codes_path.write_text(f".csparam full={int(full)} field_low={field['low']} field_high={field['high']}\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header_path), TRIM_CODES=str(codes_path))
    log = ngspice(DECK, folder, environment)
    found = read_printed(log, ["code_low", "code_high"])
    return {name: int(round(found[f"code_{name}"])) for name in TARGETS_HZ}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = run_folder(args.dir, ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"))
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        at_trim = math.isclose(float(os.environ["SIGNOFF_TEMP"]), TRIM_TEMP) and \
            math.isclose(float(os.environ["SIGNOFF_VDD"]), TRIM_VDD)

        # TRIM AT TEST
        # The code a part gets at 27 C and 1.2 V on this corner's process and passives. A search that
        # fails leaves its figures out, so that their rows fail, while the fixed codes still give theirs.
        failures = []
        field = {name: -1 for name in TARGETS_HZ}
        if not at_trim:
            found = run(folder, at_trim_conditions(header), full=False)
            for name, target in TARGETS_HZ.items():
                try:
                    field[name] = best_near(folder, f"trim_{name}", found[name], target)[0]
                except ModelError as error:
                    failures.append(f"at 27 C and 1.2 V: {error}")

        # AT THE CORNER
        found = run(folder, header, full=True, field=field)
        lines = []
        for name, target in TARGETS_HZ.items():
            f0 = {fixed: biquad_fit.fit_file(folder / f"trim_{name}_{fixed}.dat").f0_hz for fixed in (0, 31, 32, CODES - 1)}
            lines += [
                (f"f0_code0_{name}_mhz", f0[0] / 1e6),
                (f"f0_code63_{name}_mhz", f0[CODES - 1] / 1e6),
                (f"range_above_{name}_pct", 100 * (f0[0] / target - 1)),
                (f"range_below_{name}_pct", 100 * (1 - f0[CODES - 1] / target)),
                (f"step_ratio_{name}", nominal_step_ratio(f0)),
            ]
            try:
                code, fit, error = best_near(folder, f"trim_{name}", found[name], target)
            except ModelError as error:
                failures.append(str(error))
                continue
            lines += [
                (f"code_{name}", code),
                (f"f0_trim_{name}_mhz", fit.f0_hz / 1e6),
                (f"trim_error_{name}_pct", 100 * error),
                (f"q_trim_{name}", fit.q),
                (f"gain_trim_{name}_db", fit.peak_db),
            ]
            if at_trim:
                lines += [(f"field_code_{name}", code), (f"field_error_{name}_pct", 100 * error)]
            elif field[name] >= 0:
                field_fit = biquad_fit.fit_file(folder / f"trim_{name}_field.dat")
                lines += [(f"field_code_{name}", field[name]),
                          (f"field_error_{name}_pct", 100 * abs(field_fit.f0_hz / target - 1))]
    except (OSError, ModelError, biquad_fit.FitError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"trim_bench: search failed, its figures are left out: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
