import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "biquad_fit.py"
RLC_DECK = ROOT / "tests" / "cases" / "rlc_bandpass.sp"

spec = importlib.util.spec_from_file_location("biquad_fit", TOOL)
biquad_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(biquad_fit)

SWEEP = np.logspace(5, 8, 601)  # ac dec 200 100k 100meg

# RLC deck elements
INDUCTANCE = 4.7e-6
CAPACITANCE = 1e-9
RESISTANCE = 68.0

# filter node equation
GM1 = GM2 = 145e-6
A1 = A2 = 0.995


# HELPERS

def bandpass(freq, f0, q, gain):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s ** 2 + (w0 / q) * s + w0 ** 2)


def node_response(freq, c1, c2):
    s = 2j * np.pi * freq
    return s * c1 * GM2 * A1 * A2 / (s ** 2 * c1 * c2 + s * GM2 * c1 * A2 + GM1 * GM2 * A1)


def node_f0(c1, c2):
    return math.sqrt(GM1 * GM2 * A1 / (c1 * c2)) / (2 * math.pi)


def node_q(c1, c2):
    return math.sqrt(GM1 * c2 * A1 / (GM2 * c1)) / A2


def wrdata_lines(freq, h):
    return [f" {f:.8e}  {v.real:.8e}  {v.imag:.8e} \n" for f, v in zip(freq, h)]


def write_wrdata(path, freq, h):
    path.write_text("".join(wrdata_lines(freq, h)))
    return path


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def parse_figures(stdout):
    figures = []
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        figures.append((match.group(1), float(match.group(2))))
    return figures


def relative_error(value, expected):
    return abs(value / expected - 1)


# ANALYTIC RESPONSES

CASES = [(2.3e6, 1.0, 1.0), (4.6e6, 0.7, 0.891), (1.8e6, 1.4, 1.122)]


@pytest.mark.parametrize("f0, q, gain", CASES)
def test_analytic_biquad(f0, q, gain):
    fit = biquad_fit.fit_bandpass(SWEEP, bandpass(SWEEP, f0, q, gain))
    assert relative_error(fit.f0_hz, f0) < 0.005
    assert relative_error(fit.q, q) < 0.005
    assert abs(fit.gain_db - 20 * math.log10(gain)) < 0.05
    assert fit.gain > 0
    assert fit.points >= 20


@pytest.mark.parametrize("f0, q, gain", CASES)
def test_far_pole(f0, q, gain):
    s = 2j * np.pi * SWEEP
    h = bandpass(SWEEP, f0, q, gain) / (1 + s / (2 * np.pi * 20 * f0))
    fit = biquad_fit.fit_bandpass(SWEEP, h)
    assert relative_error(fit.f0_hz, f0) < 0.02
    assert relative_error(fit.q, q) < 0.02
    assert abs(fit.gain_db - 20 * math.log10(gain)) < 0.1
    assert fit.delay_s > 0


def test_inverted_response_keeps_its_sign():
    fit = biquad_fit.fit_bandpass(SWEEP, -bandpass(SWEEP, 2.3e6, 1.0, 1.0))
    assert relative_error(fit.f0_hz, 2.3e6) < 0.005
    assert relative_error(fit.q, 1.0) < 0.005
    assert fit.gain < 0


def test_swapped_phase_sign_is_rejected():
    with pytest.raises(biquad_fit.FitError, match="residual"):
        biquad_fit.fit_bandpass(SWEEP, np.conj(bandpass(SWEEP, 2.3e6, 1.0, 1.0)))


def test_fit_that_stops_early_fails(monkeypatch):
    s = 2j * np.pi * SWEEP
    h = bandpass(SWEEP, 2.3e6, 1.0, 1.0) / (1 + s / (2 * np.pi * 46e6))
    monkeypatch.setattr(biquad_fit, "MAX_EVALUATIONS", 2)
    with pytest.raises(biquad_fit.FitError, match="converge"):
        biquad_fit.fit_bandpass(SWEEP, h)


