import numpy as np
import pytest

from meas import MeasurementError
from meas.pulse import find_peak, value_at

from conftest import crrc_pulse, uneven_time

TAU = 160e-9
T0 = 1e-6


@pytest.mark.parametrize("amplitude, polarity", [(0.25, +1), (-0.25, -1)])
def test_crrc4_peak(amplitude, polarity):
    t = uneven_time(6e-6)
    pulse = find_peak(t, crrc_pulse(t, T0, amplitude), T0, polarity)
    assert pulse.idle == 0
    assert pulse.amplitude == pytest.approx(amplitude, rel=1e-4)
    assert pulse.peaking_time == pytest.approx(4 * TAU, abs=1e-9)
    assert pulse.t_peak == pytest.approx(T0 + 4 * TAU, abs=1e-9)


def test_parabola_beats_coarse_samples():
    t = uneven_time(6e-6, 30e-9, 60e-9, seed=3)
    v = crrc_pulse(t, T0, 1.0)
    pulse = find_peak(t, v, T0)
    assert abs(pulse.t_peak - (T0 + 4 * TAU)) < abs(t[np.argmax(v)] - (T0 + 4 * TAU))
    assert pulse.amplitude == pytest.approx(1.0, rel=1e-3)


def test_idle_level_is_mean_before_t0():
    t = uneven_time(6e-6)
    v = crrc_pulse(t, T0, 0.4, idle=1.3) + np.where(t < T0, 0.01 * np.sign(np.sin(t / 37e-9)), 0)
    pulse = find_peak(t, v, T0)
    assert pulse.idle == pytest.approx(np.mean(v[t < T0]), abs=1e-12)
    assert pulse.idle == pytest.approx(1.3, abs=2e-3)
    assert pulse.amplitude == pytest.approx(0.4 + 1.3 - pulse.idle, rel=1e-4)


def test_wrong_polarity_finds_no_pulse():
    t = uneven_time(6e-6)
    with pytest.raises(MeasurementError, match="below the floor"):
        find_peak(t, crrc_pulse(t, T0, 0.25), T0, polarity=-1)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_larger_of_two_pulses(first, second):
    t = uneven_time(8e-6)
    v = crrc_pulse(t, T0, first) + crrc_pulse(t, T0 + 3e-6, second)
    pulse = find_peak(t, v, T0)
    larger_at = T0 + 4 * TAU + (3e-6 if second > first else 0)
    assert pulse.amplitude == pytest.approx(max(first, second), rel=1e-3)
    assert pulse.t_peak == pytest.approx(larger_at, abs=2e-9)


@pytest.mark.parametrize("stop", [T0 + 3 * TAU, T0 + 6 * TAU])
def test_truncated_pulse_raises(stop):
    t = uneven_time(stop)
    with pytest.raises(MeasurementError, match="truncated"):
        find_peak(t, crrc_pulse(t, T0, 0.25), T0)


def test_peak_two_samples_from_end_raises():
    t = uneven_time(6e-6)
    v = crrc_pulse(t, T0, 0.25)
    last = int(np.argmax(v)) + 2
    with pytest.raises(MeasurementError, match="truncated"):
        find_peak(t[:last + 1], v[:last + 1], T0)


@pytest.mark.parametrize("after, fails", [(2, True), (3, False)])
def test_end_guard_of_two_samples(after, fails):
    v = np.array([0, 0, 0, 0, 0.5, 1.0, 0.2] + [0.0] * (after - 1))
    t = np.arange(v.size) * 1e-9 + 1e-9 * (np.arange(v.size) % 2) * 0.3
    if fails:
        with pytest.raises(MeasurementError, match="end of the record"):
            find_peak(t, v, 3.5e-9)
    else:
        assert find_peak(t, v, 3.5e-9).amplitude > 1.0


def test_too_few_idle_samples_raises():
    t = np.concatenate(([0.0, 0.5e-6], T0 + uneven_time(5e-6)))
    with pytest.raises(MeasurementError, match="idle"):
        find_peak(t, crrc_pulse(t, T0, 0.25), T0)


def test_pulse_below_floor_raises():
    t = uneven_time(6e-6)
    with pytest.raises(MeasurementError, match="floor"):
        find_peak(t, crrc_pulse(t, T0, 5e-7), T0)
    assert find_peak(t, crrc_pulse(t, T0, 5e-7), T0, min_amplitude=1e-7).amplitude == pytest.approx(5e-7, rel=1e-3)


def test_non_monotonic_time_raises():
    t = uneven_time(6e-6)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(MeasurementError, match="increasing"):
        find_peak(t, crrc_pulse(t, T0, 0.25), T0)


def test_value_at_interpolates_and_bounds():
    t = np.array([0.0, 1e-6, 3e-6])
    v = np.array([1.0, 2.0, 0.0])
    assert value_at(t, v, 2e-6) == pytest.approx(1.0)
    assert value_at(t, v, 0.5e-6) == pytest.approx(1.5)
    with pytest.raises(MeasurementError, match="outside"):
        value_at(t, v, 3.1e-6)
    with pytest.raises(MeasurementError, match="outside"):
        value_at(t, v, -1e-9)


@pytest.mark.parametrize("amplitude, polarity", [(0.3, +1), (-0.3, -1)])
def test_rise_time_of_a_decaying_step(amplitude, polarity):
    from meas.pulse import rise_time
    tau_rise, tau_fall = 30e-9, 1e-6
    t = np.linspace(0, 4e-6, 40001)
    after = np.clip(t - T0, 0, None)
    v = 1.3 + amplitude * (np.exp(-after / tau_fall) - np.exp(-after / tau_rise)) * (t > T0)
    peak = find_peak(t, v, T0, polarity)
    share = (np.exp(-after / tau_fall) - np.exp(-after / tau_rise)) / (peak.amplitude / amplitude)
    inside = (t > T0) & (t < peak.t_peak)
    expected = np.interp(0.9, share[inside], t[inside]) - np.interp(0.1, share[inside], t[inside])
    assert rise_time(t, v, T0, polarity) == pytest.approx(expected, rel=1e-3)
    assert 1.5 * tau_rise < expected < 2.2 * tau_rise


def test_rise_time_of_a_slower_step_is_longer():
    from meas.pulse import rise_time
    t = np.linspace(0, 4e-6, 40001)
    after = np.clip(t - T0, 0, None)
    fast = (np.exp(-after / 1e-6) - np.exp(-after / 20e-9)) * (t > T0)
    slow = (np.exp(-after / 1e-6) - np.exp(-after / 40e-9)) * (t > T0)
    assert rise_time(t, slow, T0) == pytest.approx(2 * rise_time(t, fast, T0), rel=0.1)


def test_rise_time_refuses_bad_levels_and_garbled_input():
    from meas.pulse import rise_time
    t = np.linspace(0, 4e-6, 4001)
    v = np.where(t > T0, np.exp(-(t - T0) / 1e-6) - np.exp(-(t - T0) / 30e-9), 0)
    with pytest.raises(MeasurementError):
        rise_time(t, v, T0, low=0.9, high=0.1)
    with pytest.raises(MeasurementError):
        rise_time(t, np.where(t > 3e-6, np.nan, v), T0)
    with pytest.raises(MeasurementError):
        rise_time(t[:10], v[:10], T0)
