import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.rejection import db, fc_per_mv, gain_at, read, worst

from conftest import crrc_response, log_sweep

FREQ = log_sweep(1e3, 1e8, 40)


def band_pass(freq, gain, center, q=1.0):
    s = 1j * freq / center
    return gain * (s / q) / (1 + s / q + s * s)


def test_resonance_found_at_its_frequency():
    found = worst(FREQ, band_pass(FREQ, 0.1, 1e6))
    assert found.freq == pytest.approx(1e6, rel=0.03)
    assert found.gain == pytest.approx(0.1, rel=1e-3)
    assert found.rejection_db == pytest.approx(20, abs=0.01)
    assert found.gain_db == pytest.approx(-20, abs=0.01)


def test_crrc_peak_of_a_known_shaper():
    # |s tau / (1 + s tau)^5| peaks at w tau = 1/2 with 0.5 / 1.25^2.5
    tau = 100e-9
    found = worst(FREQ, 3 * crrc_response(FREQ, 4, tau))
    assert found.freq == pytest.approx(0.5 / (2 * math.pi * tau), rel=0.03)
    assert found.gain == pytest.approx(3 * 0.5 / 1.25 ** 2.5, rel=2e-3)


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_larger_of_two_peaks_in_either_order(first, second):
    ratio = band_pass(FREQ, first, 1e5, 5) + band_pass(FREQ, second, 5e6, 5)
    found = worst(FREQ, ratio)
    assert found.freq == pytest.approx(1e5 if first > second else 5e6, rel=0.03)
    assert found.gain == pytest.approx(max(first, second), rel=0.02)


def test_peaks_outside_the_band_do_not_count():
    freq = log_sweep(1e2, 1e9, 40)
    ratio = band_pass(freq, 1.0, 1e3, 20) + band_pass(freq, 1.0, 300e6, 20) + band_pass(freq, 0.01, 1e6, 5)
    found = worst(freq, ratio)
    assert found.freq == pytest.approx(1e6, rel=0.03)
    assert found.gain == pytest.approx(0.01, rel=0.05)


def test_gain_in_db_and_charge():
    assert db(0.1) == pytest.approx(-20)
    assert db(2) == pytest.approx(6.0206, abs=1e-4)
    # -20 dB with 0.85 mV/fC reads 0.1 / 0.85 fC per mV of ripple
    assert fc_per_mv(0.1, 0.85) == pytest.approx(0.11765, rel=1e-4)


def test_gain_at_interpolates_in_log():
    ratio = 1e-3 * FREQ / 1e3
    assert gain_at(FREQ, ratio, 1e6) == pytest.approx(1.0, rel=1e-9)
    assert gain_at(FREQ, ratio, 3.3e6) == pytest.approx(3.3, rel=1e-6)


@pytest.mark.parametrize("freq", [log_sweep(1e5, 1e8, 20), log_sweep(1e3, 1e7, 20)])
def test_sweep_short_of_the_band_fails(freq):
    with pytest.raises(MeasurementError, match="does not cover"):
        worst(freq, np.full(freq.size, 0.1))


def test_conversion_gain_must_be_positive():
    with pytest.raises(MeasurementError):
        fc_per_mv(0.1, 0.0)
    with pytest.raises(MeasurementError):
        fc_per_mv(0.1, -0.8)


def test_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        worst(FREQ[::-1], np.ones(FREQ.size))
    with pytest.raises(MeasurementError):
        worst(FREQ, np.ones(FREQ.size - 1))
    with pytest.raises(MeasurementError):
        worst(FREQ, np.where(FREQ > 1e6, np.nan, 1.0))
    with pytest.raises(MeasurementError):
        worst(FREQ, np.zeros(FREQ.size))


def test_wrdata_table(tmp_path):
    freq = log_sweep(1e4, 3e7, 10)
    first = band_pass(freq, 0.3, 1e6)
    second = 2 * first
    table = np.column_stack([freq, first.real, first.imag, second.real, second.imag])
    path = tmp_path / "ratio.txt"
    np.savetxt(path, table)
    scale, ratio = read(path, 1, 2)
    assert scale == pytest.approx(freq)
    assert worst(scale, ratio).gain == pytest.approx(0.6, rel=0.01)
    with pytest.raises(MeasurementError, match="columns"):
        read(path, 0, 1)
    with pytest.raises(MeasurementError, match="no column"):
        read(path, 2, 2)
    with pytest.raises(MeasurementError, match="no such file"):
        read(tmp_path / "missing.txt", 0, 1)
    path.write_text(path.read_text().replace("e", "x", 1))
    with pytest.raises(MeasurementError):
        read(path, 0, 2)
