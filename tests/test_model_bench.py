import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "model_bench.py"
FILTER_DECK = ROOT / "benches" / "model" / "filter.sp"
PARAMS_CASE = ROOT / "tests" / "cases" / "model_params.sp"
VDBA_OSDI = ROOT / "build" / "model" / "vdba.osdi"

spec = importlib.util.spec_from_file_location("model_bench", TOOL)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

SWEEP = np.logspace(4, 9, 51)  # ac dec 10 10k 1g
OMEGA = 2 * np.pi * SWEEP

GM = 140e-6
MIRROR_POLE = 75e6
CIN = 0.21e-12
GZ = 0.6e-6
CAPACITOR = 10e-12
CZ = 0.17e-12


# HELPERS

def write_vectors(path, freq, vectors):
    lines = []
    for index, f in enumerate(freq):
        values = "".join(f"  {v[index].real:.10e}  {v[index].imag:.10e}" for v in vectors)
        lines.append(f" {f:.10e}{values} \n")
    path.write_text("".join(lines))
    return path


def second_order(a, fb, qb):
    wb = 2 * np.pi * fb
    s = 1j * OMEGA
    return a / (1 + s / (wb * qb) + (s / wb) ** 2)


def relative_error(value, expected):
    return abs(value / expected - 1)


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


# EXTRACTION ON KNOWN RESPONSES

def test_transconductance():
    iz = GM / (1 + 1j * SWEEP / MIRROR_POLE)
    ip = -1j * OMEGA * CIN
    gm, fg, cin = model_bench.transconductance(SWEEP, iz, ip)
    assert relative_error(gm, GM) < 1e-3
    assert relative_error(fg, MIRROR_POLE) < 0.01
    assert relative_error(cin, CIN) < 1e-3


def test_transconductance_of_wrong_sign_fails():
    iz = -GM / (1 + 1j * SWEEP / MIRROR_POLE)
    with pytest.raises(model_bench.ModelError, match="not positive"):
        model_bench.transconductance(SWEEP, iz, -1j * OMEGA * CIN)


def test_transconductance_with_lead_fails():
    iz = GM * (1 + 1j * SWEEP / MIRROR_POLE)
    with pytest.raises(model_bench.ModelError, match="no lag"):
        model_bench.transconductance(SWEEP, iz, -1j * OMEGA * CIN)


@pytest.mark.parametrize("trough, kcm", [(0.98, 0.2857), (1.035, -0.5)])
def test_common_mode_either_sign(trough, kcm):
    iz = np.full(SWEEP.shape, GM * trough, dtype=complex)
    assert model_bench.common_mode(SWEEP, iz, GM, 0.6) == pytest.approx(kcm, rel=1e-3)


def test_common_mode_of_wrong_sign_fails():
    iz = np.full(SWEEP.shape, -GM, dtype=complex)
    with pytest.raises(model_bench.ModelError, match="not positive"):
        model_bench.common_mode(SWEEP, iz, GM, 0.6)


def test_z_node():
    iz = -(GZ + 1j * OMEGA * (CAPACITOR + CZ))
    iplate = 1j * OMEGA * CAPACITOR
    gz, capacitor, cz = model_bench.z_node(SWEEP, iz, iplate)
    assert relative_error(gz, GZ) < 1e-3
    assert relative_error(capacitor, CAPACITOR) < 1e-3
    assert relative_error(cz, CZ) < 1e-3


def test_z_node_capacitor_on_the_wrong_side_fails():
    iz = -(GZ + 1j * OMEGA * CZ)
    iplate = 1j * OMEGA * CAPACITOR
    with pytest.raises(model_bench.ModelError, match="not above"):
        model_bench.z_node(SWEEP, iz, iplate)


@pytest.mark.parametrize("fb, qb", [(150e6, 0.7), (320e6, 0.34)])
def test_buffer_pole_pair(fb, qb):
    a, fitted_fb, fitted_qb = model_bench.buffer_poles(SWEEP, second_order(0.9988, fb, qb))
    assert a == pytest.approx(0.9988, abs=1e-4)
    assert relative_error(fitted_fb, fb) < 0.01
    assert relative_error(fitted_qb, qb) < 0.01


def test_buffer_two_real_poles():
    s = 1j * OMEGA
    h = 0.995 / ((1 + s / (2 * np.pi * 200e6)) * (1 + s / (2 * np.pi * 500e6)))
    _, fb, qb = model_bench.buffer_poles(SWEEP, h)
    assert relative_error(fb, math.sqrt(200e6 * 500e6)) < 0.01
    assert relative_error(qb, math.sqrt(200e6 * 500e6) / 700e6) < 0.01


