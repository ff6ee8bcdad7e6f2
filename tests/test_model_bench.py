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

# A trim array near the drawn one's at tt
TRIM = {"cfix": 6.69e-12, "cu": 0.1043e-12, "tsw": 0.31e-9, "cbu": 0.8e-15, "cbg": 1.0e-15, "gk": 14e-9}


# HELPERS

def write_vectors(path, freq, vectors):
    lines = []
    for index, f in enumerate(freq):
        values = "".join(f"  {v[index].real:.10e}  {v[index].imag:.10e}" for v in vectors)
        lines.append(f" {f:.10e}{values} \n")
    path.write_text("".join(lines))
    return path


def trim_currents(code, trim=TRIM, omega=OMEGA, gz=GZ, cz=CZ):
    """Currents of the source driving z and of the one holding cb, by the model's own equations.

    Closed plates reach cb through tsw / C of switch, open ones end on a bottom node with cbu a unit and
    cbg a group to ground and gk a group to cb.
    """
    s = 1j * omega
    groups = 6 - bin(code).count("1")
    closed = trim["cu"] * code
    y_closed = s * closed / (1 + s * trim["tsw"])
    plates = trim["cu"] * (63 - code)
    bottom = trim["cbu"] * (63 - code) + trim["cbg"] * groups
    keepers = trim["gk"] * max(groups, 1)
    v_bottom = s * plates / (s * (plates + bottom) + keepers)
    y_open = s * plates * (1 - v_bottom)
    iplate = s * trim["cfix"] + y_closed + keepers * v_bottom
    iz = -(gz + s * (cz + trim["cfix"]) + y_closed + y_open)
    return iz, iplate


def trim_runs(trim=TRIM):
    return {code: trim_currents(code, trim) for code in (0, 32, 63)}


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


def test_z_node_leaves_the_keepers_out_of_gz():
    # At code 32 the five open groups' keepers reach cb through their plates; gz is z's own shunt.
    iz, iplate = trim_currents(32)
    gz, capacitor, cz = model_bench.z_node(SWEEP, iz, iplate)
    assert relative_error(gz, GZ) < 1e-3
    assert relative_error(capacitor, TRIM["cfix"] + 32 * TRIM["cu"]) < 1e-3


# TRIM ARRAY

@pytest.mark.parametrize("code, groups", [(0, 6), (32, 5), (63, 0), (21, 3), (1, 5)])
def test_open_groups(code, groups):
    assert model_bench.open_groups(code) == groups


@pytest.mark.parametrize("code", [-1, 64])
def test_open_groups_outside_the_codes_fails(code):
    with pytest.raises(model_bench.ModelError, match="outside"):
        model_bench.open_groups(code)


def test_trim_array():
    trim, open_cz, open_cz_all = model_bench.trim_array(SWEEP, trim_runs())
    assert relative_error(trim["cfix"], TRIM["cfix"]) < 1e-4
    assert relative_error(trim["cu"], TRIM["cu"]) < 1e-3
    assert relative_error(trim["cbu"], TRIM["cbu"]) < 0.02
    assert relative_error(trim["cbg"], TRIM["cbg"]) < 0.05
    assert relative_error(trim["gk"], TRIM["gk"]) < 0.02
    assert relative_error(trim["tsw"], TRIM["tsw"]) < 0.02

    # the open groups' shunt on z: all six at code 0, the five below the top one at code 32
    def series(units, groups):
        plates, bottom = units * TRIM["cu"], units * TRIM["cbu"] + groups * TRIM["cbg"]
        return plates * bottom / (plates + bottom)
    assert relative_error(open_cz_all, series(63, 6)) < 0.01
    assert relative_error(open_cz, series(31, 5)) < 0.01


def test_trim_array_with_the_codes_swapped_fails():
    runs = trim_runs()
    runs[0], runs[63] = runs[63], runs[0]
    with pytest.raises(model_bench.ModelError, match="does not grow"):
        model_bench.trim_array(SWEEP, runs)


def test_trim_array_without_code_63_fails():
    runs = trim_runs()
    del runs[63]
    with pytest.raises(model_bench.ModelError, match="at code 63"):
        model_bench.trim_array(SWEEP, runs)


def test_trim_array_with_no_open_parasitic_fails():
    # Bottom nodes of no capacitance leave the open groups nothing on z.
    with pytest.raises(model_bench.ModelError, match="add"):
        model_bench.trim_array(SWEEP, trim_runs(dict(TRIM, cbu=0.0, cbg=0.0)))


