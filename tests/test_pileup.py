"""Poisson trains and the pile-up measurement."""

import numpy as np
import pytest

from meas import pileup
from meas.errors import MeasurementError

TAU = 100e-9  # a CR-RC^4 pulse of this time constant peaks at 4 TAU


def shaped(t, train, gain=1e12):
    """CR-RC^4 pulses of peak gain * charge, one for each event."""
    v = np.zeros_like(t)
    for start, q in zip(train.times, train.charges):
        x = np.clip((t - start) / TAU, 0, None)
        v += gain * q * (x / 4) ** 4 * np.exp(4 - x)
    return v


def test_same_seed_same_train_and_mean_gap_follows_the_rate():
    a = pileup.poisson_train(10e3, 4000, seed=7, start=1e-6, charges=100e-15)
    b = pileup.poisson_train(10e3, 4000, seed=7, start=1e-6, charges=100e-15)
    assert np.array_equal(a.times, b.times)
    assert a.times[0] == 1e-6
    assert np.mean(np.diff(a.times)) == pytest.approx(1e-4, rel=0.05)


def test_spread_charges_stay_in_their_range():
    train = pileup.poisson_train(1e3, 500, seed=3, start=0.0, charges=pileup.log_uniform(4e-15, 400e-15))
    assert train.charges.min() >= 4e-15 and train.charges.max() <= 400e-15
    # evenly spread in log: the median sits near the geometric middle, 40 fC
    assert np.median(train.charges) == pytest.approx(40e-15, rel=0.3)


def test_pwl_carries_each_charge():
    train = pileup.poisson_train(1e3, 3, seed=1, start=1e-6, charges=[10e-15, 20e-15, 40e-15])
    t, i = np.array(pileup.pwl_points(train)).T
    for start, q in zip(train.times, train.charges):
        inside = (t >= start) & (t <= start + 30e-9)
        assert np.trapezoid(i[inside], t[inside]) == pytest.approx(q, rel=1e-9)


def test_isolated_pulses_keep_their_peak_on_an_offset_idle():
    train = pileup.poisson_train(1e3, 5, seed=2, start=2e-6, charges=[100e-15, 50e-15, 100e-15, 400e-15, 4e-15])
    t = np.arange(0, train.times[-1] + 5e-6, 5e-9)
    v = 1.3 + shaped(t, train)
    got = pileup.measure(t, v, idle=1.3, train=train, window=8 * TAU)
    np.testing.assert_allclose(got.amplitude, train.charges * 1e12, rtol=1e-4)
    np.testing.assert_allclose(got.baseline, 0, atol=1e-6)
    assert not got.piled.any()


def test_a_pulse_on_the_tail_of_another_starts_above_the_idle_level():
    train = pileup.Train(np.array([1e-6, 1e-6 + 5 * TAU]), np.array([100e-15, 100e-15]))
    t = np.arange(0, 5e-6, 1e-9)
    got = pileup.measure(t, shaped(t, train), idle=0.0, train=train, window=8 * TAU)
    tail = 0.1 * (5 / 4) ** 4 * np.exp(4 - 5)
    assert got.baseline[1] == pytest.approx(tail, rel=1e-3)
    assert got.baseline[0] == pytest.approx(0, abs=1e-12)
    assert got.piled.all()


@pytest.mark.parametrize("broken", ["short", "nan", "window"])
def test_a_record_that_cannot_be_measured_fails(broken):
    train = pileup.Train(np.array([1e-6]), np.array([100e-15]))
    t = np.arange(0, 3e-6, 1e-9)
    v = shaped(t, train)
    window = 8 * TAU
    if broken == "short":
        t, v = t[:1200], v[:1200]
    elif broken == "nan":
        v[100] = np.nan
    else:
        window = 0.0
    with pytest.raises(MeasurementError):
        pileup.measure(t, v, idle=0.0, train=train, window=window)


def test_a_train_without_events_or_rate_fails():
    with pytest.raises(MeasurementError):
        pileup.poisson_train(0.0, 10, seed=1, start=0.0, charges=1e-15)
    with pytest.raises(MeasurementError):
        pileup.poisson_train(1e3, 2, seed=1, start=0.0, charges=[1e-15, -1e-15])


def test_mean_shift_is_rate_times_pulse_area():
    train = pileup.poisson_train(50e3, 200, seed=5, start=1e-6, charges=100e-15)
    t = np.arange(0, train.times[-1] + 4e-6, 10e-9)
    v = 0.5 + shaped(t, train)
    # a CR-RC^4 pulse of peak P has the area P TAU e^4 4! / 4^4 / 4 ... computed numerically
    x = np.arange(0, 60, 1e-3)
    area = 0.1 * TAU * np.trapezoid((x / 4) ** 4 * np.exp(4 - x), x)
    span = train.times[-1] - train.times[0]
    got = pileup.mean_shift(t, v, 0.5, train.times[0], train.times[-1])
    assert got == pytest.approx(area * (train.times.size - 1) / span, rel=0.02)


def test_mean_shift_outside_the_record_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError):
        pileup.mean_shift(t, np.zeros(100), 0.0, 0.0, 2e-6)


def test_realised_rate_counts_the_gaps_between_first_and_last():
    train = pileup.Train(np.array([5e-6, 15e-6, 20e-6, 45e-6]), np.full(4, 100e-15))
    assert pileup.realised_rate(train) == pytest.approx(3 / 40e-6)
    long = pileup.poisson_train(100e3, 200, 7, 5e-6, 100e-15)
    assert pileup.realised_rate(long) == pytest.approx(199 / (long.times[-1] - long.times[0]))


def test_campbell_shift_is_rate_times_mean_charge_times_dc_transimpedance():
    # 116.2 kHz of 100 fC through 768 kohm
    assert pileup.campbell_shift(116.2e3, np.full(200, 100e-15), 768e3) == pytest.approx(8.924e-3, rel=1e-4)
    assert pileup.campbell_shift(1e3, [50e-15, 150e-15], 1e6) == pytest.approx(100e-6)


def test_mean_shift_of_a_train_is_campbells_at_the_realised_rate():
    t = np.arange(0, 2e-3, 1e-9)
    train = pileup.poisson_train(20e3, 30, 3, 5e-6, 100e-15)
    v = shaped(t, train)
    area = np.trapezoid(shaped(t, pileup.Train(train.times[:1], train.charges[:1])), t) / 100e-15
    got = pileup.mean_shift(t, v, 0.0, train.times[0], train.times[-1])
    assert got == pytest.approx(pileup.campbell_shift(pileup.realised_rate(train), train.charges, area), rel=0.02)


@pytest.mark.parametrize("times", [[5e-6], [5e-6, 5e-6], [5e-6, np.nan]])
def test_a_rate_from_too_few_or_garbled_events_fails(times):
    with pytest.raises(MeasurementError):
        pileup.realised_rate(pileup.Train(np.array(times), np.full(len(times), 100e-15)))


@pytest.mark.parametrize("rate, charges, ohms", [(0, [1e-13], 7e5), (1e5, [1e-13], -7e5), (1e5, [], 7e5),
                                                 (1e5, [np.nan], 7e5)])
def test_campbell_from_garbled_figures_fails(rate, charges, ohms):
    with pytest.raises(MeasurementError):
        pileup.campbell_shift(rate, charges, ohms)
