#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import biquad_fit

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODELS = [ROOT / "build" / "model" / f"{name}.osdi" for name in ("vdba", "driver", "tgate")]

RANGES = ("low", "high")
UNITS = 63                  # unit plates of the trim array, in six binary groups
GROUPS = 6
DEFAULT_CODE = 32
TRIM_CODES = (0, DEFAULT_CODE, UNITS)   # codes of the runs driven at z, and of the band-pass comparison
MAX_DC_HZ = 100e3           # the first AC point stands for DC
LAG_BAND_HZ = (1e6, 10e6)   # around both f0, where the mirror lag and the capacitances are read
BUFFER_BAND_HZ = (1e6, 50e6)
ZOUT_HZ = 4.6e6
TROUGH_V = 0.53             # input common mode of the gm run at the trough
MIN_BAND_POINTS = 3
SINGLE_POLE_Q = 0.1          # pole pair of a buffer with no second-order lag: poles 100 times apart


class ModelError(Exception):
    pass


# READING NGSPICE OUTPUT

def read_vectors(path, count):
    """Read COUNT complex vectors written by wrdata under wr_singlescale.

    Every line holds the frequency, then the real and imaginary part of each vector.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ModelError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise ModelError(f"{path}: truncated last line (no line end)")

    columns = 1 + 2 * count
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ModelError(f"{path}: line {number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}: line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}: line {number}: NaN or infinite value")
        rows.append(values)

    data = np.array(rows)
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ModelError(f"{path}: frequencies must be positive and increasing")
    return freq, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def read_printed(path, names):
    """Values that an ngspice log printed as 'name = value', one for each name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no value printed for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise ModelError(f"{path}: {name} is not finite")
    return values


# EXTRACTION

def band(freq, limits):
    mask = (freq >= limits[0]) & (freq <= limits[1])
    if np.count_nonzero(mask) < MIN_BAND_POINTS:
        raise ModelError(f"fewer than {MIN_BAND_POINTS} points from {limits[0]:.3g} to {limits[1]:.3g} Hz")
    return mask


def dc_point(freq, vector):
    if freq[0] > MAX_DC_HZ:
        raise ModelError(f"sweep starts at {freq[0]:.3g} Hz, above {MAX_DC_HZ:.3g} Hz")
    return vector[0].real


def transconductance(freq, iz, ip):
    """gm, mirror pole and input capacitance from a run driven at P with z held.

    iz is the current out of z into the holding source, ip the current of the source at P.
    """
    gm = dc_point(freq, iz)
    if gm <= 0:
        raise ModelError(f"gm of {gm:.3g} A/V is not positive")

    # A single pole lags by atan(f / fg), so fg follows from a line through the origin.
    mask = band(freq, LAG_BAND_HZ)
    lag = -np.tan(np.angle(iz[mask]))
    slope = np.sum(freq[mask] * lag) / np.sum(freq[mask] ** 2)
    if slope <= 0:
        raise ModelError("the transconductance shows no lag")

    omega = 2 * np.pi * freq[mask]
    cin = float(np.mean((-ip[mask]).imag / omega))
    if cin <= 0:
        raise ModelError(f"input capacitance of {cin:.3g} F is not positive")
    return gm, 1 / slope, cin


def common_mode(freq, iz, gm, vcm):
    """Relative gm change per volt of input common mode, from gm at TROUGH_V against gm at vcm."""
    trough = dc_point(freq, iz)
    if trough <= 0:
        raise ModelError(f"gm of {trough:.3g} A/V at the trough is not positive")
    return (trough / gm - 1) / (TROUGH_V - vcm)


def z_node(freq, iz, iplate):
    """Conductance, capacitor and parasitic capacitance of z from a run driven at z.

    iz is the current of the source that drives z, iplate that of the source on the far plate. What
    reaches the far plate is the capacitor's, the open trim groups' keepers among it, and the rest of
    z's admittance is its shunt to ground: gz at the lowest point and the parasitic capacitance.
    """
    admittance = -iz
    gz = dc_point(freq, admittance - iplate)
    if gz <= 0:
        raise ModelError(f"z node conductance of {gz:.3g} S is not positive")

    mask = band(freq, LAG_BAND_HZ)
    omega = 2 * np.pi * freq[mask]
    total = float(np.mean(admittance[mask].imag / omega))
    capacitor = float(np.mean(iplate[mask].imag / omega))
    if capacitor <= 0:
        raise ModelError(f"capacitor of {capacitor:.3g} F is not positive")
    if total <= capacitor:
        raise ModelError(f"z node capacitance {total:.4g} F is not above its capacitor's {capacitor:.4g} F")
    return gz, capacitor, total - capacitor