# FILTER NODE EQUATION

@pytest.mark.parametrize("c1, c2", [(10e-12, 14e-12), (14e-12, 10e-12)])
def test_node_equation(c1, c2):
    fit = biquad_fit.fit_bandpass(SWEEP, node_response(SWEEP, c1, c2))
    assert relative_error(fit.f0_hz, node_f0(c1, c2)) < 0.005
    assert relative_error(fit.q, node_q(c1, c2)) < 0.005
    assert relative_error(fit.q, node_q(c2, c1)) > 0.1
    assert abs(fit.gain_db - 20 * math.log10(A1)) < 0.05


def test_node_equation_capacitor_order():
    forward = biquad_fit.fit_bandpass(SWEEP, node_response(SWEEP, 10e-12, 14e-12))
    swapped = biquad_fit.fit_bandpass(SWEEP, node_response(SWEEP, 14e-12, 10e-12))
    assert relative_error(forward.f0_hz, swapped.f0_hz) < 0.005
    assert forward.q > 1.3 * swapped.q
    assert relative_error(forward.q / swapped.q, 14 / 10) < 0.005


# READER

def test_read_ac_values(tmp_path):
    freq = SWEEP[:30]
    h = bandpass(freq, 2.3e6, 1.0, 1.0)
    read_freq, read_h = biquad_fit.read_ac(write_wrdata(tmp_path / "bp.dat", freq, h))
    assert np.allclose(read_freq, freq, rtol=1e-8)
    assert np.allclose(read_h, h, rtol=1e-7)


def test_read_ac_vector_name_header(tmp_path):
    path = tmp_path / "bp.dat"
    header = " frequency       v(vout)         v(vout)        \n"
    path.write_text(header + "".join(wrdata_lines(SWEEP, bandpass(SWEEP, 2.3e6, 1.0, 1.0))))
    freq, _ = biquad_fit.read_ac(path)
    assert freq.size == SWEEP.size


def test_read_ac_missing_file(tmp_path):
    with pytest.raises(biquad_fit.FitError, match="no such file"):
        biquad_fit.read_ac(tmp_path / "absent.dat")


# COMMAND LINE

def test_command_low_high(tmp_path):
    low = write_wrdata(tmp_path / "bp_low.dat", SWEEP, bandpass(SWEEP, 2.2e6, 0.9, 0.95))
    high = write_wrdata(tmp_path / "bp_high.dat", SWEEP, bandpass(SWEEP, 4.7e6, 1.2, 1.05))
    result = run_tool("--low", low, "--high", high)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    figures = parse_figures(result.stdout)
    assert [name for name, _ in figures] == [
        "f0_low_mhz", "f0_high_mhz", "f0_ratio", "q_low", "q_high", "gain_low_db", "gain_high_db"]
    values = dict(figures)
    assert relative_error(values["f0_low_mhz"], 2.2) < 0.005
    assert relative_error(values["f0_high_mhz"], 4.7) < 0.005
    assert relative_error(values["f0_ratio"], 4.7 / 2.2) < 0.005
    assert relative_error(values["q_low"], 0.9) < 0.005
    assert relative_error(values["q_high"], 1.2) < 0.005
    assert abs(values["gain_low_db"] - 20 * math.log10(0.95)) < 0.05
    assert abs(values["gain_high_db"] - 20 * math.log10(1.05)) < 0.05


def test_command_single_file(tmp_path):
    path = write_wrdata(tmp_path / "bp.dat", SWEEP, bandpass(SWEEP, 1.8e6, 1.4, 1.122))
    result = run_tool(path, "--name", "mid")
    assert result.returncode == 0, result.stderr

    figures = parse_figures(result.stdout)
    assert [name for name, _ in figures] == ["f0_mid_mhz", "q_mid", "gain_mid_db"]
    values = dict(figures)
    assert relative_error(values["f0_mid_mhz"], 1.8) < 0.005
    assert relative_error(values["q_mid"], 1.4) < 0.005
    assert abs(values["gain_mid_db"] - 20 * math.log10(1.122)) < 0.05


