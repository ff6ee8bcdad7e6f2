#!/usr/bin/env python3
import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

WINDOW_LEVEL = 0.3      # fit band, fraction of the sampled peak
MIN_POINTS = 20
MAX_RESIDUAL = 0.05     # rms of |model/data - 1| over the fit band
MAX_PEAK_ERROR_DB = 0.5
MAX_EVALUATIONS = 400


class FitError(Exception):
    pass


@dataclasses.dataclass
class BandpassFit:
    f0_hz: float
    q: float
    gain: float         # signed K, so an inverted response is visible
    gain_db: float      # |K| in dB
    peak_db: float      # sampled maximum of the response, in dB
    delay_s: float      # excess phase of the far poles, as a delay
    residual: float
    points: int


# READING WRDATA FILES

def read_text(path):
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FitError(f"{path}: file is empty")
    return text


def numbers(path, number, line):
    """The numbers of one line, all finite."""
    try:
        values = [float(field) for field in line.split()]
    except ValueError:
        raise FitError(f"{path}: line {number}: not a number: {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{path}: line {number}: NaN or infinite value")
    return values


def read_ac(path):
    """Read one complex AC vector as written by ngspice wrdata.

    Every line holds frequency, real part and imaginary part. A first line
    starting with "frequency" (written under wr_vecnames) is skipped.
    """
    path = Path(path)
    text = read_text(path)

    lines = text.splitlines()
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and fields[0] == "frequency":
            continue
        last = number == len(lines)
        if len(fields) != 3:
            fault = "truncated last line" if last and len(fields) < 3 else "expected 3 columns"
            raise FitError(f"{path}: line {number}: {fault} (frequency, real, imaginary), found {len(fields)}")
        rows.append(numbers(path, number, line))

    # A file cut inside its last number still parses. wrdata ends every line with a newline,
    # so a missing one is taken as truncation.
    if not text.endswith("\n"):
        raise FitError(f"{path}: line {len(lines)}: truncated last line (no line end)")
    if len(rows) < MIN_POINTS:
        raise FitError(f"{path}: only {len(rows)} points, at least {MIN_POINTS} needed")

    data = np.array(rows)
    freq = data[:, 0]
    if freq[0] <= 0:
        raise FitError(f"{path}: frequencies must be positive")
    steps = np.diff(freq)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 2
        raise FitError(f"{path}: frequency not increasing at point {bad}")
    return freq, data[:, 1] + 1j * data[:, 2]


# FITTING

def bandpass(freq, f0_hz, q, gain):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0_hz
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def _crossing(freq, magnitude, below, above, level):
    # interpolate on log frequency
    fraction = (level - magnitude[below]) / (magnitude[above] - magnitude[below])
    return math.exp(math.log(freq[below]) + fraction * (math.log(freq[above]) - math.log(freq[below])))


def initial_estimate(freq, h):
    magnitude = np.abs(h)
    peak = int(np.argmax(magnitude))
    half = magnitude[peak] / math.sqrt(2)

    lower = np.nonzero(magnitude[:peak] < half)[0]
    if lower.size == 0:
        raise FitError("sweep starts above the lower half-power point, peak not bracketed")
    upper = np.nonzero(magnitude[peak + 1:] < half)[0]
    if upper.size == 0:
        raise FitError("sweep ends before the upper half-power point, peak not bracketed")

    below_low = int(lower[-1])
    above_high = peak + 1 + int(upper[0])
    f_low = _crossing(freq, magnitude, below_low, below_low + 1, half)
    f_high = _crossing(freq, magnitude, above_high, above_high - 1, half)
    f0_hz = math.sqrt(f_low * f_high)
    q = f0_hz / (f_high - f_low)
    gain = math.copysign(magnitude[peak], h[peak].real)
    return peak, f0_hz, q, gain


def fit_window(magnitude, peak):
    level = WINDOW_LEVEL * magnitude[peak]
    start = peak
    while start > 0 and magnitude[start - 1] >= level:
        start -= 1
    stop = peak
    while stop < magnitude.size - 1 and magnitude[stop + 1] >= level:
        stop += 1
    return start, stop + 1


