import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import biquad_fit  # noqa: E402
import trim_bench  # noqa: E402
from model_bench import ModelError  # noqa: E402

SWEEP = np.logspace(np.log10(300e3), np.log10(30e6), 201)  # ac dec 100 300k 30meg

# An ideal unit array: C(code) = C0 + code Cu, so f0 = K / C(code).
C0 = 6.84e-12
CU = 0.105e-12
K = 2.2e6 * 10.2e-12

HEADER = """* run at ss_hot, 1.08 V, 85 C
.lib cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=1.08
.param vcm=0.6
"""


# HELPERS

def f0_of(code):
    return K / (C0 + code * CU)


def write_response(path, f0, q=1.05, gain=1.0):
    s = 2j * np.pi * SWEEP
    w0 = 2 * np.pi * f0
    h = gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)
    path.write_text("".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}\n" for f, v in zip(SWEEP, h)))


def write_near(folder, found, prefix="trim_low"):
    for offset, name in zip((-1, 0, 1), trim_bench.NEAR):
        code = found + offset
        if 0 <= code < trim_bench.CODES:
            write_response(folder / f"{prefix}_{name}.dat", f0_of(code))


# STEP AGAINST THE UNIT ARRAY

def test_an_ideal_array_steps_by_its_nominal_step():
    f0 = {code: f0_of(code) for code in (0, 31, 32, 63)}
    assert trim_bench.nominal_step_ratio(f0) == pytest.approx(1.0, abs=1e-9)


def test_a_crossed_pair_of_high_bits_steps_the_wrong_way():
    # bits 4 and 5 crossed: code 31 switches 47 units and code 32 only 16
    f0 = {0: f0_of(0), 31: f0_of(47), 32: f0_of(16), 63: f0_of(63)}
    assert trim_bench.nominal_step_ratio(f0) < -10


def test_a_doubled_step_reads_two():
    f0 = {0: f0_of(0), 31: f0_of(31), 32: f0_of(33), 63: f0_of(63)}
    assert trim_bench.nominal_step_ratio(f0) == pytest.approx(2.0, rel=0.02)


def test_a_rising_f0_fails():
    with pytest.raises(ModelError):
        trim_bench.nominal_step_ratio({0: f0_of(63), 31: f0_of(31), 32: f0_of(32), 63: f0_of(0)})


# CHOICE AROUND THE FOUND CODE

@pytest.mark.parametrize("target", [2.3e6, f0_of(20) * 0.999, f0_of(20) * 1.001])
def test_the_nearest_code_is_chosen(tmp_path, target):
    codes = np.arange(trim_bench.CODES)
    best = int(codes[np.argmin(np.abs(f0_of(codes) / target - 1))])
    write_near(tmp_path, best)
    code, fit, error = trim_bench.best_near(tmp_path, "trim_low", best, target)
    assert code == best
    assert fit.f0_hz == pytest.approx(f0_of(best), rel=1e-3)
    assert error == pytest.approx(abs(f0_of(best) / target - 1), abs=1e-3)


def test_a_search_one_code_off_still_finds_the_nearest(tmp_path):
    # the nearest code is the search's neighbour, in either direction
    for found, target in ((21, f0_of(20) * 0.999), (19, f0_of(20) * 1.001)):
        folder = tmp_path / str(found)
        folder.mkdir()
        write_near(folder, found)
        assert trim_bench.best_near(folder, "trim_low", found, target)[0] == 20


def test_codes_that_miss_the_target_fail(tmp_path):
    write_near(tmp_path, 40)
    with pytest.raises(ModelError, match="bracket"):
        trim_bench.best_near(tmp_path, "trim_low", 40, f0_of(20))


def test_the_end_of_the_range_needs_no_bracket(tmp_path):
    write_near(tmp_path, 0)
    code, _, _ = trim_bench.best_near(tmp_path, "trim_low", 0, f0_of(0) * 1.2)
    assert code == 0


def test_a_missing_response_fails(tmp_path):
    write_near(tmp_path, 20)
    (tmp_path / "trim_low_next.dat").unlink()
    with pytest.raises(biquad_fit.FitError):
        trim_bench.best_near(tmp_path, "trim_low", 20, f0_of(20))


def test_a_truncated_response_fails(tmp_path):
    write_near(tmp_path, 20)
    path = tmp_path / "trim_low_found.dat"
    path.write_text(path.read_text()[:-30])
    with pytest.raises(biquad_fit.FitError):
        trim_bench.best_near(tmp_path, "trim_low", 20, f0_of(20))


# TRIM CONDITIONS

def test_the_trim_header_keeps_the_corner_but_its_temperature_and_supply():
    text = trim_bench.at_trim_conditions(HEADER)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 85" not in text and "vdd=1.08" not in text
    assert "mos_ss" in text and ".option seed=1" in text and ".param vcm=0.6" in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 85\n", ""), HEADER + ".temp 0\n",
                                    HEADER.replace(".param vdd=1.08\n", "")])
def test_a_header_without_one_temperature_and_supply_fails(header):
    with pytest.raises(ModelError):
        trim_bench.at_trim_conditions(header)