@pytest.mark.parametrize("args", [[], ["--low", "a.dat"], ["a.dat"], ["a.dat", "--name", "x", "--low", "b.dat"]])
def test_command_usage(args):
    result = run_tool(*args)
    assert result.returncode != 0
    assert result.stdout == ""


def run_ngspice(deck, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run


# NGSPICE OUTPUT

def test_ngspice_rlc(tmp_path):
    run = run_ngspice(RLC_DECK, tmp_path)
    path = tmp_path / "bp_rlc.dat"
    assert path.is_file(), run.stdout + run.stderr

    freq, h = biquad_fit.read_ac(path)
    assert freq.size == 601
    assert freq[0] == pytest.approx(1e5) and freq[-1] == pytest.approx(1e8)

    f0 = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    q = math.sqrt(INDUCTANCE / CAPACITANCE) / RESISTANCE
    fit = biquad_fit.fit_bandpass(freq, h)
    assert relative_error(fit.f0_hz, f0) < 0.005
    assert relative_error(fit.q, q) < 0.005
    assert abs(fit.gain_db) < 0.05

    result = run_tool(path, "--name", "rlc")
    assert result.returncode == 0, result.stderr
    assert relative_error(dict(parse_figures(result.stdout))["f0_rlc_mhz"], f0 / 1e6) < 0.005


# PEAK GAIN FROM THE SAMPLES
# A Q = 5 resonance added at f0 raises the peak by 8%, which no single biquad follows, so the
# fitted K lies about 0.4 dB under the sampled maximum. The gain figures must be the latter.

PEAKED_DECK = ROOT / "tests" / "cases" / "rlc_peaked.sp"
BUMP = 0.08
BUMP_RESISTANCE = 13.71


def peaked(freq, f0, q, gain):
    return bandpass(freq, f0, q, gain) * (1 + bandpass(freq, f0, 5.0, BUMP))


def sampled_peak_db(h):
    return 20 * math.log10(np.max(np.abs(h)))


@pytest.mark.parametrize("f0, q, gain", CASES)
def test_peaked_gain_is_sampled(f0, q, gain):
    h = peaked(SWEEP, f0, q, gain)
    fit = biquad_fit.fit_bandpass(SWEEP, h)
    assert fit.peak_db == pytest.approx(sampled_peak_db(h), abs=1e-9)
    assert fit.peak_db - fit.gain_db > 0.15
    assert relative_error(fit.f0_hz, f0) < 0.005


def test_command_peaked_low_high(tmp_path):
    low_h = peaked(SWEEP, 2.2e6, 1.0, 1.0)
    high_h = peaked(SWEEP, 4.7e6, 1.0, 0.89)
    low = write_wrdata(tmp_path / "bp_low.dat", SWEEP, low_h)
    high = write_wrdata(tmp_path / "bp_high.dat", SWEEP, high_h)
    result = run_tool("--low", low, "--high", high)
    assert result.returncode == 0, result.stderr
    values = dict(parse_figures(result.stdout))

    # about +0.67 dB and -0.34 dB, so a lost sign or a factor of two is caught
    assert values["gain_low_db"] == pytest.approx(sampled_peak_db(low_h), abs=0.001)
    assert values["gain_high_db"] == pytest.approx(sampled_peak_db(high_h), abs=0.001)
    assert values["gain_low_db"] == pytest.approx(0.667, abs=0.01)
    assert values["gain_high_db"] == pytest.approx(-0.345, abs=0.01)

    low_fit = biquad_fit.fit_file(low)
    high_fit = biquad_fit.fit_file(high)
    assert values["gain_low_db"] - low_fit.gain_db > 0.3
    assert values["gain_high_db"] - high_fit.gain_db > 0.3
    assert values["f0_low_mhz"] == pytest.approx(2.2, rel=0.005)
    assert values["f0_high_mhz"] == pytest.approx(4.7, rel=0.005)


def test_ngspice_peaked(tmp_path):
    run = run_ngspice(PEAKED_DECK, tmp_path)
    path = tmp_path / "bp_peaked.dat"
    assert path.is_file(), run.stdout + run.stderr

    freq, h = biquad_fit.read_ac(path)
    s = 2j * np.pi * freq
    first = RESISTANCE / (RESISTANCE + s * INDUCTANCE + 1 / (s * CAPACITANCE))
    second = BUMP_RESISTANCE / (BUMP_RESISTANCE + s * INDUCTANCE + 1 / (s * CAPACITANCE))
    expected_db = sampled_peak_db(first * (1 + BUMP * second))
    assert expected_db == pytest.approx(20 * math.log10(1 + BUMP), abs=0.01)

    fit = biquad_fit.fit_bandpass(freq, h)
    f0 = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    assert relative_error(fit.f0_hz, f0) < 0.005
    assert expected_db - fit.gain_db > 0.3

    result = run_tool(path, "--name", "rlc")
    assert result.returncode == 0, result.stderr
    values = dict(parse_figures(result.stdout))
    assert values["gain_rlc_db"] == pytest.approx(expected_db, abs=0.001)
    assert values["f0_rlc_mhz"] == pytest.approx(fit.f0_hz / 1e6, rel=1e-5)


# FAULTY FILES

def good_lines():
    return wrdata_lines(SWEEP, bandpass(SWEEP, 2.3e6, 1.0, 1.0))


def short_last_line(path):
    lines = good_lines()
    lines[-1] = " ".join(lines[-1].split()[:2]) + "\n"
    path.write_text("".join(lines))


def cut_mid_line(path):
    path.write_text("".join(good_lines())[:-12])


def garbled_line(path):
    lines = good_lines()
    lines[300] = " 2.29e+06  ****  overflow \n"
    path.write_text("".join(lines))


def frequency_step_back(path):
    lines = good_lines()
    lines[200], lines[201] = lines[201], lines[200]
    path.write_text("".join(lines))


def nan_value(path):
    lines = good_lines()
    lines[250] = f" {SWEEP[250]:.8e}  nan  nan \n"
    path.write_text("".join(lines))


def ends_before_upper_edge(path):
    freq = SWEEP[SWEEP < 1.4 * 2.3e6]
    write_wrdata(path, freq, bandpass(freq, 2.3e6, 1.0, 1.0))


def starts_after_lower_edge(path):
    freq = SWEEP[SWEEP > 2.3e6 / 1.4]
    write_wrdata(path, freq, bandpass(freq, 2.3e6, 1.0, 1.0))


def two_peaks(path):
    write_wrdata(path, SWEEP, bandpass(SWEEP, 2.0e6, 1.0, 1.0) + bandpass(SWEEP, 6.0e6, 1.0, 1.0))


def phase_sign_swapped(path):
    write_wrdata(path, SWEEP, np.conj(bandpass(SWEEP, 2.3e6, 1.0, 1.0)))


FAULTS = [
    pytest.param(None, "no such file", id="missing"),
    pytest.param(lambda path: path.write_text(""), "empty", id="empty"),
    pytest.param(short_last_line, "truncated", id="short_last_line"),
    pytest.param(cut_mid_line, "truncated", id="cut_mid_line"),
    pytest.param(garbled_line, "not a number", id="garbled_line"),
    pytest.param(frequency_step_back, "not increasing", id="frequency_step_back"),
    pytest.param(nan_value, "NaN", id="nan_value"),
    pytest.param(ends_before_upper_edge, "upper half-power", id="ends_before_upper_edge"),
    pytest.param(starts_after_lower_edge, "lower half-power", id="starts_after_lower_edge"),
    pytest.param(two_peaks, "residual", id="two_peaks"),
    pytest.param(phase_sign_swapped, "residual", id="phase_sign_swapped"),
]


@pytest.mark.parametrize("write, message", FAULTS)
def test_faulty_file_fails(tmp_path, write, message):
    path = tmp_path / "bp_fault.dat"
    if write:
        write(path)

    with pytest.raises(biquad_fit.FitError, match=message):
        biquad_fit.fit_file(path)

    result = run_tool(path, "--name", "fault")
    assert result.returncode != 0
    assert result.stdout == ""
    assert str(path) in result.stderr and message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_faulty_high_file_prints_nothing(tmp_path):
    low = write_wrdata(tmp_path / "bp_low.dat", SWEEP, bandpass(SWEEP, 2.3e6, 1.0, 1.0))
    high = tmp_path / "bp_high.dat"
    ends_before_upper_edge(high)
    result = run_tool("--low", low, "--high", high)
    assert result.returncode != 0
    assert result.stdout == ""
    assert str(high) in result.stderr and str(low) not in result.stderr


# F0 DRIFT OVER TEMPERATURE

TEMPCO_DECK = ROOT / "tests" / "cases" / "rlc_tempco.sp"
CAPACITOR_TC1 = 1e-3    # per kelvin, from 27 C
REFERENCE_F0 = 2.2e6


def write_drift_files(tmp_path, offsets):
    reference = write_wrdata(tmp_path / "bp_t27.dat", SWEEP, bandpass(SWEEP, REFERENCE_F0, 1.0, 1.0))
    paths = []
    for index, (offset, q, gain) in enumerate(zip(offsets, (0.95, 1.05), (0.97, 1.02))):
        h = bandpass(SWEEP, REFERENCE_F0 * (1 + offset), q, gain)
        paths.append(write_wrdata(tmp_path / f"bp_step{index}.dat", SWEEP, h))
    return reference, paths


def rlc_f0(temp):
    capacitance = CAPACITANCE * (1 + CAPACITOR_TC1 * (temp - 27))
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))


