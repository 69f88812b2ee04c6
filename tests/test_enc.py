import math

import numpy as np
import pytest
from scipy import integrate, special

from meas import MeasurementError
from meas import enc
from meas.enc import ELECTRON_CHARGE, enc_electrons, integrated_noise, top_contributors

from conftest import crrc_peak, crrc_response, log_sweep

ORDER = 5
TAU = 160e-9
EN = 10e-9
CHARGE = 10e-15
FEEDBACK = 1e-12
STEP = CHARGE / FEEDBACK


def crrc_noise_bandwidth(order, tau):
    """Integral of |H|^2 over 0..inf for CR-RC^n, in Hz."""
    return special.beta(1.5, order - 0.5) / (4 * math.pi * tau)


def crrc_enc(en):
    peak = STEP * crrc_peak(ORDER)
    return en * math.sqrt(crrc_noise_bandwidth(ORDER, TAU)) / (peak / (CHARGE / ELECTRON_CHARGE))


def quadrature(power, start, stop):
    """Integral of power(f) df, one decade at a time in log f."""
    edges = np.geomspace(start, stop, int(round(np.log10(stop / start))) + 1)
    in_log = lambda u: power(math.exp(u)) * math.exp(u)
    return sum(integrate.quad(in_log, math.log(low), math.log(high))[0] for low, high in zip(edges[:-1], edges[1:]))


def shaper_noise(en, per_decade=50):
    freq = log_sweep(1e3, 1e9, per_decade)
    return freq, en * np.abs(crrc_response(freq, ORDER, TAU))


# ENC

def test_noise_bandwidth_closed_form_matches_quadrature():
    power = lambda f: abs(crrc_response(f, ORDER, TAU)) ** 2
    assert crrc_noise_bandwidth(ORDER, TAU) == pytest.approx(quadrature(power, 1e-2, 1e14), rel=1e-6)


def test_enc_crrc5_white_series_noise():
    freq, density = shaper_noise(EN)
    enc = enc_electrons(freq, density, STEP * crrc_peak(ORDER), CHARGE)
    assert enc == pytest.approx(crrc_enc(EN), rel=0.02)
    assert enc == pytest.approx(73.5, rel=0.01)


def test_enc_scales_with_noise_density():
    freq, density = shaper_noise(EN)
    peak = STEP * crrc_peak(ORDER)
    assert enc_electrons(freq, 2 * density, peak, CHARGE) == pytest.approx(2 * enc_electrons(freq, density, peak, CHARGE), rel=1e-12)


@pytest.mark.parametrize("factor", [2, 0.5])
def test_enc_catches_wrong_peak(factor):
    freq, density = shaper_noise(EN)
    enc = enc_electrons(freq, density, factor * STEP * crrc_peak(ORDER), CHARGE)
    assert enc != pytest.approx(crrc_enc(EN), rel=0.02)
    assert enc == pytest.approx(crrc_enc(EN) / factor, rel=0.02)


def test_enc_uses_magnitudes():
    freq, density = shaper_noise(EN)
    peak = STEP * crrc_peak(ORDER)
    reference = enc_electrons(freq, density, peak, CHARGE)
    assert enc_electrons(freq, density, -peak, -CHARGE) == reference
    assert enc_electrons(freq, density, -peak, CHARGE) == reference


def test_enc_rejects_zero_peak():
    freq, density = shaper_noise(EN)
    with pytest.raises(MeasurementError):
        enc_electrons(freq, density, 0.0, CHARGE)


# integrated noise

def test_flat_spectrum():
    freq = log_sweep(1e3, 1e9, 50)
    level = 4e-9
    assert integrated_noise(freq, np.full(freq.size, level)) == pytest.approx(level * math.sqrt(1e9 - 1e3), rel=1e-12)


@pytest.mark.parametrize("band", [(1e3, 1e9), (2.5e4, 3.3e7)])
def test_single_pole_spectrum(band):
    freq = log_sweep(1e2, 1e10, 50)
    pole = 2e5
    density = EN / np.sqrt(1 + (freq / pole) ** 2)
    exact = EN * math.sqrt(pole * (math.atan(band[1] / pole) - math.atan(band[0] / pole)))
    assert integrated_noise(freq, density, *band) == pytest.approx(exact, rel=1e-4)


@pytest.mark.parametrize("per_decade, tolerance", [(50, 1e-3), (10, 1e-2)])
def test_integration_error_on_shaper_spectrum(per_decade, tolerance):
    freq, density = shaper_noise(EN, per_decade)
    power = lambda f: (EN * abs(crrc_response(f, ORDER, TAU))) ** 2
    exact = math.sqrt(quadrature(power, 1e3, 1e9))
    assert integrated_noise(freq, density) == pytest.approx(exact, rel=tolerance)


def test_power_law_is_exact_between_sparse_points():
    # density^2 = S0 (1 kHz / f): the band edges fall between sweep points
    freq = np.array([1e2, 1e4, 1e6, 1e8])
    density = 1e-8 * np.sqrt(1e3 / freq)
    exact = 1e-8 * math.sqrt(1e3 * math.log(1e6 / 3e3))
    assert integrated_noise(freq, density, 3e3, 1e6) == pytest.approx(exact, rel=1e-12)


