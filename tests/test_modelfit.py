"""Block fits of the channel model: responses with known parameters are fitted back."""

import numpy as np
import pytest

from meas import modelfit as mf
from meas.errors import MeasurementError

FREQ = np.logspace(1, 9, 161)
DET = mf.Detector()
CSA = mf.Csa(a0=1800, tau1=370e-9, tau2=2e-9, cin=24e-12, cf=1.1e-12, rf=700e3)
CR = mf.Cr(k_cr=0.55, tau_z=700e-9, tau_p=150e-9, tau_g=20e-9)


def close(got, want, rel):
    assert got == pytest.approx(want, rel=rel), f"{got} is not {want}"


def test_first_order_is_fitted_back():
    stage = mf.FirstOrder(k=2.0, tau=50e-9)
    got = mf.fit_first_order(FREQ, mf.first_order(FREQ, stage))
    close(got.k, 2.0, 1e-4)
    close(got.tau, 50e-9, 1e-3)


def test_first_order_keeps_an_inverting_gain():
    got = mf.fit_first_order(FREQ, mf.first_order(FREQ, mf.FirstOrder(k=-0.5, tau=1e-6)))
    close(got.k, -0.5, 1e-4)


@pytest.mark.parametrize("tau, q", [(120e-9, 0.5), (26e-9, 0.6), (300e-9, 0.35)])
def test_second_order_is_fitted_back(tau, q):
    got = mf.fit_second_order(FREQ, mf.second_order(FREQ, mf.SecondOrder(1.0, tau, q)))
    close(got.tau, tau, 1e-3)
    close(got.q, q, 1e-3)


def test_cr_stage_is_fitted_back_with_its_zero_and_poles_in_place():
    got = mf.fit_cr(FREQ, mf.cr_response(FREQ, CR), tau_z_guess=CSA.rf * CSA.cf)
    close(got.k_cr, 0.55, 1e-3)
    close(got.tau_z, 700e-9, 1e-2)
    close(got.tau_p, 150e-9, 1e-2)
    close(got.tau_g, 20e-9, 1e-2)


def test_cr_stage_with_pole_and_zero_swapped_is_told_apart():
    swapped = mf.Cr(k_cr=0.55, tau_z=150e-9, tau_p=700e-9, tau_g=20e-9)
    got = mf.fit_cr(FREQ, mf.cr_response(FREQ, swapped), tau_z_guess=700e-9)
    close(got.tau_z, 150e-9, 1e-2)
    close(got.tau_p, 700e-9, 1e-2)


def test_csa_is_fitted_back_from_two_detector_capacitances():
    data = {c: mf.csa_responses(FREQ, CSA, mf.Detector(c))[0] for c in (270e-12, 0.0)}
    got = mf.fit_csa(FREQ, data, DET)
    close(got.rf, CSA.rf, 1e-2)
    close(got.cf, CSA.cf, 1e-2)
    close(got.cin, CSA.cin, 5e-2)
    # the loop's crossover, a0 / tau1, is what the response pins down
    close(got.a0 / got.tau1, CSA.a0 / CSA.tau1, 5e-2)


def test_csa_with_twice_the_feedback_capacitor_is_seen():
    double = mf.Csa(CSA.a0, CSA.tau1, CSA.tau2, CSA.cin, 2 * CSA.cf, CSA.rf)
    data = {c: mf.csa_responses(FREQ, double, mf.Detector(c))[0] for c in (270e-12, 0.0)}
    close(mf.fit_csa(FREQ, data, DET).cf, 2 * CSA.cf, 1e-2)


def channel(noise=None):
    return mf.Channel(CSA, CR, mf.SecondOrder(1, 120e-9, 0.5), mf.SecondOrder(1, 120e-9, 0.5),
                      mf.FirstOrder(1, 118e-9), mf.FirstOrder(2, 52e-9), vin0=1.3, vout0=1.36, noise=noise)


def test_noise_is_fitted_back():
    known = mf.Noise(en_white=1.0e-18, en_flicker=2e-13, ileak=100e-9, in_white=1e-26,
                     icr_white=4e-16, eg_white=2e-16)
    freq = np.logspace(3, 9, 301)
    spectra = {c: mf.output_noise(freq, channel(known), mf.Detector(c)) for c in (270e-12, 0.0)}
    got = mf.fit_noise(freq, spectra, channel(), DET, ileak=100e-9)
    close(got.en_white, known.en_white, 2e-2)
    close(got.en_flicker, known.en_flicker, 2e-2)
    close(got.eg_white, known.eg_white, 5e-2)
    assert got.ileak == 100e-9


def test_model_parameters_carry_the_names_of_the_verilog_a_model():
    names = set(channel(mf.Noise(1e-18, 1e-13, 1e-7, 0, 0, 0)).instance_parameters())
    text = open("model/ledrion.va").read()
    for name in names:
        assert f"parameter real {name} " in text, name


@pytest.mark.parametrize("broken", ["nan", "zero", "short", "falling"])
def test_garbled_response_fails(broken):
    freq, h = FREQ.copy(), mf.first_order(FREQ, mf.FirstOrder(1, 1e-7))
    if broken == "nan":
        h[40] = np.nan
    elif broken == "zero":
        h[40] = 0
    elif broken == "short":
        h = h[:-1]
    else:
        freq = freq[::-1]
    with pytest.raises(MeasurementError):
        mf.fit_first_order(freq, h)