# One step drifts each way and either can be the worst. The inverse ratio f0(REF)/f0(FILE) would
# read 5.26 or 6.54.
DRIFTS = [
    pytest.param([-0.05, 0.03], 5.0, id="low_side_worst"),
    pytest.param([0.03, -0.05], 5.0, id="low_side_worst_swapped"),
    pytest.param([-0.02, 0.07], 7.0, id="high_side_worst"),
    pytest.param([0.07, -0.02], 7.0, id="high_side_worst_swapped"),
]


@pytest.mark.parametrize("offsets, expected", DRIFTS)
def test_command_drift(tmp_path, offsets, expected):
    reference, paths = write_drift_files(tmp_path, offsets)
    result = run_tool("--drift", reference, *paths)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    figures = parse_figures(result.stdout)
    assert [name for name, _ in figures] == ["f0_drift_pct"]
    assert figures[0][1] == pytest.approx(expected, abs=0.01)


def test_command_drift_single_file(tmp_path):
    reference, paths = write_drift_files(tmp_path, [-0.04])
    result = run_tool("--drift", reference, *paths)
    assert result.returncode == 0, result.stderr
    assert dict(parse_figures(result.stdout))["f0_drift_pct"] == pytest.approx(4.0, abs=0.01)


def test_command_drift_named(tmp_path):
    reference, paths = write_drift_files(tmp_path, [0.015, -0.025])
    result = run_tool("--drift", reference, *paths, "--name", "supply_high")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert [name for name, _ in figures] == ["f0_drift_supply_high_pct"]
    assert figures[0][1] == pytest.approx(2.5, abs=0.01)


