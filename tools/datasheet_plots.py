import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from biquad_fit import about_rest, envelope, read_ac, read_waveforms  # noqa: E402
from datasheet_table import CORNERS, TableError, read_values  # noqa: E402

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)
DPI = 100
TRIM_CODES = 64
TRIM_TARGETS_MHZ = (2.3, 4.6)
RECORDS_RUN = "the model's records of make records"
PLOTS = ("bandpass", "modes", "startup", "thd", "trim", "cascade", "pulse")


class PlotError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def read_columns(path, columns):
    """Read a real wrdata file: pairs of x and y for each vector."""
    data = np.loadtxt(need(path), ndmin=2)
    if data.shape[1] != 2 * columns:
        raise PlotError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data


def decibels(h):
    return 20 * np.log10(np.abs(h))


def response_plot(spec, names, title, bottom, path):
    """Both ranges at the five corners: the low range solid and the high range dashed."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for name, style in zip(names, ("-", "--")):
            freq, h = read_ac(need(spec / "bandpass" / corner / name))
            axis.semilogx(freq / 1e6, decibels(h), style, color=COLOURS[corner],
                          label=corner if style == "-" else None, linewidth=1)
    axis.set_xlim(0.3, 30)
    axis.set_ylim(bottom, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("vout / vin (dB)")
    axis.set_title(title)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower center", ncol=5)
    save(figure, path)


def bandpass_plot(spec, out):
    response_plot(spec, ("bp_low.dat", "bp_high.dat"), "Band-pass, low range (solid) and high range (dashed)", -30,
                  out / "bandpass.png")


def modes_plot(spec, out):
    files = [("band-pass", spec / "bandpass" / "tt" / "bp_low.dat"),
             ("low-pass", spec / "modes" / "tt" / "mode_lp.dat"),
             ("high-pass", spec / "modes" / "tt" / "mode_hp.dat"),
             ("notch", spec / "modes" / "tt" / "mode_notch.dat")]
    figure, axis = plt.subplots(figsize=SIZE)
    for label, path in files:
        freq, h = read_ac(need(path))
        axis.semilogx(freq / 1e6, decibels(h), label=label, linewidth=1)
    axis.set_xlim(0.1, 100)
    axis.set_ylim(-50, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("vout / vin (dB)")
    axis.set_title("The four modes, low range, tt")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    save(figure, out / "modes.png")


def startup_plot(spec, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, name, scale, unit in ((axes[0], "startup_10n.dat", 1e6, "us"), (axes[1], "startup_100u.dat", 1e6, "us")):
        for corner in CORNERS:
            for vdd, style in (("1.08", "-"), ("1.32", "--")):
                data = read_columns(spec / "startup" / f"{corner}_vdd_{vdd}" / name, 2)
                axis.plot(data[:, 0] * scale, data[:, 1] * 1e6, style, color=COLOURS[corner],
                          label=corner if vdd == "1.08" and axis is axes[0] else None, linewidth=1)
        axis.set_xlabel(f"time ({unit})")
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("10 ns supply ramp", fontsize=10)
    axes[1].set_title("100 us supply ramp", fontsize=10)
    axes[0].set_ylabel("rppd branch current (uA)")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Bias start-up, 1.08 V (solid) and 1.32 V (dashed)", fontsize=10)
    save(figure, out / "startup.png")


def transistor_thd(spec):
    """THD at 100 mVpp from the run's thd_low row, one value a corner."""
    values = {where: value for where, value, _, _ in read_values(need(spec / "values.csv")).get("thd_low", [])}
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise PlotError(f"{spec / 'values.csv'}: no thd_low at {', '.join(missing)}")
    return values


