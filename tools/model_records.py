import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import biquad_fit  # noqa: E402
from datasheet_table import CORNERS, TableError, margin, read_rows  # noqa: E402
from datasheet_table import list_table as table  # noqa: E402
from model_bench import DECKS, ModelError, ngspice, read_printed  # noqa: E402
from trim_bench import CODES, TARGETS_HZ, nominal_step_ratio  # noqa: E402

TEMPERATURES = [0, 27, 50, 85]
AMPLITUDES_MVPP = [25, 50, 100, 150, 200, 250, 300, 400, 500, 600]
ONE_PERCENT_DB = -40.0
STEP_START_S = 1e-6
STEP_V = 0.05
SETTLE_BAND = 0.01           # of the step
ROOT = Path(__file__).resolve().parents[1]
ROW_FILES = [ROOT / "signoff" / "nosvdba.limits.toml", ROOT / "signoff" / "nosvdba.toml"]
RECORD_ROWS = ["bp_f0_low", "bp_f0_high", "q_low", "q_high", "gain_low", "gain_high", "lp_gain", "hp_gain",
               "notch_depth", "notch_f", "f0_tempco"]
RANGES = ("low", "high")
TRIM_ROWS = [f"trim_{row}_{name}" for name in RANGES for row in ("error", "range_top", "range_bottom", "step")]


class RecordError(Exception):
    pass


# READING

