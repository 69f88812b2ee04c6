import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.loop import crossovers, gain_at, middlebrook, phase_margin

from conftest import log_sweep

FREQ = log_sweep(1e2, 1e10, 50)


def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def two_pole_crossover(gain, first, second):
    # (1 + u/f1^2)(1 + u/f2^2) = A0^2 with u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    u = (-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a)
    return math.sqrt(u)


@pytest.mark.parametrize("second", [20e6, 60e6, 300e6])
def test_two_pole_loop(second):
    gain, first = 1e4, 1e3
    crossover = two_pole_crossover(gain, first, second)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    found = crossovers(FREQ, two_pole(FREQ, gain, first, second))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(crossover, rel=1e-3)
    assert found[0][1] == pytest.approx(margin, abs=0.05)
    assert phase_margin(FREQ, two_pole(FREQ, gain, first, second)) == pytest.approx(margin, abs=0.05)


def test_two_pole_margin_values():
    assert phase_margin(FREQ, two_pole(FREQ, 1e4, 1e3, 10e6)) == pytest.approx(51.8, abs=0.1)


def three_crossings(freq, slope):
    """|T| crosses 1 at 1, 10 and 100 MHz; the phase runs linearly in log f."""
    x = np.log10(freq / 1e6)
    magnitude = 10 ** (-(x - 0) * (x - 1) * (x - 2))
    phase = -90 + slope * x
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("slope, expected", [(-15, 60), (+15, 90)])
def test_smallest_margin_of_several_crossings(slope, expected):
    # margins 90, 90 + s, 90 + 2 s at the three crossings
    found = crossovers(FREQ, three_crossings(FREQ, slope))
    assert [f for f, _ in found] == pytest.approx([1e6, 1e7, 1e8], rel=2e-3)
    assert [m for _, m in found] == pytest.approx([90, 90 + slope, 90 + 2 * slope], abs=0.1)
    assert phase_margin(FREQ, three_crossings(FREQ, slope)) == pytest.approx(expected, abs=0.1)


def test_phase_is_unwrapped_past_minus_180():
    # three poles: the phase passes -180 deg before the crossover, so the margin is negative
    loop = 1e3 / (1 + 1j * FREQ / 1e5) ** 3
    crossover = 1e5 * math.sqrt(1e2 - 1)
    margin = 180 - 3 * math.degrees(math.atan(crossover / 1e5))
    assert margin < 0
    assert phase_margin(FREQ, loop) == pytest.approx(margin, abs=0.1)


def test_never_crossing_raises():
    with pytest.raises(MeasurementError, match="never crosses"):
        phase_margin(FREQ, two_pole(FREQ, 1e4, 1e8, 1e9) * 1e3)


def test_starting_below_one_raises():
    with pytest.raises(MeasurementError, match="below 1"):
        phase_margin(FREQ, two_pole(FREQ, 0.5, 1e3, 1e6))


def test_middlebrook_vcvs():
    gain = 1e3 / (1 + 1j * FREQ / 1e4)
    output, load = 5e3, 20e3
    tv = gain + output / load
    ti = (1 + gain) * load / output
    loop = middlebrook(tv, ti)
    assert loop == pytest.approx(gain * load / (output + load), rel=1e-12)
    assert abs(loop[0]) == pytest.approx(800, rel=1e-3)
    assert abs(loop[0]) != pytest.approx(abs(tv[0]), rel=0.1)


def test_middlebrook_rejects_mismatch():
    with pytest.raises(MeasurementError):
        middlebrook(np.ones(3), np.ones(4))


def test_gain_at():
    loop = two_pole(FREQ, 1e4, 1e3, 10e6)
    for f in (1.234e5, 3.3e7):
        assert gain_at(FREQ, loop, f) == pytest.approx(two_pole(f, 1e4, 1e3, 10e6), rel=1e-3)
    with pytest.raises(MeasurementError, match="outside"):
        gain_at(FREQ, loop, 2e10)


def test_phase_leading_past_180_is_read_from_the_other_side():
    # a loop whose phase rises to +254 degrees at crossover is 74 degrees from -1
    freq = np.logspace(1, 9, 801)
    crossover = 1e6
    magnitude = (crossover / freq) ** 0.5
    phase = np.radians(254 * np.log10(freq / 10) / np.log10(crossover / 10))
    assert phase_margin(freq, magnitude * np.exp(1j * phase)) == pytest.approx(74, abs=0.5)


def test_phase_lagging_past_minus_180_stays_negative():
    freq = np.logspace(1, 9, 801)
    crossover = 1e6
    magnitude = (crossover / freq) ** 0.5
    phase = np.radians(-200 * np.log10(freq / 10) / np.log10(crossover / 10))
    assert phase_margin(freq, magnitude * np.exp(1j * phase)) == pytest.approx(-20, abs=0.5)