def test_csa_fit_needs_two_capacitances():
    with pytest.raises(MeasurementError):
        mf.fit_csa(FREQ, {270e-12: mf.csa_responses(FREQ, CSA, DET)[0]}, DET)


def test_negative_noise_density_fails():
    density = -np.ones(FREQ.size) * 1e-12
    with pytest.raises(MeasurementError):
        mf.fit_noise(FREQ, {270e-12: density}, channel(), DET, ileak=100e-9)
    with pytest.raises(MeasurementError):
        mf.fit_noise(FREQ, {}, channel(), DET, ileak=100e-9)


def test_peak_error_is_a_magnitude_both_ways():
    assert mf.peak_error_pct(0.0824, 0.0800) == pytest.approx(3.0)
    assert mf.peak_error_pct(0.0776, 0.0800) == pytest.approx(3.0)
    assert mf.peak_error_pct(0.0400, 0.0800) == pytest.approx(50.0)


def test_peak_error_without_a_transistor_peak_fails():
    with pytest.raises(MeasurementError):
        mf.peak_error_pct(0.08, 0.0)
    with pytest.raises(MeasurementError):
        mf.peak_error_pct(float("nan"), 0.08)


def test_step_transimpedance_is_the_settled_change_per_ampere():
    assert mf.step_transimpedance(1.3596, 1.3596 + 7.68e-3, 10e-9) == pytest.approx(768e3)
    assert mf.step_transimpedance(1.3596, 1.3596 + 1.02e-3, 10e-9) == pytest.approx(102e3)


@pytest.mark.parametrize("idle, stepped, step", [(1.36, 1.35232, 10e-9), (1.36, 1.36, 10e-9),
                                                 (1.36, float("nan"), 10e-9), (1.36, 1.368, 0.0)])
def test_a_falling_dead_or_garbled_step_fails(idle, stepped, step):
    with pytest.raises(MeasurementError):
        mf.step_transimpedance(idle, stepped, step)


def test_model_dc_transimpedance_is_its_response_at_zero_frequency():
    ch = channel()
    at_zero = mf.transimpedance(np.array([0.0]), ch, DET)[0]
    close(mf.dc_transimpedance(ch), at_zero.real, 1e-9)
    # the pulse's area is its charge times the DC transimpedance
    t, v = mf.pulse_response(ch, DET, 100e-15)
    close(np.trapezoid(v, t) / 100e-15, mf.dc_transimpedance(ch), 1e-3)


def test_pulse_peaks_as_the_shaper_does():
    t, v = mf.pulse_response(channel(), DET, 100e-15)
    # Q / Cf through the CR stage's gain above its zero and the later gains, CR-RC^4-like shape
    assert 0.03 < np.max(v) < 0.2
    assert 0.3e-6 < t[np.argmax(v)] - mf.PULSE_ONSET < 1.5e-6
    assert abs(v[-1]) < 1e-6 * np.max(v)


@pytest.mark.parametrize("h0_scale, tail_scale", [(0.97, 0.6), (1.03, 1.5), (1.0, 0.3)])
def test_dc_and_tail_are_moved_onto_the_targets(h0_scale, tail_scale):
    ch = channel()
    after = 3e-6
    h0 = mf.dc_transimpedance(ch) * h0_scale
    tail = mf.pulse_tail(ch, DET, after) * tail_scale
    got = mf.match_dc_and_tail(ch, DET, h0, tail, after)
    close(mf.dc_transimpedance(got), h0, 1e-3)
    assert mf.pulse_tail(got, DET, after) == pytest.approx(tail, abs=1e-5)
    # the peak's band stays as fitted: Cf and the CR stage's gain above its zero
    assert got.csa.cf == ch.csa.cf
    close(got.cr.k_cr * got.cr.tau_z, ch.cr.k_cr * ch.cr.tau_z, 1e-9)


@pytest.mark.parametrize("h0, tail", [(-700e3, 0.005), (0.0, 0.005), (700e3, float("nan")), (700e3, 0.9)])
def test_dc_and_tail_from_garbled_targets_fail(h0, tail):
    with pytest.raises(MeasurementError):
        mf.match_dc_and_tail(channel(), DET, h0, tail, 3e-6)


def test_small_signal_tail_of_a_tabulated_response_is_the_models():
    ch = channel()
    freq = np.logspace(1, 9, 321)
    got = mf.small_signal_tail(freq, mf.transimpedance(freq, ch, DET), 3e-6)
    assert got == pytest.approx(mf.pulse_tail(ch, DET, 3e-6), abs=2e-5)
    slower = mf.Channel(mf.Csa(CSA.a0, CSA.tau1, CSA.tau2, CSA.cin, CSA.cf, 1.2 * CSA.rf), CR, ch.sk1, ch.sk2,
                        ch.pole5, ch.buf, ch.vin0, ch.vout0)
    assert mf.small_signal_tail(freq, mf.transimpedance(freq, slower, DET), 3e-6) > got + 1e-3