def read_wave(path):
    """Time and value of one real vector written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 10:
        raise RecordError(f"{path}: expected two columns and at least 10 points")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time must increase and values be finite")
    return data[:, 0], data[:, 1]


# FIGURES

def decibels(h):
    return 20 * np.log10(np.abs(h))


def level_at(freq, h, at):
    if not freq[0] <= at <= freq[-1]:
        raise RecordError(f"{at:.3g} Hz lies outside the sweep")
    return float(np.interp(math.log(at), np.log(freq), decibels(h)))


def lowpass_edge(freq, h):
    """First frequency where the response falls 3 dB under its level at the start of the sweep."""
    level = decibels(h)
    below = np.nonzero(level < level[0] - 3)[0]
    if len(below) == 0 or below[0] == 0:
        raise RecordError("the low-pass response never falls 3 dB")
    k = below[0]
    return float(np.exp(np.interp(level[0] - 3, [level[k], level[k - 1]], np.log([freq[k], freq[k - 1]]))))


def notch(freq, h, reference_hz):
    level = decibels(h)
    k = int(np.argmin(level))
    if k in (0, len(level) - 1):
        raise RecordError("the notch lies at the end of the sweep")
    return float(freq[k]), float(level[k] - level_at(freq, h, reference_hz))


def settling(time, value, start, step, band):
    """Time from START until VALUE stays within BAND of the step of its final value, and the peak excursion.

    The excursion is taken from the level before the step, in the step's direction, so that a band-pass
    (which returns to its start) and a low-pass (which overshoots its final value) read alike.
    """
    before = value[time < start]
    if len(before) == 0 or time[-1] <= start:
        raise RecordError("the wave does not cover the step")
    initial = before[-1]
    final = value[-1]
    tail = value[time >= time[-1] - 0.1 * (time[-1] - start)]
    if np.ptp(tail) > band * abs(step) / 2:
        raise RecordError("the response has not settled by the end of the run")
    outside = np.nonzero(np.abs(value - final) > band * abs(step))[0]
    last = outside[-1] if len(outside) else 0
    if last >= len(time) - 2:
        raise RecordError("the response has not settled by the end of the run")
    after = value[time >= start]
    excursion = np.max(np.sign(step) * (after - initial))
    return float(time[last + 1] - start), float(excursion)


def one_percent_point(amplitudes, thd_db):
    """Input amplitude at which THD reaches ONE_PERCENT_DB, interpolated on a log scale, or None."""
    for k in range(1, len(amplitudes)):
        if thd_db[k - 1] < ONE_PERCENT_DB <= thd_db[k]:
            fraction = (ONE_PERCENT_DB - thd_db[k - 1]) / (thd_db[k] - thd_db[k - 1])
            return math.exp(math.log(amplitudes[k - 1]) + fraction * math.log(amplitudes[k] / amplitudes[k - 1]))
    if thd_db and thd_db[0] >= ONE_PERCENT_DB:
        raise RecordError("THD is above 1% at the smallest amplitude")
    return None


def nearest_code(f0_by_code, target):
    """The code whose f0 lies nearest TARGET, and its error in %."""
    errors = [abs(f0 / target - 1) for f0 in f0_by_code]
    code = int(np.argmin(errors))
    return code, 100 * errors[code]


def largest_step(f0_by_code):
    """The largest change of f0 from one code to the next, in % of the lower code's f0.

    f0 must fall with every step of the code, since every code adds a unit to both capacitors.
    """
    f0 = np.asarray(f0_by_code, dtype=float)
    if len(f0) != CODES:
        raise RecordError(f"f0 at {len(f0)} codes, expected {CODES}")
    steps = f0[1:] / f0[:-1] - 1
    rising = np.nonzero(steps >= 0)[0]
    if len(rising):
        raise RecordError(f"f0 does not fall from code {rising[0]} to {rising[0] + 1}")
    return float(100 * np.max(-steps))


def status(value, spec):
    return "missed" if margin(spec, value) < 0 else "met"


# RUNS

def model_run(deck, folder, params, record=None):
    environment = dict(os.environ, MODEL_PARAMS=str(params))
    if record is not None:
        environment["RECORD_PARAMS"] = str(record)
    return ngspice(DECKS / deck, folder, environment)


def modes(params, folder):
    model_run("modes.sp", folder, params)
    bp = biquad_fit.fit_file(folder / "mode_bp.dat")
    bp_high = biquad_fit.fit_file(folder / "mode_bp_high.dat")
    freq, lp = biquad_fit.read_ac(folder / "mode_lp.dat")
    _, hp = biquad_fit.read_ac(folder / "mode_hp.dat")
    _, nt = biquad_fit.read_ac(folder / "mode_notch.dat")
    notch_hz, depth = notch(freq, nt, 100e3)
    return {
        "f0_low_mhz": bp.f0_hz / 1e6, "q_low": bp.q, "gain_low_db": bp.peak_db,
        "f0_high_mhz": bp_high.f0_hz / 1e6, "q_high": bp_high.q, "gain_high_db": bp_high.peak_db,
        "lp_gain_db": level_at(freq, lp, 100e3), "lp_edge_mhz": lowpass_edge(freq, lp) / 1e6,
        "hp_gain_db": level_at(freq, hp, 10 * bp.f0_hz),
        "notch_mhz": notch_hz / 1e6, "notch_depth_db": depth,
    }


def thd_sweep(params, folder, f0_hz):
    amplitudes, values = [], []
    for amplitude in AMPLITUDES_MVPP:
        record = folder / "record_params.sp"
        record.write_text(f".param amplitude={amplitude / 2000:.6g} fsig={f0_hz:.8g}\n")
        log = model_run("thd.sp", folder, params, record)
        values.append(read_printed(log, ["thd_db"])["thd_db"])
        amplitudes.append(amplitude)
        if values[-1] > ONE_PERCENT_DB:
            break
    return amplitudes, values


def code_sweep(params, folder):
    """f0 at every code in both ranges, from the codes deck."""
    folder.mkdir(parents=True, exist_ok=True)
    model_run("codes.sp", folder, params)
    return {name: [biquad_fit.fit_file(folder / f"code_{name}_{code}.dat").f0_hz for code in range(CODES)]
            for name in RANGES}


def trim_record(f0_by_code, target):
    """The trim's figures for one range from its f0 at every code."""
    code, error = nearest_code(f0_by_code, target)
    return {"f0_code0_mhz": f0_by_code[0] / 1e6, "f0_code32_mhz": f0_by_code[32] / 1e6,
            "f0_code63_mhz": f0_by_code[CODES - 1] / 1e6,
            "range_above_pct": 100 * (f0_by_code[0] / target - 1),
            "range_below_pct": 100 * (1 - f0_by_code[CODES - 1] / target),
            "code": code, "error_pct": error, "largest_step_pct": largest_step(f0_by_code),
            "step_ratio": nominal_step_ratio(f0_by_code)}


