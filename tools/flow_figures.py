#!/usr/bin/env python3
"""Print the decoder flow's routing violations and its slack at the slow and fast corners."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

STAGE = "ihp-sg13g2/decoder/base"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK_LINE = re.compile(r"^(setup|hold)_slack = (\S+)$")


class FigureError(Exception):
    pass


def route_violations(metrics_path):
    """Detailed-route DRC errors from the route stage's metrics."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{metrics_path}: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FigureError(f"{metrics_path}: no count of detailed-route DRC errors")
    return value


def read_slacks(text):
    """Setup and hold slack in ns from the output of flow/timing.tcl."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise FigureError(f"{kind} slack printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FigureError(f"{kind} slack is not a number: {value}") from error
        # OpenSTA reports 1e30 and more for a path that no constraint reaches.
        if not math.isfinite(number) or abs(number) >= 1e29:
            raise FigureError(f"{kind} slack is unconstrained: {value}")
        slacks[kind] = number
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FigureError(f"no {kind} slack")
    return slacks


def corner_slacks(results, corner):
    """Run OpenSTA on the final netlist and parasitics with one corner's Liberty loaded."""
    if not os.environ.get("PDK_ROOT"):
        raise FigureError("PDK_ROOT is not set")
    environment = dict(os.environ)
    environment["TIMING_LIB"] = str(Path(os.environ["PDK_ROOT"]) / KIT_LIB / CORNER_LIBS[corner])
    environment["TIMING_NETLIST"] = str(results / "6_final.v")
    environment["TIMING_SPEF"] = str(results / "6_final.spef")
    try:
        run = subprocess.run(["sta", "-no_splash", "-exit", "flow/timing.tcl"], env=environment,
                             capture_output=True, text=True)
    except OSError as error:
        raise FigureError(f"OpenSTA does not start: {error}") from error
    if run.returncode != 0:
        raise FigureError(f"OpenSTA at the {corner} corner failed:\n{run.stdout}{run.stderr}")
    return read_slacks(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    args = parser.parse_args(argv)

    try:
        figures = {"route_violations": route_violations(args.work / "logs" / STAGE / "5_2_route.json")}
        for corner in CORNER_LIBS:
            slacks = corner_slacks(args.work / "results" / STAGE, corner)
            figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