def open_groups(code):
    """Groups of the trim array left open by CODE, one for each clear bit."""
    if not 0 <= code <= UNITS:
        raise ModelError(f"trim code {code} lies outside 0 to {UNITS}")
    return GROUPS - bin(code).count("1")


def plate_loss(freq, iplate):
    """The real part of the far plate's current as G + K w^2 over the band.

    G is the open groups' keepers, reached through their plates, and K w^2 the closed groups' switches,
    whose Ron C (tsw) turns a plate C into a loss w^2 C tsw.
    """
    mask = band(freq, LAG_BAND_HZ)
    w2 = (2 * np.pi * freq[mask]) ** 2
    scale = w2.max()
    design = np.column_stack([np.ones_like(w2), w2 / scale])
    (conductance, slope), *_ = np.linalg.lstsq(design, iplate[mask].real, rcond=None)
    return float(conductance), float(slope / scale)


def trim_array(freq, runs):
    """The trim array's parameters from runs driven at z at codes 0, 32 and 63.

    RUNS maps each code to (iz, iplate), as for z_node. C(code) = cfix + cu code is the capacitor. An
    open group of n units ends on a bottom node of cbu n + cbg to ground, which loads z in series with
    its plates, and of a keeper gk to cb. Against code 63, where no group is open, codes 0 and 32 give
    the bottom nodes of all six groups and of the five below the top one, and so cbu and cbg.
    Returns the parameters and the shunt capacitance that the open groups add to z at code 32.
    """
    missing = [str(code) for code in TRIM_CODES if code not in runs]
    if missing:
        raise ModelError(f"no run driven at z at code {', '.join(missing)}")
    capacitor, shunt, loss = {}, {}, {}
    for code in TRIM_CODES:
        _, capacitor[code], shunt[code] = z_node(freq, *runs[code])
        loss[code] = plate_loss(freq, runs[code][1])
    if not capacitor[0] < capacitor[DEFAULT_CODE] < capacitor[UNITS]:
        raise ModelError("the capacitor does not grow from code 0 through 32 to 63: "
                         + ", ".join(f"{capacitor[code]:.4g} F" for code in TRIM_CODES))
    cfix = capacitor[0]
    cu = (capacitor[UNITS] - capacitor[0]) / UNITS

    # Each open set's bottom capacitance, from its shunt on z in series with its plates.
    sets = {code: (UNITS - code, open_groups(code)) for code in (0, DEFAULT_CODE)}
    parasitic, bottom, share = {}, {}, {}
    for code, (units, _) in sets.items():
        plates = units * cu
        parasitic[code] = shunt[code] - shunt[UNITS]
        if not 0 < parasitic[code] < plates:
            raise ModelError(f"the open groups at code {code} add {parasitic[code]:.4g} F to z, "
                             f"not between 0 and their plates' {plates:.4g} F")
        bottom[code] = parasitic[code] * plates / (plates - parasitic[code])
        share[code] = plates / (plates + bottom[code])
    if parasitic[0] <= parasitic[DEFAULT_CODE]:
        raise ModelError("the open groups' parasitic on z does not grow with the groups open")
    cbu, cbg = np.linalg.solve([list(sets[0]), list(sets[DEFAULT_CODE])], [bottom[0], bottom[DEFAULT_CODE]])
    if cbu <= 0 or min(cbu * (UNITS - code) + cbg * open_groups(code) for code in range(UNITS)) <= 0:
        raise ModelError(f"bottom capacitance of {cbu:.3g} F a unit and {cbg:.3g} F a group is not positive at every code")

    # The keepers reach z through their plates, so code c reads gk m share^2 with m groups open, and
    # its closed switches read w^2 cu c tsw.
    weights = np.array([sets[code][1] * share[code] ** 2 for code in sets])
    gk = float(weights @ [loss[code][0] for code in sets] / (weights @ weights))
    if gk <= 0:
        raise ModelError(f"keeper conductance of {gk:.3g} S is not positive")
    closed = np.array([DEFAULT_CODE, UNITS]) * cu
    tsw = float(closed @ [loss[DEFAULT_CODE][1], loss[UNITS][1]] / (closed @ closed))
    if tsw <= 0:
        raise ModelError(f"closed switches' Ron C of {tsw:.3g} s is not positive")
    trim = {"cfix": cfix, "cu": cu, "tsw": tsw, "cbu": float(cbu), "cbg": float(cbg), "gk": gk}
    return trim, parasitic[DEFAULT_CODE], parasitic[0]


