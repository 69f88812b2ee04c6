import numpy as np
import pytest

from meas import MeasurementError
from meas import powerup

from conftest import uneven_time

TAU = 100e-6
STOP = 1.5e-3
TARGET = 0.060


def exponential(t, start=-0.3, target=TARGET, tau=TAU):
    return target + (start - target) * np.exp(-t / tau)


def record(stop=STOP):
    return uneven_time(stop, smallest=0.2e-6, largest=2e-6)


@pytest.mark.parametrize("start", [-0.3, +0.5])
def test_settling_time_of_an_exponential(start):
    t = record()
    expected = TAU * np.log(abs(start - TARGET) / 1e-3)
    assert powerup.settling_time(t, exponential(t, start), TARGET) == pytest.approx(expected, rel=2e-3)


def test_settling_time_counts_the_last_excursion():
    t = record()
    v = exponential(t) + 5e-3 * ((t > 1.0e-3) & (t < 1.1e-3))
    assert powerup.settling_time(t, v, TARGET) == pytest.approx(1.1e-3, abs=3e-6)


def test_settling_time_against_the_wrong_target_never_settles():
    t = record()
    with pytest.raises(MeasurementError, match="never settles"):
        powerup.settling_time(t, exponential(t), TARGET + 5e-3)


def test_settled_level_and_distance():
    t = record()
    level = powerup.settled_level(t, exponential(t, target=0.0444))
    assert level == pytest.approx(0.0444, abs=1e-6)
    assert abs(level - TARGET) * 1e3 == pytest.approx(15.6, abs=1e-3)


@pytest.mark.parametrize("slope", [+1.0, -1.0])
def test_drift_of_a_ramping_tail_has_its_sign_and_fails(slope):
    t = record()
    v = TARGET + slope * t  # 1 V/s: 150 uV of drift across the last tenth
    assert powerup.tail_drift(t, v) == pytest.approx(slope * 0.15e-3, rel=3e-3)
    assert powerup.check_settled(t, v, limit=0.2e-3) == pytest.approx(slope * 0.15e-3, rel=3e-3)
    with pytest.raises(MeasurementError, match="drifts by"):
        powerup.check_settled(t, 2 * v - TARGET, limit=0.2e-3)


def test_short_record_still_drifts():
    t = record(stop=0.3e-3)
    with pytest.raises(MeasurementError, match="drifts by"):
        powerup.check_settled(t, exponential(t))


def test_settled_record_passes():
    t = record()
    assert abs(powerup.check_settled(t, exponential(t))) < 1e-6


@pytest.mark.parametrize(
    "t, v, message",
    [
        ([0, 1, 2], [0, 1], "points"),
        (np.arange(20.0), [0.0] * 19 + [np.nan], "NaN"),
        (np.r_[np.arange(10.0), 5.0], np.zeros(11), "increasing"),
        (np.arange(5.0), np.zeros(5), "too few"),
        (np.arange(20.0), ["x"] * 20, "not numeric"),
    ],
)
def test_garbled_records_fail(t, v, message):
    for call in (lambda: powerup.settling_time(t, v, 0.0), lambda: powerup.tail_drift(t, v)):
        with pytest.raises(MeasurementError, match=message):
            call()
