import math

import numpy as np
import pytest

from tools import model_records as records

FREQ = np.logspace(5, 8, 601)


def lowpass(f0, q, gain=1.0):
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def test_lowpass_edge_of_a_first_order_section():
    h = 1 / (1 + 1j * FREQ / 2e6)
    assert records.lowpass_edge(FREQ, h) == pytest.approx(2e6, rel=0.01)


def test_lowpass_edge_of_a_biquad():
    # A Q of 1/sqrt(2) puts the 3 dB point at f0 exactly.
    assert records.lowpass_edge(FREQ, lowpass(2.2e6, 1 / math.sqrt(2))) == pytest.approx(2.2e6, rel=0.01)


def test_lowpass_that_never_falls_fails():
    with pytest.raises(records.RecordError, match="never falls"):
        records.lowpass_edge(FREQ, np.ones(FREQ.size, dtype=complex))


def test_notch_frequency_and_depth():
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * 2.2e6
    h = (s ** 2 + 0.1 * s * w0 + w0 ** 2) / (s ** 2 + s * w0 + w0 ** 2)
    frequency, depth = records.notch(FREQ, h, 100e3)
    assert frequency == pytest.approx(2.2e6, rel=0.01)
    assert depth == pytest.approx(-20, abs=0.3)


def settling_wave(tau, step=0.05, start=1e-6):
    time = np.linspace(0, 6e-6, 3001)
    value = np.where(time < start, 0.6, 0.6 + step * (1 - np.exp(-(time - start) / tau)))
    return time, value


@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_settling_of_an_exponential(tau):
    time, value = settling_wave(tau)
    settle, peak = records.settling(time, value, 1e-6, 0.05, 0.01)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)
    assert peak == pytest.approx(0.05, rel=1e-3)


def test_settling_of_a_falling_step_reads_a_positive_peak():
    time, value = settling_wave(100e-9, step=-0.05)
    _, peak = records.settling(time, value, 1e-6, -0.05, 0.01)
    assert peak == pytest.approx(0.05, rel=1e-3)


def test_settling_that_never_settles_fails():
    time, value = settling_wave(10e-6)
    with pytest.raises(records.RecordError, match="not settled"):
        records.settling(time, value, 1e-6, 0.05, 0.01)


def test_one_percent_point_interpolates_on_a_log_scale():
    # THD rising 12 dB for each doubling reaches -40 dB at twice 100 mVpp under -52 dB.
    assert records.one_percent_point([100, 200, 400], [-52, -40.0001, -28]) == pytest.approx(200, rel=1e-3)
    assert records.one_percent_point([100, 200, 400], [-58, -46, -34]) == pytest.approx(200 * 2 ** 0.5, rel=1e-3)


def test_one_percent_point_not_reached_and_above_from_the_start():
    assert records.one_percent_point([100, 200], [-60, -50]) is None
    with pytest.raises(records.RecordError, match="smallest amplitude"):
        records.one_percent_point([100, 200], [-38, -30])


def test_read_wave_rejects_garbled_and_missing_files(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("0 0.6\n1e-9 0.6x\n")
    with pytest.raises(records.RecordError):
        records.read_wave(path)
    with pytest.raises(records.RecordError, match="no such file"):
        records.read_wave(tmp_path / "absent.dat")