def buffer_poles(freq, h):
    """Gain a and the pole pair (fb, qb) of a / (1 + s / (wb qb) + s^2 / wb^2)."""
    a = dc_point(freq, h)
    if a <= 0:
        raise ModelError(f"buffer gain of {a:.4g} is not positive")

    # a / h - 1 = j w / (wb qb) - w^2 / wb^2 splits into two lines through the origin.
    mask = band(freq, BUFFER_BAND_HZ)
    omega = 2 * np.pi * freq[mask]
    excess = a / h[mask] - 1
    first = np.sum(omega * excess.imag) / np.sum(omega ** 2)
    second = -np.sum(omega ** 2 * excess.real) / np.sum(omega ** 4)
    if first <= 0:
        raise ModelError("the buffer response is not low-pass of second order")
    if second <= 0:
        # A buffer with little load (the first cell's, on the schematic) is a single pole with a zero
        # above it in this band, which no pole pair fits. The nearest pair is two real poles
        # SINGLE_POLE_Q^-2 apart, whose lower one keeps the fitted lag.
        second = (SINGLE_POLE_Q * first) ** 2
    return a, 1 / (2 * np.pi * math.sqrt(second)), math.sqrt(second) / first


def interpolate(freq, vector, at):
    if not freq[0] <= at <= freq[-1]:
        raise ModelError(f"{at:.3g} Hz lies outside the sweep")
    position = np.log(freq)
    return complex(np.interp(math.log(at), position, vector.real), np.interp(math.log(at), position, vector.imag))


def driver(freq_gain, gain, freq_zout, zout):
    """Gain and the output impedance as R + s L at ZOUT_HZ."""
    value = dc_point(freq_gain, gain)
    if value <= 0:
        raise ModelError(f"driver gain of {value:.4g} is not positive")
    impedance = interpolate(freq_zout, zout, ZOUT_HZ)
    if impedance.real <= 0 or impedance.imag <= 0:
        raise ModelError(f"driver output impedance {impedance:.4g} ohm is not resistive and inductive")
    return value, impedance.real, impedance.imag / (2 * np.pi * ZOUT_HZ), abs(impedance)


# RUNS

def run_folder(directory, names):
    """A command bench's run folder, once the signoff variables that it reads are all set."""
    if not directory:
        raise ModelError("no run folder: give --dir or set SIGNOFF_DIR")
    for name in names:
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set")
    return Path(directory).resolve()


def ngspice(deck, folder, environment=None):
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors or "simulation(s) aborted" in text:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise ModelError(f"{deck.name} failed: {detail} (see {log})")
    return log