def test_sweep_end_rounding_is_accepted():
    freq = log_sweep(1e3, 1e9, 50)
    freq[-1] *= 1 - 1e-9
    assert integrated_noise(freq, np.full(freq.size, 1e-9)) == pytest.approx(1e-9 * math.sqrt(1e9), rel=1e-6)


def test_zero_density_segments():
    freq = np.array([1e3, 1e4, 1e5, 1e6])
    density = np.array([0.0, 0.0, 1e-9, 1e-9])
    expected = math.sqrt(0.5 * 1e-18 * 9e4 + 1e-18 * 9e5)
    assert integrated_noise(freq, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize(
    "freq, density, message",
    [
        (log_sweep(1e4, 1e9, 10), np.full(51, 1e-9), "cover"),
        (log_sweep(1e3, 1e8, 10), np.full(51, 1e-9), "cover"),
        (log_sweep(1e3, 1e9, 10), np.r_[np.full(30, 1e-9), np.nan, np.full(30, 1e-9)], "NaN"),
        (log_sweep(1e3, 1e9, 10), np.r_[np.full(30, 1e-9), -1e-12, np.full(30, 1e-9)], "negative"),
        (log_sweep(1e3, 1e9, 10)[::-1], np.full(61, 1e-9), "increasing"),
        (log_sweep(1e3, 1e9, 10), np.full(60, 1e-9), "points"),
    ],
)
def test_integrated_noise_rejects(freq, density, message):
    with pytest.raises(MeasurementError, match=message):
        integrated_noise(freq, density)


# contributors

def test_top_contributors_order_and_share():
    totals = {"xm1": 4e-12, "xr3": 1e-12, "xm2": 3e-12, "xm7": 2e-12}
    top = top_contributors(totals, n=3)
    assert [name for name, _, _ in top] == ["xm1", "xm2", "xm7"]
    assert top[0][1] == 4e-12
    assert top[0][2] == pytest.approx(0.4)
    assert top[2][2] == pytest.approx(0.2)


def test_top_contributors_independent_of_order():
    totals = {"xa": 1e-12, "xb": 5e-12, "xc": 2e-12}
    backwards = dict(reversed(list(totals.items())))
    assert top_contributors(totals, 2) == top_contributors(backwards, 2)
    assert [name for name, _, _ in top_contributors(backwards, 2)] == ["xb", "xc"]


def test_top_contributors_flags_negative_and_nan():
    totals = {"xm1": 5e-12, "xsw": -1e-12, "xm2": 1e-12, "xbad": float("nan"), "xm3": 0.5e-12}
    top = top_contributors(totals, n=1)
    assert top[0] == ("xm1", 5e-12, pytest.approx(5 / 5.5))
    assert top[1][0] == "xsw" and top[1][2] < 0
    assert top[2][0] == "xbad" and math.isnan(top[2][2])
    assert len(top) == 3


def test_top_contributors_rejects_empty():
    with pytest.raises(MeasurementError):
        top_contributors({})


def test_device_sum_adds_powers_and_reports_nan_devices():
    spectra = {
        "onoise_spectrum": np.array([5.0, 5.0]),
        "onoise.m.x1.m1": np.array([3.0, 3.0]),
        "onoise.m.x1.m1.id": np.array([2.0, 2.0]),
        "onoise_r.x1.r1": np.array([4.0, 4.0]),
        "onoise_r.x1.r1_thermal": np.array([4.0, 4.0]),
        "onoise.m.x1.switch": np.array([np.nan, 1.0]),
    }
    density, left_out = enc.device_spectra_sum(spectra)
    assert density == pytest.approx([5.0, 5.0])
    assert left_out == ["onoise.m.x1.switch"]


def test_device_sum_rejects_negative_density_and_all_nan():
    with pytest.raises(MeasurementError):
        enc.device_spectra_sum({"onoise.m.a": np.array([-1.0, 1.0])})
    with pytest.raises(MeasurementError):
        enc.device_spectra_sum({"onoise.m.a": np.array([np.nan, 1.0])})
    with pytest.raises(MeasurementError):
        enc.device_spectra_sum({"onoise_spectrum": np.array([1.0])})


def test_share_of_counts_only_the_named_instances():
    from meas.enc import share_of
    totals = {"m.xdut.xloops.xcore.xm1a.msky130_fd_pr__pfet_g5v0d10v5": 3.0,
              "r.xdut.xloops.xpz.xrd.rbody": 1.0,
              "m.xdut.xloops.xsk1.xm1.msky130_fd_pr__nfet_g5v0d10v5": 0.5,
              "m.xdut.xloops.xsk10.xm1.msky130_fd_pr__nfet_g5v0d10v5": 0.25,
              "dleak": 0.25,
              "m.xdut.xloops.xctl.xmn.msky130_fd_pr__nfet_g5v0d10v5": float("nan")}
    assert share_of(totals, ["xpz", "xsk1"]) == pytest.approx(1.5 / 5.0)
    assert share_of(totals, ["xsk1", "xpz"]) == pytest.approx(1.5 / 5.0)
    assert share_of(totals, ["xcore"]) == pytest.approx(3.0 / 5.0)


def test_share_of_refuses_empty_input():
    from meas.enc import share_of
    with pytest.raises(MeasurementError):
        share_of({}, ["xpz"])
    with pytest.raises(MeasurementError):
        share_of({"r.xdut.xloops.xpz.xrd.rbody": 1.0}, [])