def test_buffer_single_pole_with_a_zero_keeps_its_lag():
    # The first cell's buffer on the schematic: a pole near 100 MHz and a zero above it, no pole pair.
    s = 1j * OMEGA
    pole, zero = 110e6, 600e6
    h = 0.9988 * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))
    a, fb, qb = model_bench.buffer_poles(SWEEP, h)
    assert a == pytest.approx(0.9988, abs=1e-4)
    assert qb == pytest.approx(model_bench.SINGLE_POLE_Q)
    # the pair's first-order term, 1 / (wb qb), keeps the fitted lag of the pole and the zero
    assert relative_error(1 / (2 * np.pi * fb * qb), 1 / (2 * np.pi * pole) - 1 / (2 * np.pi * zero)) < 0.02


def test_buffer_with_phase_lead_fails():
    with pytest.raises(model_bench.ModelError, match="second order"):
        model_bench.buffer_poles(SWEEP, np.conj(second_order(0.9988, 150e6, 0.7)))


def test_driver():
    zout = 25 + 1j * OMEGA * 0.75e-6
    gain, rout, lout, magnitude = model_bench.driver(SWEEP, np.full(SWEEP.size, 0.998 + 0j), SWEEP, zout)
    assert gain == pytest.approx(0.998)
    assert relative_error(rout, 25) < 1e-3
    assert relative_error(lout, 0.75e-6) < 0.01
    assert relative_error(magnitude, abs(25 + 2j * np.pi * 4.6e6 * 0.75e-6)) < 0.01


def test_capacitive_driver_fails():
    zout = 25 + 1 / (1j * OMEGA * 1e-9)
    with pytest.raises(model_bench.ModelError, match="inductive"):
        model_bench.driver(SWEEP, np.full(SWEEP.size, 0.998 + 0j), SWEEP, zout)


def test_sweep_without_a_low_point_fails():
    freq = SWEEP[SWEEP >= 1e6]
    with pytest.raises(model_bench.ModelError, match="sweep starts"):
        model_bench.buffer_poles(freq, np.full(freq.size, 0.99 + 0j))


# THE ERROR FIGURE IS UNSIGNED