def extract(folder, vcm):
    """Every model parameter from the block decks' output in FOLDER."""
    params = {}
    tails = read_printed(folder / "vdba.log", ["imax_0", "imax_1"])
    for index, name in enumerate(RANGES):
        freq, (iz, ip) = read_vectors(folder / f"vdba_p_{index}.dat", 2)
        gm, fg, cin = transconductance(freq, iz, ip)
        freq, (iz, iplate, w1, vout) = read_vectors(folder / f"vdba_z_{index}.dat", 4)
        gz, capacitor, cz = z_node(freq, iz, iplate)
        a, fb_w1, qb_w1 = buffer_poles(freq, w1)
        _, fb_vout, qb_vout = buffer_poles(freq, vout)
        imax = tails[f"imax_{index}"]
        if imax <= 0:
            raise ModelError(f"tail current of {imax:.3g} A in the {name} range is not positive")
        if name == "low":
            # The trim array is the same in both ranges, so the low range's runs at codes 0 and 63 serve both.
            runs = {DEFAULT_CODE: (iz, iplate)}
            for code in (0, UNITS):
                freq_code, vectors = read_vectors(folder / f"vdba_trim_{code}.dat", 2)
                if freq_code.shape != freq.shape or not np.allclose(freq_code, freq):
                    raise ModelError(f"vdba_trim_{code}.dat: its sweep differs from vdba_z_0.dat")
                runs[code] = tuple(vectors)
            trim, open_cz, open_cz_all = trim_array(freq, runs)
            params.update({"c": capacitor, "a": a, **trim, "open_cz": open_cz, "open_cz_all": open_cz_all})
            freq_cm, (iz_cm, _) = read_vectors(folder / "vdba_cm.dat", 2)
            params["kcm"] = common_mode(freq_cm, iz_cm, gm, vcm)
        # cz is z's shunt besides the open groups, which the model adds at its own code.
        cz -= params["open_cz"]
        if cz <= 0:
            raise ModelError(f"z node capacitance besides the open groups of {cz:.3g} F in the {name} range is not positive")
        params.update({f"gm_{name}": gm, f"imax_{name}": imax, f"fg_{name}": fg, f"gz_{name}": gz,
                       f"cz_{name}": cz, f"cin_{name}": cin, f"fb_w1_{name}": fb_w1, f"qb_w1_{name}": qb_w1,
                       f"fb_vout_{name}": fb_vout, f"qb_vout_{name}": qb_vout})

    freq_gain, (gain,) = read_vectors(folder / "driver_gain.dat", 1)
    freq_zout, (zout,) = read_vectors(folder / "driver_zout.dat", 1)
    params["drive_gain"], params["drive_rout"], params["drive_lout"], params["drive_zout"] = \
        driver(freq_gain, gain, freq_zout, zout)

    freq_lead, (lead,) = read_vectors(folder / "driver_lead.dat", 1)
    conductance = abs(dc_point(freq_lead, lead))
    if conductance <= 0:
        raise ModelError("C1's plate lead carries no current")
    params["rlead"] = 1 / conductance

    params["ron"] = read_printed(folder / "switch.log", ["ron"])["ron"]
    if params["ron"] <= 0:
        raise ModelError(f"switch on-resistance of {params['ron']:.3g} ohm is not positive")
    return params