def step(params, folder):
    model_run("step.sp", folder, params)
    result = {}
    for name in ("bp", "lp"):
        time, value = read_wave(folder / f"step_{name}.dat")
        result[name] = settling(time, value, STEP_START_S, STEP_V, SETTLE_BAND)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the Verilog-A model from the parameters that its "
                                                 "bench found at each corner and temperature.")
    parser.add_argument("params", type=Path, help="folder of CORNER.sp and temp_T.sp parameter files")
    parser.add_argument("work", type=Path, help="folder for the runs and thd_amplitude.csv")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        rows_by_name = read_rows(ROW_FILES)
        missing = [name for name in RECORD_ROWS + TRIM_ROWS if name not in rows_by_name]
        if missing:
            raise RecordError(f"no row {', '.join(missing)} in {', '.join(map(str, ROW_FILES))}")
        corner_modes, corner_thd, corner_steps, corner_codes, misses = {}, {}, {}, {}, []
        for corner in CORNERS:
            params = (args.params / f"{corner}.sp").resolve()
            if not params.is_file():
                raise RecordError(f"{params}: no such file")
            folder = work / corner
            folder.mkdir(parents=True, exist_ok=True)
            corner_modes[corner] = modes(params, folder)
            corner_thd[corner] = thd_sweep(params, folder, corner_modes[corner]["f0_low_mhz"] * 1e6)
            corner_steps[corner] = step(params, folder)
            corner_codes[corner] = code_sweep(params, folder / "codes")

        temperature_fits = {}
        for temperature in TEMPERATURES:
            params = (args.params / f"temp_{temperature}.sp").resolve()
            if not params.is_file():
                raise RecordError(f"{params}: no such file")
            folder = work / f"temp_{temperature}"
            folder.mkdir(parents=True, exist_ok=True)
            temperature_fits[temperature] = modes(params, folder)
    except (RecordError, ModelError, TableError, biquad_fit.FitError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    with open(work / "thd_amplitude.csv", "w") as handle:
        handle.write("corner,amplitude_mvpp,thd_db\n")
        for index, corner in enumerate(CORNERS):
            for amplitude, value in zip(*corner_thd[corner]):
                handle.write(f"{index},{amplitude},{value:.3f}\n")
    with open(work / "trim_f0.csv", "w") as handle:
        handle.write("corner,range,code,f0_mhz\n")
        for index, corner in enumerate(CORNERS):
            for high, name in enumerate(RANGES):
                for code, f0 in enumerate(corner_codes[corner][name]):
                    handle.write(f"{index},{high},{code},{f0 / 1e6:.5f}\n")

    # FOUR MODES AT FIVE CORNERS
    rows = []
    for corner in CORNERS:
        m = corner_modes[corner]
        checks = [
            ("f0 low", status(m["f0_low_mhz"], rows_by_name["bp_f0_low"])),
            ("f0 high", status(m["f0_high_mhz"], rows_by_name["bp_f0_high"])),
            ("Q low", status(m["q_low"], rows_by_name["q_low"])),
            ("Q high", status(m["q_high"], rows_by_name["q_high"])),
            ("band-pass gain", status(m["gain_low_db"], rows_by_name["gain_low"])),
            ("high-range gain", status(m["gain_high_db"], rows_by_name["gain_high"])),
            ("low-pass gain", status(m["lp_gain_db"], rows_by_name["lp_gain"])),
            ("high-pass gain", status(m["hp_gain_db"], rows_by_name["hp_gain"])),
            ("notch depth", status(m["notch_depth_db"], rows_by_name["notch_depth"])),
            ("notch frequency", status(m["notch_mhz"], rows_by_name["notch_f"])),
        ]
        missed = [name for name, verdict in checks if verdict == "missed"]
        misses += [f"{corner}: {name}" for name in missed]
        rows.append([corner, f"{m['f0_low_mhz']:.3f}", f"{m['q_low']:.3f}", f"{m['gain_low_db']:.2f}",
                     f"{m['f0_high_mhz']:.3f}", f"{m['q_high']:.3f}", f"{m['gain_high_db']:.2f}",
                     f"{m['lp_gain_db']:.2f}", f"{m['lp_edge_mhz']:.3f}", f"{m['hp_gain_db']:.2f}",
                     f"{m['notch_mhz']:.3f}", f"{m['notch_depth_db']:.1f}", ", ".join(missed) or "all met"])
    print(".. Generated by tools/model_records.py (make records) from the model parameters of one run of the model")
    print("   bench at each corner and temperature. Do not edit.")
    print()
    print(table("The four modes at the five corners (model)",
                ["corner", "BP f0 low (MHz)", "Q low", "BP gain low (dB)", "BP f0 high (MHz)", "Q high",
                 "BP gain high (dB)", "LP gain 100 kHz (dB)", "LP -3 dB (MHz)", "HP gain 10 f0 (dB)",
                 "notch (MHz)", "notch depth (dB)", "rows"], rows))

    # THD AGAINST AMPLITUDE
    header = ["input (mVpp)"] + CORNERS
    rows = []
    for amplitude in AMPLITUDES_MVPP:
        cells = []
        for corner in CORNERS:
            amplitudes, values = corner_thd[corner]
            cells.append(f"{values[amplitudes.index(amplitude)]:.1f}" if amplitude in amplitudes else "")
        if any(cells):
            rows.append([str(amplitude)] + cells)
    points = []
    for corner in CORNERS:
        point = one_percent_point(*corner_thd[corner])
        points.append(f"{point:.0f}" if point is not None else f"above {corner_thd[corner][0][-1]}")
        if point is not None and point < 100:
            misses.append(f"{corner}: THD reaches 1% below 100 mVpp")
    rows.append(["1% point (mVpp)"] + points)
    print(table("THD (dB) at f0 against input amplitude, band-pass, low range (model)", header, rows))

    # STEP RESPONSE
    rows = []
    for corner in CORNERS:
        (bp_settle, bp_peak), (lp_settle, lp_peak) = corner_steps[corner]["bp"], corner_steps[corner]["lp"]
        rows.append([corner, f"{1e3 * bp_peak:.1f}", f"{1e9 * bp_settle:.0f}",
                     f"{100 * (lp_peak / STEP_V - 1):.1f}", f"{1e9 * lp_settle:.0f}"])
    print(table(f"Response to a {1e3 * STEP_V:.0f} mV input step, low range (model)",
                ["corner", "BP peak (mV)", "BP settling to 1% (ns)", "LP overshoot (%)", "LP settling to 1% (ns)"],
                rows))

    # F0 AGAINST THE TRIM CODE
    try:
        trims = {corner: {name: trim_record(corner_codes[corner][name], TARGETS_HZ[name]) for name in RANGES}
                 for corner in CORNERS}
    except (RecordError, ModelError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    rows = []
    for corner in CORNERS:
        for name in RANGES:
            r = trims[corner][name]
            checks = [
                ("range above", status(r["range_above_pct"], rows_by_name[f"trim_range_top_{name}"])),
                ("range below", status(r["range_below_pct"], rows_by_name[f"trim_range_bottom_{name}"])),
                ("trim error", status(r["error_pct"], rows_by_name[f"trim_error_{name}"])),
                ("31 to 32 step", status(r["step_ratio"], rows_by_name[f"trim_step_{name}"])),
            ]
            missed = [check for check, verdict in checks if verdict == "missed"]
            misses += [f"{corner} {name} range: {check}" for check in missed]
            rows.append([corner, name, f"{r['f0_code0_mhz']:.3f}", f"{r['f0_code32_mhz']:.3f}",
                         f"{r['f0_code63_mhz']:.3f}", f"{r['range_above_pct']:+.1f}", f"{r['range_below_pct']:+.1f}",
                         str(r["code"]), f"{r['error_pct']:.2f}", f"{r['step_ratio']:.3f}",
                         f"{r['largest_step_pct']:.2f}", ", ".join(missed) or "all met"])
    print(table("The trim at the five corners, 2.3 MHz low range and 4.6 MHz high range targets (model)",
                ["corner", "range", "f0 code 0 (MHz)", "f0 code 32 (MHz)", "f0 code 63 (MHz)",
                 "code 0 above target (%)", "code 63 below target (%)", "nearest code", "its error (%)",
                 "31 to 32 step over nominal", "largest step (%)", "rows"], rows))
    rows = [[str(code)] + [f"{corner_codes[corner][name][code] / 1e6:.4f}" for name in RANGES for corner in CORNERS]
            for code in range(CODES)]
    print(table("f0 (MHz) against the trim code, low and high range (model)",
                ["code"] + [f"{corner} {name}" for name in RANGES for corner in CORNERS], rows))

    # F0 AND Q AGAINST TEMPERATURE
    reference = temperature_fits[27]
    rows = []
    for temperature in TEMPERATURES:
        m = temperature_fits[temperature]
        drift = 100 * (m["f0_low_mhz"] / reference["f0_low_mhz"] - 1)
        if status(abs(drift), rows_by_name["f0_tempco"]) == "missed":
            misses.append(f"tt {temperature} C: f0 drift")
        rows.append([f"{temperature}", f"{m['f0_low_mhz']:.3f}", f"{m['q_low']:.3f}", f"{drift:+.2f}",
                     f"{m['f0_high_mhz']:.3f}", f"{m['q_high']:.3f}"])
    print(table("f0 and Q against temperature, typical process, 1.2 V (model)",
                ["temperature (C)", "f0 low (MHz)", "Q low", "f0 low drift from 27 C (%)", "f0 high (MHz)", "Q high"],
                rows))

    print("Records that miss a row of the specification or of the project: "
          + ("none." if not misses else "; ".join(misses) + "."))
    return 0


if __name__ == "__main__":
    sys.exit(main())