@pytest.mark.parametrize("ratio", [1.03, 0.97])
def test_error_either_side(ratio):
    def fit(f0):
        return model_bench.biquad_fit.BandpassFit(f0, 1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 100)

    params = {"gm_low": GM, "gm_high": 2 * GM, "imax_low": 24e-6, "imax_high": 48e-6, "fg_low": MIRROR_POLE,
              "a": 0.9988, "gz_low": GZ, "gz_high": 2 * GZ, "cz_low": CZ, "c": CAPACITOR, "cin_low": CIN,
              "fb_w1_low": 300e6, "qb_w1_low": 0.3, "fb_vout_low": 150e6, "qb_vout_low": 0.7,
              "drive_gain": 0.998, "drive_zout": 33.0, "ron": 250.0, "kcm": 0.18}
    model = {"low": fit(2.2e6 * ratio), "high": fit(4.4e6 / ratio)}
    transistors = {"low": fit(2.2e6), "high": fit(4.4e6)}
    values = dict(model_bench.figures(params, model, transistors))
    assert values["f0_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert values["f0_high_error_pct"] == pytest.approx(100 * abs(1 / ratio - 1), abs=1e-6)
    assert values["rz_kohm"] == pytest.approx(1e-3 / GZ)


# READERS

def test_read_vectors(tmp_path):
    first = GM / (1 + 1j * SWEEP / MIRROR_POLE)
    second = -1j * OMEGA * CIN
    freq, (read_first, read_second) = model_bench.read_vectors(
        write_vectors(tmp_path / "run.dat", SWEEP, [first, second]), 2)
    assert np.allclose(freq, SWEEP, rtol=1e-9)
    assert np.allclose(read_first, first, rtol=1e-8)
    assert np.allclose(read_second, second, rtol=1e-8)


def good_text():
    return "".join(f" {f:.6e}  1.0  0.0 \n" for f in SWEEP)


def garbled(path):
    lines = good_text().splitlines(keepends=True)
    lines[20] = " 1.0e+06  ****  0.0 \n"
    path.write_text("".join(lines))


def short_line(path):
    lines = good_text().splitlines(keepends=True)
    lines[20] = " 1.0e+06  1.0 \n"
    path.write_text("".join(lines))


def step_back(path):
    lines = good_text().splitlines(keepends=True)
    lines[20], lines[21] = lines[21], lines[20]
    path.write_text("".join(lines))


READER_FAULTS = [
    pytest.param(None, "no such file", id="missing"),
    pytest.param(lambda path: path.write_text(""), "empty", id="empty"),
    pytest.param(lambda path: path.write_text(good_text()[:-8]), "truncated", id="cut"),
    pytest.param(garbled, "not a number", id="garbled"),
    pytest.param(short_line, "columns", id="short_line"),
    pytest.param(step_back, "increasing", id="step_back"),
    pytest.param(lambda path: path.write_text(good_text().replace(" 1.0 ", " nan ", 1)), "NaN", id="nan"),
]


@pytest.mark.parametrize("write, message", READER_FAULTS)
def test_faulty_vectors_fail(tmp_path, write, message):
    path = tmp_path / "run.dat"
    if write:
        write(path)
    with pytest.raises(model_bench.ModelError, match=message):
        model_bench.read_vectors(path, 1)


def test_read_printed(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: vdba\nimax_0 = 2.38e-05\nimax_1 = 4.77e-05\n")
    assert model_bench.read_printed(path, ["imax_0", "imax_1"]) == {"imax_0": 2.38e-05, "imax_1": 4.77e-05}


@pytest.mark.parametrize("text, message", [
    ("imax_0 = 2.38e-05\n", "no value printed for imax_1"),
    ("imax_0 = 2.38e-05\nimax_1 = 4.7x\n", "not a number"),
    ("imax_0 = nan\nimax_1 = 4.77e-05\n", "not finite"),
])
def test_faulty_printed_values_fail(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(model_bench.ModelError, match=message):
        model_bench.read_printed(path, ["imax_0", "imax_1"])


def test_missing_block_output_fails(tmp_path):
    (tmp_path / "vdba.log").write_text("imax_0 = 2.38e-05\nimax_1 = 4.77e-05\n")
    with pytest.raises(model_bench.ModelError, match="vdba_p_0.dat: no such file"):
        model_bench.extract(tmp_path, 0.6)


# COMMAND LINE

def test_command_without_run_folder():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True, env=environment,
                            timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_command_with_a_broken_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib nokit.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_VCM="0.6")
    result = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True, env=environment,
                            timeout=300)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vdba.sp failed" in result.stderr


# VERILOG-A MODEL IN NGSPICE

def test_model_filter_against_its_node_equation(tmp_path):
    assert VDBA_OSDI.is_file(), "run make model first"
    run = subprocess.run([ngspice(), "-b", str(FILTER_DECK)], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, MODEL_PARAMS=str(PARAMS_CASE)), timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    # Near-ideal blocks from the case file: z1 carries c and cz, z2 also the first cell's N input
    # and its wire.
    c1 = 10e-12 + 0.2e-12
    c2 = c1 + 0.2e-12 + 50e-15
    a = 0.995
    for name, gm in (("low", 145e-6), ("high", 290e-6)):
        fit = model_bench.biquad_fit.fit_file(tmp_path / f"model_{name}.dat")
        f0 = math.sqrt(gm * gm * a / (c1 * c2)) / (2 * math.pi)
        assert relative_error(fit.f0_hz, f0) < 0.005
        assert relative_error(fit.q, math.sqrt(a * c2 / c1) / a) < 0.005


def test_model_transconductor_limits(tmp_path):
    assert VDBA_OSDI.is_file(), "run make model first"
    deck = tmp_path / "vdba_dc.sp"
    deck.write_text(f"""vdba model, z current against differential input
.model ota vdba gm=145u imax=24u gz=0 cz=0 c=10p
Vp p 0 0.6
Vn n 0 0.6
Vz z 0 0.6
Vcb cb 0 0.6
N1 p n z w cb ota
.control
pre_osdi {VDBA_OSDI}
dc vp 0.3 0.9 0.005
wrdata vdba_dc.dat i(vz)
.endc
.end
""")
    run = subprocess.run([ngspice(), "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    data = np.loadtxt(tmp_path / "vdba_dc.dat")
    vd = data[:, 0] - 0.6
    iz = data[:, 1]
    assert np.allclose(iz, 24e-6 * np.tanh(145e-6 * vd / 24e-6), rtol=2e-3, atol=1e-10)
    middle = np.argmin(abs(vd))
    slope = (iz[middle + 1] - iz[middle - 1]) / (vd[middle + 1] - vd[middle - 1])
    assert relative_error(slope, 145e-6) < 0.01
    assert iz[-1] < 0.6 * 145e-6 * vd[-1]


def test_model_transconductor_follows_common_mode(tmp_path):
    assert VDBA_OSDI.is_file(), "run make model first"
    deck = tmp_path / "vdba_cm.sp"
    deck.write_text(f"""vdba model, z current against input common mode
.model ota vdba gm=145u imax=24u kcm=0.3 gz=0 cz=0 c=10p
Vcm cm 0 0.6
Vp p cm 0.01
Vn n cm -0.01
Vz z 0 0.6
Vcb cb 0 0.6
N1 p n z w cb ota
.control
pre_osdi {VDBA_OSDI}
dc vcm 0.5 0.7 0.01
wrdata vdba_cm.dat i(vz)
.endc
.end
""")
    run = subprocess.run([ngspice(), "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    data = np.loadtxt(tmp_path / "vdba_cm.dat")
    expected = 24e-6 * np.tanh(145e-6 * 0.02 / 24e-6) * (1 + 0.3 * (data[:, 0] - 0.6))
    assert np.allclose(data[:, 1], expected, rtol=1e-3)