def test_trim_array_with_a_switch_loss_of_the_wrong_sign_fails():
    # A closed switch is a resistance, so its loss cannot fall with frequency.
    runs = trim_runs()
    for code in (32, 63):
        iz, iplate = runs[code]
        runs[code] = (iz, -iplate.real + 1j * iplate.imag)
    with pytest.raises(model_bench.ModelError, match="Ron C"):
        model_bench.trim_array(SWEEP, runs)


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
              "drive_gain": 0.998, "drive_zout": 33.0, "rlead": 360.0, "ron": 250.0, "kcm": 0.18,
              **TRIM, "open_cz": 30e-15, "open_cz_all": 56e-15}
    model = {"low": fit(2.2e6 * ratio), "high": fit(4.4e6 / ratio),
             "low_code0": fit(3.3e6 * ratio ** 2), "high_code0": fit(6.6e6),
             "low_code63": fit(1.7e6), "high_code63": fit(3.4e6 / ratio ** 2)}
    transistors = {"low": fit(2.2e6), "high": fit(4.4e6), "low_code0": fit(3.3e6), "high_code0": fit(6.6e6),
                   "low_code63": fit(1.7e6), "high_code63": fit(3.4e6)}
    values = dict(model_bench.figures(params, model, transistors))
    assert values["f0_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert values["f0_high_error_pct"] == pytest.approx(100 * abs(1 / ratio - 1), abs=1e-6)
    assert values["f0_code0_error_pct"] == pytest.approx(100 * abs(ratio ** 2 - 1), abs=1e-6)
    assert values["f0_code0_high_error_pct"] == pytest.approx(0, abs=1e-9)
    assert values["f0_code63_error_pct"] == pytest.approx(0, abs=1e-9)
    assert values["f0_code63_high_error_pct"] == pytest.approx(100 * abs(1 / ratio ** 2 - 1), abs=1e-6)
    assert values["transistor_f0_code63_low_mhz"] == pytest.approx(1.7)
    assert values["rz_kohm"] == pytest.approx(1e-3 / GZ)
    assert values["keeper_mohm"] == pytest.approx(1e-6 / TRIM["gk"])


def test_figures_without_a_code_fail():
    fit = model_bench.biquad_fit.BandpassFit(2.2e6, 1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 100)
    curves = {"low": fit, "high": fit}
    with pytest.raises(model_bench.ModelError, match="low_code0"):
        model_bench.figures({}, curves, curves)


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


def block_output(folder, codes=(0, 63), garble=None):
    """The vdba deck's files for a cell by the model's equations, at code 32 in both ranges."""
    (folder / "vdba.log").write_text("imax_0 = 2.38e-05\nimax_1 = 4.77e-05\n")
    w = second_order(0.9988, 150e6, 0.7)
    for index in (0, 1):
        write_vectors(folder / f"vdba_p_{index}.dat", SWEEP,
                      [(index + 1) * GM / (1 + 1j * SWEEP / MIRROR_POLE), -1j * OMEGA * CIN])
        iz, iplate = trim_currents(32, gz=(index + 1) * GZ)
        write_vectors(folder / f"vdba_z_{index}.dat", SWEEP, [iz, iplate, w, w])
    for code in codes:
        write_vectors(folder / f"vdba_trim_{code}.dat", SWEEP, list(trim_currents(code)))
    write_vectors(folder / "vdba_cm.dat", SWEEP[:2], [np.full(2, 0.98 * GM, dtype=complex), np.zeros(2, dtype=complex)])
    write_vectors(folder / "driver_gain.dat", SWEEP, [np.full(SWEEP.size, 0.998 + 0j)])
    write_vectors(folder / "driver_zout.dat", SWEEP, [25 + 1j * OMEGA * 0.75e-6])
    write_vectors(folder / "driver_lead.dat", SWEEP, [np.full(SWEEP.size, -1 / 360 + 0j)])
    (folder / "switch.log").write_text("ron = 250\n")
    if garble:
        garble(folder)


def test_extract_the_trim_from_the_block_output(tmp_path):
    block_output(tmp_path)
    params = model_bench.extract(tmp_path, 0.6)
    assert relative_error(params["cu"], TRIM["cu"]) < 1e-3
    assert relative_error(params["gk"], TRIM["gk"]) < 0.02
    # z's shunt besides the open groups, in both ranges, and its conductance without the keepers
    assert relative_error(params["cz_low"], CZ) < 0.01
    assert relative_error(params["cz_high"], CZ) < 0.01
    assert relative_error(params["gz_low"], GZ) < 1e-3
    assert relative_error(params["gz_high"], 2 * GZ) < 1e-3
    assert relative_error(params["c"], TRIM["cfix"] + 32 * TRIM["cu"]) < 1e-3


def test_extract_without_the_run_at_code_63_fails(tmp_path):
    block_output(tmp_path, codes=(0,))
    with pytest.raises(model_bench.ModelError, match="vdba_trim_63.dat: no such file"):
        model_bench.extract(tmp_path, 0.6)


def test_extract_with_a_garbled_trim_run_fails(tmp_path):
    def garble(folder):
        path = folder / "vdba_trim_0.dat"
        lines = path.read_text().splitlines(keepends=True)
        lines[30] = lines[30].replace("e", "x", 1)
        path.write_text("".join(lines))
    block_output(tmp_path, garble=garble)
    with pytest.raises(model_bench.ModelError, match="vdba_trim_0.dat: line 31: not a number"):
        model_bench.extract(tmp_path, 0.6)


def test_extract_with_a_trim_run_on_another_sweep_fails(tmp_path):
    def resweep(folder):
        write_vectors(folder / "vdba_trim_63.dat", SWEEP[:-1], [v[:-1] for v in trim_currents(63)])
    block_output(tmp_path, garble=resweep)
    with pytest.raises(model_bench.ModelError, match="sweep differs"):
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

    # Near-ideal blocks from the case file: z1 carries C(code) and cz, and the open groups' plates in
    # series with their bottom nodes, z2 also the first cell's N input and its wire.
    a = 0.995
    for code in (32, 0, 63):
        units, groups = 63 - code, 6 - bin(code).count("1")
        plates, bottom = units * 0.105e-12, units * 1e-15 + groups * 2e-15
        open_cz = plates * bottom / (plates + bottom) if units else 0.0
        c1 = 6.64e-12 + code * 0.105e-12 + 0.2e-12 + open_cz
        c2 = c1 + 0.2e-12 + 50e-15
        for name, gm in (("low", 145e-6), ("high", 290e-6)):
            curve = name if code == 32 else f"{name}_code{code}"
            fit = model_bench.biquad_fit.fit_file(tmp_path / f"model_{curve}.dat")
            f0 = math.sqrt(gm * gm * a / (c1 * c2)) / (2 * math.pi)
            assert relative_error(fit.f0_hz, f0) < 0.005, curve
            assert relative_error(fit.q, math.sqrt(a * c2 / c1) / a) < 0.005, curve


def test_model_transconductor_limits(tmp_path):
    assert VDBA_OSDI.is_file(), "run make model first"
    deck = tmp_path / "vdba_dc.sp"
    deck.write_text(f"""vdba model, z current against differential input
.model ota vdba gm=145u imax=24u gz=0 cz=0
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
.model ota vdba gm=145u imax=24u kcm=0.3 gz=0 cz=0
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


@pytest.mark.parametrize("code", [0, 1, 21, 32, 62, 63])
def test_model_trim_array_against_its_equations(tmp_path, code):
    # z driven with cb held, as in the vdba deck, against the equations that the extraction inverts
    assert VDBA_OSDI.is_file(), "run make model first"
    values = " ".join(f"{name}={value:.6g}" for name, value in TRIM.items())
    deck = tmp_path / "vdba_trim.sp"
    deck.write_text(f"""vdba model, z admittance against the trim code
.model ota vdba gm=145u imax=24u gz={GZ} cz={CZ} {values} code={code}
Vp p 0 0.6
Vn n 0 0.6
Vz z 0 dc 0.6 ac 1
Vcb cb 0 0.6
N1 p n z w cb ota
.control
pre_osdi {VDBA_OSDI}
set wr_singlescale
ac dec 10 10k 1g
wrdata vdba_trim.dat i(vz) i(vcb)
.endc
.end
""")
    run = subprocess.run([ngspice(), "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    freq, (iz, iplate) = model_bench.read_vectors(tmp_path / "vdba_trim.dat", 2)
    expected_iz, expected_iplate = trim_currents(code, omega=2 * np.pi * freq)
    assert np.allclose(iz, expected_iz, rtol=1e-6, atol=1e-15)
    assert np.allclose(iplate, expected_iplate, rtol=1e-6, atol=1e-15)