def thd_plot(spec, records, out):
    data = np.loadtxt(need(records / "thd_amplitude.csv"), delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 3:
        raise PlotError(f"{records / 'thd_amplitude.csv'}: expected corner index, amplitude and THD")
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        rows = data[data[:, 0] == index]
        if len(rows) == 0:
            raise PlotError(f"{records / 'thd_amplitude.csv'}: no rows for {corner}")
        axis.plot(rows[:, 1], rows[:, 2], "o-", color=COLOURS[corner], label=corner, markersize=3, linewidth=1)
    for corner, value in transistor_thd(spec).items():
        axis.plot([100], [value], "x", color=COLOURS[corner], markersize=7)
    axis.axhline(-40, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("input amplitude (mVpp)")
    axis.set_ylabel("THD at f0 (dB)")
    axis.set_title("THD against amplitude, band-pass, low range (model; x: transistors)", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "thd_amplitude.png")


def read_trim(records):
    """f0 (MHz) at every code, by range and corner, from the records' trim_f0.csv."""
    path = need(records / "trim_f0.csv")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 4:
        raise PlotError(f"{path}: expected corner index, range, code and f0")
    curves = {}
    for high, name in enumerate(("low", "high")):
        for index, corner in enumerate(CORNERS):
            rows = data[(data[:, 0] == index) & (data[:, 1] == high)]
            if len(rows) != TRIM_CODES or not np.array_equal(rows[:, 2], np.arange(TRIM_CODES)):
                raise PlotError(f"{path}: {corner}, {name} range: expected codes 0 to {TRIM_CODES - 1} in order")
            if not np.all(np.isfinite(rows[:, 3])) or np.any(rows[:, 3] <= 0):
                raise PlotError(f"{path}: {corner}, {name} range: f0 must be positive")
            curves[name, corner] = rows[:, 3]
    return curves


def trim_plot(records, out, run):
    curves = read_trim(records)
    codes = np.arange(TRIM_CODES)
    figure, axis = plt.subplots(figsize=SIZE)
    for (name, corner), f0 in curves.items():
        axis.plot(codes, f0, "-" if name == "low" else "--", color=COLOURS[corner],
                  label=corner if name == "low" else None, linewidth=1)
    for target in TRIM_TARGETS_MHZ:
        axis.axhline(target, color="grey", linewidth=0.8, linestyle=":")
        axis.text(TRIM_CODES - 1, target, f"{target:g} MHz", fontsize=7, color="grey", ha="right", va="bottom")
    axis.set_xlim(0, TRIM_CODES - 1)
    axis.set_xticks(range(0, TRIM_CODES, 8))
    axis.set_yscale("log")
    axis.set_ylim(1.2, 12)
    axis.set_yticks([1.5, 2, 2.3, 3, 4, 4.6, 6, 8])
    axis.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.get_yaxis().set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("trim code")
    axis.set_ylabel("band-pass f0 (MHz)")
    axis.set_title("f0 against the trim code, low range (solid) and high range (dashed), model", fontsize=10)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right", ncol=5)
    figure.text(0.01, 0.01, f"From {run}.", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "trim_f0.png", dpi=DPI)
    plt.close(figure)


def cascade_plot(spec, out):
    response_plot(spec, ("cascade_low.dat", "cascade_high.dat"),
                  "nosvdba4 band-pass, low range (solid) and high range (dashed)", -50, out / "cascade_bandpass.png")


def pulse_plot(spec, out):
    time, (vin, vout, vcm) = read_waveforms(need(spec / "pulse" / "tt" / "pulse.dat"), 3)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, wave, title in ((axes[0], vin, "input, vin"), (axes[1], vout, "output, vout")):
        signal = 1e3 * about_rest(time, wave, vcm)
        outline = envelope(signal)
        axis.plot(time * 1e6, signal, color="black", linewidth=0.8)
        axis.plot(time * 1e6, outline, color="tab:red", linewidth=1)
        axis.axhline(outline.max() / 2, color="grey", linewidth=0.8, linestyle=":")
        axis.set_xlim(1, 6)
        axis.set_xlabel("time (us)")
        axis.set_title(title, fontsize=10)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("signal about its rest level (mV)")
    figure.suptitle("Echo pulse at tt: 2.3 MHz Gaussian burst, 60% bandwidth (red: envelope)", fontsize=10)
    save(figure, out / "cascade_pulse.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from one run's data files and the model's records.")
    parser.add_argument("spec", type=Path, help="the run's spec folder, such as build/signoff/nosvdba/spec")
    parser.add_argument("records", type=Path, help="the records folder of make records")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--records-run", default=RECORDS_RUN,
                        help="words that name the run of the records, for the trim plot's caption")
    parser.add_argument("--cascade", type=Path, help="the cascade's spec folder, such as build/signoff/nosvdba4/spec")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS, help="these plots alone")
    args = parser.parse_args(argv)
    if args.cascade is None and {"cascade", "pulse"} & set(args.only):
        parser.error("the cascade and pulse plots need --cascade")
    try:
        if "bandpass" in args.only:
            bandpass_plot(args.spec, args.out)
        if "modes" in args.only:
            modes_plot(args.spec, args.out)
        if "startup" in args.only:
            startup_plot(args.spec, args.out)
        if "thd" in args.only:
            thd_plot(args.spec, args.records, args.out)
        if "trim" in args.only:
            trim_plot(args.records, args.out, args.records_run)
        if "cascade" in args.only:
            cascade_plot(args.cascade, args.out)
        if "pulse" in args.only:
            pulse_plot(args.cascade, args.out)
    except (PlotError, TableError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