DRIFT_FAULTS = [
    pytest.param(None, "no such file", id="missing"),
    pytest.param(cut_mid_line, "truncated", id="cut_mid_line"),
    pytest.param(ends_before_upper_edge, "upper half-power", id="ends_before_upper_edge"),
]


@pytest.mark.parametrize("position", [0, 1, 2], ids=["reference", "first", "last"])
@pytest.mark.parametrize("write, message", DRIFT_FAULTS)
def test_drift_faulty_file_fails(tmp_path, write, message, position):
    reference, paths = write_drift_files(tmp_path, [-0.05, 0.03])
    files = [reference, *paths]
    bad = tmp_path / "bp_fault.dat"
    if write:
        write(bad)
    files[position] = bad

    result = run_tool("--drift", *files)
    assert result.returncode == 1
    assert result.stdout == ""
    assert str(bad) in result.stderr and message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


# argparse exits with 2, so a usage error is not mistaken for a failed fit.
@pytest.mark.parametrize("args", [
    ["--drift"],
    ["--drift", "a.dat"],
    ["--drift", "a.dat", "b.dat", "--name", "x-y"],
    ["a.dat", "--drift", "b.dat", "c.dat"],
    ["--drift", "a.dat", "b.dat", "--low", "c.dat", "--high", "d.dat"],
])
def test_drift_usage(args):
    result = run_tool(*args)
    assert result.returncode == 2
    assert result.stdout == ""