def write_params(path, params, corner, vdd, vcm):
    lines = [f"* Generated by tools/model_bench.py from the block decks in benches/model, corner {corner}",
             f".param vdd={vdd} vcm={vcm}"]
    lines += [f".param {name}={value:.8g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def curves():
    """The band-pass curves that both filter decks write: model_NAME.dat and bp_NAME.dat.

    Code 32 is written as low and high, codes 0 and 63 as low_code0, high_code63 and so on.
    """
    return [name if code == DEFAULT_CODE else f"{name}_code{code}" for code in TRIM_CODES for name in RANGES]


def figures(params, model, transistors):
    missing = [name for name in curves() if name not in model or name not in transistors]
    if missing:
        raise ModelError(f"no band-pass fit for {', '.join(missing)}")
    error = {name: 100 * abs(model[name].f0_hz / transistors[name].f0_hz - 1) for name in curves()}
    trim = []
    for code in (0, UNITS):
        trim += [(f"f0_code{code}_error_pct", error[f"low_code{code}"]),
                 (f"f0_code{code}_high_error_pct", error[f"high_code{code}"])]
    for code in (0, UNITS):
        for name in RANGES:
            trim += [(f"f0_code{code}_{name}_mhz", model[f"{name}_code{code}"].f0_hz / 1e6),
                     (f"transistor_f0_code{code}_{name}_mhz", transistors[f"{name}_code{code}"].f0_hz / 1e6)]
    trim += [
        ("cfix_pf", 1e12 * params["cfix"]),
        ("cu_ff", 1e15 * params["cu"]),
        ("switch_ron_c_ps", 1e12 * params["tsw"]),
        ("bottom_unit_ff", 1e15 * params["cbu"]),
        ("bottom_group_ff", 1e15 * params["cbg"]),
        ("keeper_mohm", 1e-6 / params["gk"]),
        ("open_cz_code0_ff", 1e15 * params["open_cz_all"]),
        ("open_cz_code32_ff", 1e15 * params["open_cz"]),
        ("z_load_code0_ff", 1e15 * (params["cz_low"] + params["open_cz_all"])),
    ]
    return [
        ("f0_error_pct", error["low"]),
        ("f0_high_error_pct", error["high"]),
        ("f0_low_mhz", model["low"].f0_hz / 1e6),
        ("q_low", model["low"].q),
        ("f0_high_mhz", model["high"].f0_hz / 1e6),
        ("q_high", model["high"].q),
        ("transistor_f0_low_mhz", transistors["low"].f0_hz / 1e6),
        ("transistor_f0_high_mhz", transistors["high"].f0_hz / 1e6),
        ("gm_low_uas", 1e6 * params["gm_low"]),
        ("gm_high_uas", 1e6 * params["gm_high"]),
        ("imax_low_ua", 1e6 * params["imax_low"]),
        ("imax_high_ua", 1e6 * params["imax_high"]),
        ("gm_cm_pct_per_v", 100 * params["kcm"]),
        ("mirror_pole_mhz", params["fg_low"] / 1e6),
        ("a", params["a"]),
        ("rz_kohm", 1e-3 / params["gz_low"]),
        ("rz_high_kohm", 1e-3 / params["gz_high"]),
        ("cz_ff", 1e15 * params["cz_low"]),
        ("c_pf", 1e12 * params["c"]),
        ("cin_ff", 1e15 * params["cin_low"]),
        ("buffer_w1_pole_mhz", params["fb_w1_low"] / 1e6),
        ("buffer_w1_q", params["qb_w1_low"]),
        ("buffer_vout_pole_mhz", params["fb_vout_low"] / 1e6),
        ("buffer_vout_q", params["qb_vout_low"]),
        ("drive_gain", params["drive_gain"]),
        ("zout_ohm", params["drive_zout"]),
        ("lead_ohm", params["rlead"]),
        ("ron_ohm", params["ron"]),
    ] + trim


def centre(path):
    """f0 of a band-pass of any order, the geometric mean of its -3 dB edges."""
    freq, h = biquad_fit.read_ac(path)
    try:
        return biquad_fit.initial_estimate(freq, h)[1]
    except biquad_fit.FitError as error:
        raise ModelError(f"{path}: {error}") from None


def cascade_figures(folder):
    """Two model sections in series against the transistors' cascade, at code 32."""
    lines = []
    for name in RANGES:
        model = centre(folder / f"model_cascade_{name}.dat")
        transistors = centre(folder / f"cascade_bp_{name}.dat")
        lines += [(f"cascade_f0_{name}_error_pct", 100 * abs(model / transistors - 1)),
                  (f"cascade_f0_{name}_mhz", model / 1e6), (f"transistor_cascade_f0_{name}_mhz", transistors / 1e6)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model to block decks and compare its band-pass "
                                                 "with the transistors' at one corner.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cascade", action="store_true",
                        help="compare two model sections in series with the transistors' cascade instead")
    args = parser.parse_args(argv)

    try:
        folder = run_folder(args.dir, ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCM"))
        missing = [str(path) for path in MODELS if not path.is_file()]
        if missing:
            raise ModelError(f"compiled model missing, run make model: {', '.join(missing)}")

        for deck in ("vdba", "driver", "switch"):
            ngspice(DECKS / f"{deck}.sp", folder)
        params = extract(folder, float(os.environ["SIGNOFF_VCM"]))
        params_path = folder / "model_params.sp"
        write_params(params_path, params, os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"],
                     os.environ["SIGNOFF_VCM"])

        model_environment = dict(os.environ, MODEL_PARAMS=str(params_path))
        if args.cascade:
            ngspice(DECKS / "cascade.sp", folder, model_environment)
            ngspice(DECKS / "cascade_bandpass.sp", folder)
            lines = cascade_figures(folder)
        else:
            ngspice(DECKS / "filter.sp", folder, model_environment)
            ngspice(DECKS / "bandpass.sp", folder)
            model = {name: biquad_fit.fit_file(folder / f"model_{name}.dat") for name in curves()}
            transistors = {name: biquad_fit.fit_file(folder / f"bp_{name}.dat") for name in curves()}
            lines = figures(params, model, transistors)
    except (ModelError, biquad_fit.FitError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
