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


# F0 AGAINST THE TRIM CODE

def ideal_trim(f0_code0=3.25e6, f0_code63=1.66e6):
    """f0 of an array of equal units: 1/f0 linear in the code."""
    codes = np.arange(64)
    return list(1 / (1 / f0_code0 + codes * (1 / f0_code63 - 1 / f0_code0) / 63))


def test_trim_record_of_an_ideal_array():
    f0 = ideal_trim()
    record = records.trim_record(f0, 2.3e6)
    assert record["step_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert record["range_above_pct"] == pytest.approx(100 * (3.25 / 2.3 - 1))
    assert record["range_below_pct"] == pytest.approx(100 * (1 - 1.66 / 2.3))
    assert record["f0_code32_mhz"] == pytest.approx(f0[32] / 1e6)
    # the code nearest 2.3 MHz, found by hand on 1/f0
    code = round((1 / 2.3e6 - 1 / 3.25e6) / ((1 / 1.66e6 - 1 / 3.25e6) / 63))
    assert record["code"] == code
    assert record["error_pct"] == pytest.approx(100 * abs(f0[code] / 2.3e6 - 1))
    # the first step is the largest, 1/f0 growing by the same amount at every code
    assert record["largest_step_pct"] == pytest.approx(100 * (1 - f0[1] / f0[0]))


def test_nearest_code_and_its_error():
    assert records.nearest_code([3e6, 2.4e6, 2.25e6, 2e6], 2.3e6) == (2, pytest.approx(100 * 0.05 / 2.3))


def test_trim_that_rises_with_the_code_fails():
    f0 = ideal_trim()
    f0[40], f0[41] = f0[41], f0[40]
    with pytest.raises(records.RecordError, match="does not fall from code 40 to 41"):
        records.largest_step(f0)


def test_trim_with_a_code_missing_fails():
    with pytest.raises(records.RecordError, match="63 codes"):
        records.largest_step(ideal_trim()[:-1])


def test_code_sweep_with_a_missing_code_fails(tmp_path, monkeypatch):
    # The deck's output without its last code in the high range
    def fake_run(deck, folder, params, record=None):
        assert deck == "codes.sp"
        s = 2j * np.pi * FREQ
        for name, scale in (("low", 1), ("high", 2)):
            for code, f0 in enumerate(ideal_trim()):
                if name == "high" and code == 63:
                    continue
                h = bandpass(scale * f0, 1.0, s)
                lines = "".join(f" {f:.8e}  {v.real:.8e}  {v.imag:.8e}\n" for f, v in zip(FREQ, h))
                (folder / f"code_{name}_{code}.dat").write_text(lines)
    monkeypatch.setattr(records, "model_run", fake_run)
    with pytest.raises(records.biquad_fit.FitError, match="code_high_63.dat: no such file"):
        records.code_sweep(tmp_path / "params.sp", tmp_path / "codes")


def test_code_sweep_reads_every_code(tmp_path, monkeypatch):
    def fake_run(deck, folder, params, record=None):
        s = 2j * np.pi * FREQ
        for name, scale in (("low", 1), ("high", 2)):
            for code, f0 in enumerate(ideal_trim()):
                h = bandpass(scale * f0, 1.0, s)
                lines = "".join(f" {f:.8e}  {v.real:.8e}  {v.imag:.8e}\n" for f, v in zip(FREQ, h))
                (folder / f"code_{name}_{code}.dat").write_text(lines)
    monkeypatch.setattr(records, "model_run", fake_run)
    f0 = records.code_sweep(tmp_path / "params.sp", tmp_path / "codes")
    assert np.allclose(f0["low"], ideal_trim(), rtol=1e-3)
    assert np.allclose(f0["high"], 2 * np.array(ideal_trim()), rtol=1e-3)


def bandpass(f0, q, s):
    w0 = 2 * np.pi * f0
    return s * w0 / q / (s ** 2 + s * w0 / q + w0 ** 2)


# THE TRIM PLOT FROM THE RECORDS' CSV

def write_trim_csv(path, drop=None):
    lines = ["corner,range,code,f0_mhz"]
    for index in range(5):
        for high in (0, 1):
            for code, f0 in enumerate(ideal_trim()):
                if (index, high, code) != drop:
                    lines.append(f"{index},{high},{code},{(1 + high) * f0 / 1e6:.5f}")
    path.write_text("\n".join(lines) + "\n")


def test_trim_plot(tmp_path):
    from tools import datasheet_plots as plots
    write_trim_csv(tmp_path / "trim_f0.csv")
    plots.trim_plot(tmp_path, tmp_path, "a test run")
    assert 0 < (tmp_path / "trim_f0.png").stat().st_size < 100_000


def test_trim_plot_with_a_code_missing_fails(tmp_path):
    from tools import datasheet_plots as plots
    write_trim_csv(tmp_path / "trim_f0.csv", drop=(2, 1, 17))
    with pytest.raises(plots.PlotError, match="ss_hot, high range: expected codes 0 to 63"):
        plots.read_trim(tmp_path)