def test_ngspice_tempco(tmp_path):
    run = run_ngspice(TEMPCO_DECK, tmp_path)
    paths = {temp: tmp_path / f"bp_t{temp}.dat" for temp in (0, 27, 85)}
    for temp, path in paths.items():
        assert path.is_file(), run.stdout + run.stderr
        assert relative_error(biquad_fit.fit_file(path).f0_hz, rlc_f0(temp)) < 0.005

    expected = 100 * max(abs(rlc_f0(temp) / rlc_f0(27) - 1) for temp in (0, 85))
    result = run_tool("--drift", paths[27], paths[0], paths[85])
    assert result.returncode == 0, result.stderr
    assert relative_error(dict(parse_figures(result.stdout))["f0_drift_pct"], expected) < 0.005


# ECHO PULSE

def burst(time, sigma, centre=3e-6, carrier=2.3e6, peak=0.05):
    return peak * np.exp(-((time - centre) ** 2) / (2 * sigma**2)) * np.cos(2 * np.pi * carrier * (time - centre))


def write_pulse(path, time, vin, vout, vcm=0.6):
    lines = [f"{t:.9e} {a + vcm:.9e} {b + vcm:.9e} {vcm:.9e}" for t, a, b in zip(time, vin, vout)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("sigma", [0.2e-6, 0.272e-6, 0.4e-6])
def test_gaussian_burst_half_width(sigma):
    time = np.arange(0, 8e-6, 2e-9)
    width = biquad_fit.half_width(time, burst(time, sigma))
    assert width == pytest.approx(2 * sigma * math.sqrt(2 * math.log(2)), rel=1e-3)


def test_command_pulse(tmp_path):
    time = np.arange(0, 8e-6, 2e-9)
    path = tmp_path / "pulse.dat"
    write_pulse(path, time, burst(time, 0.25e-6), 0.002 + burst(time, 0.3e-6, centre=3.5e-6))
    result = subprocess.run([sys.executable, str(TOOL), "--pulse", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pulse_ratio"]) == pytest.approx(1.2, rel=1e-3)


def test_pulse_cut_by_the_record_fails(tmp_path):
    time = np.arange(0, 4e-6, 2e-9)
    path = tmp_path / "pulse.dat"
    write_pulse(path, time, burst(time, 0.25e-6), burst(time, 0.25e-6, centre=3.9e-6))
    result = subprocess.run([sys.executable, str(TOOL), "--pulse", str(path)], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert "at an end of the record" in result.stderr


def test_pulse_on_an_uneven_grid_fails(tmp_path):
    time = np.sort(np.random.default_rng(1).uniform(0, 8e-6, 2000))
    path = tmp_path / "pulse.dat"
    write_pulse(path, time, burst(time, 0.25e-6), burst(time, 0.25e-6))
    result = subprocess.run([sys.executable, str(TOOL), "--pulse", str(path)], capture_output=True, text=True)
    assert result.returncode == 1 and "uniform grid" in result.stderr