def fit_bandpass(freq, h):
    """Fit K (w0/Q) s / (s^2 + (w0/Q) s + w0^2) to the response around its peak."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.size != h.size or freq.size < MIN_POINTS:
        raise FitError(f"need at least {MIN_POINTS} points of frequency and response")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise FitError("NaN or infinite value in the data")
    if np.any(np.diff(freq) <= 0):
        raise FitError("frequency not increasing")

    magnitude = np.abs(h)
    peak, f0_start, q_start, gain_start = initial_estimate(freq, h)
    start, stop = fit_window(magnitude, peak)
    if stop - start < MIN_POINTS:
        raise FitError(f"only {stop - start} points above {WINDOW_LEVEL} of the peak, at least {MIN_POINTS} needed")
    band_freq = freq[start:stop]
    band_h = h[start:stop]

    # Poles far above f0 are taken as a pure delay. Left out, their phase lag pulls f0 low by
    # 2.5% for a single pole at 20 f0, while with it the error stays under 0.5%.
    w_start = 2 * np.pi * f0_start

    def model(params, freq):
        delay = np.exp(-2j * np.pi * freq * params[3] / w_start)
        return bandpass(freq, math.exp(params[0]), math.exp(params[1]), params[2]) * delay

    # Fit log f0 and log Q so both stay positive, and weigh every point by its own magnitude.
    def residual(params):
        ratio = model(params, band_freq) / band_h - 1
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residual, [math.log(f0_start), math.log(q_start), gain_start, 0.0],
                           x_scale=[0.1, 0.1, abs(gain_start), 0.1], max_nfev=MAX_EVALUATIONS)
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")

    f0_hz = math.exp(result.x[0])
    q = math.exp(result.x[1])
    gain = float(result.x[2])
    delay_s = float(result.x[3]) / w_start
    rms = math.sqrt(2 * np.mean(result.fun ** 2))
    if rms > MAX_RESIDUAL:
        raise FitError(f"fit residual {rms:.3g} above {MAX_RESIDUAL}, response is not a second-order band-pass")
    if not band_freq[0] < f0_hz < band_freq[-1]:
        raise FitError(f"fitted f0 {f0_hz:.6g} Hz outside the fit band")

    gain_db = 20 * math.log10(abs(gain))
    sampled_db = 20 * math.log10(magnitude[peak])
    if abs(gain_db - sampled_db) > MAX_PEAK_ERROR_DB:
        raise FitError(f"fitted peak {gain_db:.3f} dB against sampled maximum {sampled_db:.3f} dB")
    return BandpassFit(f0_hz, q, gain, gain_db, sampled_db, delay_s, rms, stop - start)


def fit_file(path):
    freq, h = read_ac(path)
    try:
        return fit_bandpass(freq, h)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None


# ECHO PULSE

def read_waveforms(path, count):
    """Read COUNT real vectors written by wrdata under wr_singlescale on a uniform time grid."""
    path = Path(path)
    text = read_text(path)
    if not text.endswith("\n"):
        raise FitError(f"{path}: truncated last line (no line end)")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + count:
            raise FitError(f"{path}: line {number}: expected {1 + count} columns, found {len(fields)}")
        rows.append(numbers(path, number, line))
    if len(rows) < MIN_POINTS:
        raise FitError(f"{path}: only {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise FitError(f"{path}: time is not on a uniform grid")
    return data[:, 0], [data[:, 1 + k] for k in range(count)]


def envelope(signal):
    """Magnitude of the analytic signal, by the FFT's Hilbert transform."""
    spectrum = np.fft.fft(signal)
    weight = np.zeros(signal.size)
    weight[0] = 1
    weight[1:(signal.size + 1) // 2] = 2
    if signal.size % 2 == 0:
        weight[signal.size // 2] = 1
    return np.abs(np.fft.ifft(spectrum * weight))


def half_width(time, signal):
    """Time between the first and last crossing of half the envelope's peak (its -6 dB width)."""
    env = envelope(signal)
    peak = int(np.argmax(env))
    half = env[peak] / 2
    above = np.nonzero(env >= half)[0]
    first, last = int(above[0]), int(above[-1])
    if first == 0 or last == env.size - 1:
        raise FitError("the pulse's envelope is above half its peak at an end of the record")
    if np.any(env[first:last + 1] < half):
        raise FitError("the envelope falls below half its peak between its first and last crossing")

    def crossing(below, above):
        return time[below] + (half - env[below]) / (env[above] - env[below]) * (time[above] - time[below])

    return crossing(last + 1, last) - crossing(first - 1, first)


def about_rest(time, wave, vcm):
    """A waveform against vcm, less its own level in the first tenth of the record, before the pulse."""
    signal = wave - vcm
    return signal - np.median(signal[time < time[0] + 0.1 * (time[-1] - time[0])])


def pulse_figures(path):
    """Envelope widths at the input and output, each about its own level before the pulse."""
    time, (vin, vout, vcm) = read_waveforms(path, 3)
    widths = [half_width(time, about_rest(time, wave, vcm)) for wave in (vin, vout)]
    return [("pulse_in_us", widths[0] * 1e6), ("pulse_out_us", widths[1] * 1e6), ("pulse_ratio", widths[1] / widths[0])]


# COMMAND LINE

# The gain figure is the sampled peak, because K misses any peaking that a biquad cannot follow.
def figures(name, fit):
    return [(f"f0_{name}_mhz", fit.f0_hz / 1e6), (f"q_{name}", fit.q), (f"gain_{name}_db", fit.peak_db)]


def drift_pct(reference, fits):
    """Largest unsigned f0 departure from the reference, in percent."""
    return 100 * max(abs(fit.f0_hz / reference.f0_hz - 1) for fit in fits)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit a second-order band-pass to ngspice wrdata AC output.")
    parser.add_argument("file", nargs="?", help="one AC file, printed under --name")
    parser.add_argument("--name", help="figure name for a single file, or with --drift the drift figure's")
    parser.add_argument("--low", help="AC file of the low range")
    parser.add_argument("--high", help="AC file of the high range")
    parser.add_argument("--drift", nargs="+", metavar=("REF", "FILE"),
                        help="reference AC file, then the files whose f0 is compared with it")
    parser.add_argument("--pulse", help="transient file of vin, vout and vcm: the -6 dB envelope widths")
    args = parser.parse_args(argv)

    pulse = args.pulse is not None
    pair = args.low is not None or args.high is not None
    drift = args.drift is not None
    if pulse and any(value is not None for value in (args.file, args.name, args.low, args.high, args.drift)):
        parser.error("give --pulse alone")
    if drift and (pair or args.file):
        parser.error("give --drift without FILE, --low or --high")
    if drift and len(args.drift) < 2:
        parser.error("give --drift a reference file and at least one file to compare")
    if pair and (args.low is None or args.high is None or args.file or args.name):
        parser.error("give --low and --high together, without FILE or --name")
    if not pulse and not pair and not drift and (args.file is None or args.name is None):
        parser.error("give FILE with --name, or --low and --high")
    if args.name is not None and not re.fullmatch(r"\w+", args.name):
        parser.error("--name must be letters, digits and underscores")

    # Fit everything before printing so that a failure leaves no figures behind.
    try:
        if pulse:
            lines = pulse_figures(args.pulse)
        elif pair:
            low = fit_file(args.low)
            high = fit_file(args.high)
            low_figures = figures("low", low)
            high_figures = figures("high", high)
            lines = [low_figures[0], high_figures[0], ("f0_ratio", high.f0_hz / low.f0_hz),
                     low_figures[1], high_figures[1], low_figures[2], high_figures[2]]
        elif drift:
            reference = fit_file(args.drift[0])
            fits = [fit_file(path) for path in args.drift[1:]]
            label = f"f0_drift_{args.name}_pct" if args.name else "f0_drift_pct"
            lines = [(label, drift_pct(reference, fits))]
        else:
            lines = figures(args.name, fit_file(args.file))
    except FitError as error:
        print(f"biquad_fit: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
