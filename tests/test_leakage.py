import math
from types import SimpleNamespace

import numpy as np
import pytest

from meas import MeasurementError
from meas.leakage import (check_open_start, check_rising, check_same_start, deviation, fit_range,
                          largest_shift,
                          idle_state, linear_limit, read_swing)

NA = 1e-9


# linear limit: flat, then falling by half every 150 mV from 0.9 V, so half of idle at 1.05 V

def falling_gain(level, phase=0.0):
    decay = math.log(2) / 0.15
    magnitude = 1e4 * np.exp(-decay * np.clip(level - 0.9, 0, None))
    return magnitude * np.exp(1j * phase)


LEVELS = np.round(np.arange(0.12, 1.53, 0.1), 6)


@pytest.mark.parametrize("phase", [0.0, -0.3, 2.0])
def test_limit_where_the_gain_halves(phase):
    assert linear_limit(LEVELS, falling_gain(LEVELS, phase)) == pytest.approx(1.05, abs=1e-9)


def test_limit_of_another_share():
    assert linear_limit(LEVELS, falling_gain(LEVELS), share=0.25) == pytest.approx(1.2, abs=1e-9)


def test_limit_is_against_the_idle_gain_not_the_largest():
    # the gain first rises to twice its idle value, as the CSA's does, and halves every 150 mV from 0.9 V
    gain = falling_gain(LEVELS) * np.where(LEVELS < 0.5, 1.0, 2.0)
    assert linear_limit(LEVELS, gain) == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("level, gain, message", [
    (LEVELS[:5], falling_gain(LEVELS[:5]), "sweep ends before the limit"),
    (LEVELS[::-1], falling_gain(LEVELS[::-1]), "not strictly increasing"),
    (LEVELS, np.where(LEVELS > 1, np.nan, 1e4), "NaN"),
    (LEVELS[:1], falling_gain(LEVELS[:1]), "one point"),
    (LEVELS, np.where(LEVELS > 1, 0, 1e4), "zero"),
])
def test_limit_refuses(level, gain, message):
    with pytest.raises(MeasurementError, match=message):
        linear_limit(level, gain)


# fit range: -6 % at 0 nA, +1.5 % at 300 nA and -3 % at 400 nA, against 100 nA

LEAKAGE = np.array([0, 100, 200, 300, 400]) * NA
PEAKS = 0.35 * (1 + np.array([-0.06, 0.0, 0.01, 0.015, -0.03]))


def test_fit_range_interpolates_both_ends():
    fit = fit_range(LEAKAGE, PEAKS)
    assert fit.high == pytest.approx(300 * NA + 100 * NA * 0.035 / 0.045, rel=1e-9)
    assert fit.low == pytest.approx(100 * NA * 2 / 3, rel=1e-9)
    assert fit.high_found and fit.low_found


def test_fit_range_on_the_rising_side():
    peaks = PEAKS.copy()
    peaks[-1] = 0.35 * 1.03
    assert fit_range(LEAKAGE, peaks).high == pytest.approx(300 * NA + 100 * NA / 3, rel=1e-9)


def test_fit_range_in_any_order():
    order = [3, 0, 4, 1, 2]
    assert fit_range(LEAKAGE[order], PEAKS[order]) == fit_range(LEAKAGE, PEAKS)


def test_fit_range_of_a_wider_tolerance():
    fit = fit_range(LEAKAGE, PEAKS, tolerance=0.04)
    assert fit.high == pytest.approx(400 * NA) and not fit.high_found
    assert fit.low == pytest.approx(100 * NA / 3, rel=1e-9) and fit.low_found


def test_fit_range_open_at_both_ends():
    fit = fit_range(LEAKAGE, np.full(5, 0.35))
    assert (fit.low, fit.high, fit.low_found, fit.high_found) == (0.0, 400 * NA, False, False)


def test_a_point_past_a_miss_does_not_extend_the_range():
    peaks = PEAKS.copy()
    peaks[2] = 0.35 * 0.9
    assert fit_range(LEAKAGE, peaks).high == pytest.approx(100 * NA + 100 * NA * 0.2, rel=1e-9)


@pytest.mark.parametrize("leakage, peaks, message", [
    (LEAKAGE * 2, PEAKS, "no point at the reference"),
    (LEAKAGE, np.where(LEAKAGE == 100 * NA, 0, PEAKS), "zero"),
    (np.array([0, 100, 100, 300, 400]) * NA, PEAKS, "twice"),
    (LEAKAGE - 50 * NA, PEAKS, "negative"),
    (LEAKAGE, np.where(LEAKAGE > 300 * NA, np.nan, PEAKS), "NaN"),
    (LEAKAGE[:4], PEAKS, "points"),
])
def test_fit_range_refuses(leakage, peaks, message):
    with pytest.raises(MeasurementError, match=message):
        fit_range(leakage, peaks)


def test_deviation_against_the_reference():
    assert deviation(LEAKAGE, PEAKS) == pytest.approx([-0.06, 0.0, 0.01, 0.015, -0.03], abs=1e-12)


# start states

TIME = np.linspace(0, 1e-6, 101)


def test_idle_state_reads_the_csa_above_vref():
    vref = np.full_like(TIME, 1.2995)
    vref_level, lift = idle_state(TIME, vref, vref + 14e-6, vref + 0.12, 0.5e-6)
    assert vref_level == pytest.approx(1.2995)
    assert lift == pytest.approx(0.12, abs=1e-12)


@pytest.mark.parametrize("vref, offset, onset, message", [
    (0.88, 0.0, 0.5e-6, "vref at 0.88"),
    (1.2995, 3e-3, 0.5e-6, "input is 3 mV"),
    (1.2995, -3e-3, 0.5e-6, "input is 3 mV"),
    (1.2995, 0.0, 0.02e-6, "fewer than 3"),
])
def test_idle_state_refuses_a_false_start(vref, offset, onset, message):
    level = np.full_like(TIME, vref)
    with pytest.raises(MeasurementError, match=message):
        idle_state(TIME, level, level + offset, level + 0.12, onset)


def test_idle_levels_must_rise():
    check_rising([0, 100 * NA, 200 * NA], [0.1, 77.0, 153.0], "out")
    check_rising([200 * NA, 0, 100 * NA], [153.0, 0.1, 77.0], "out")
    with pytest.raises(MeasurementError, match="at 200 nA"):
        check_rising([0, 100 * NA, 200 * NA], [0.1, 77.0, 60.0], "out")


def test_runs_must_start_together():
    time = np.linspace(0, 1e-6, 11)
    check_same_start(SimpleNamespace(time=time, signal=np.where(time < 0.5e-6, 5e-5, 0.3), onset=0.5e-6))
    with pytest.raises(MeasurementError, match="start 0.3 mV apart"):
        check_same_start(SimpleNamespace(time=time, signal=np.where(time < 0.5e-6, -3e-4, 0.3), onset=0.5e-6))


# swing log: Tv = Ti = 2001, 1001 and -201j give T = (Tv - 1) / 2 = 1000, 500 and (-1 - 201j) / 2

def test_read_swing(cases):
    sweep = read_swing((cases / "swing_good.log").read_text(), 3)
    assert sweep.shift == pytest.approx([0, -0.1, -0.2])
    assert sweep.level == pytest.approx([0.12, 0.22, 0.32])
    assert sweep.offset == pytest.approx([1.4e-5, -2e-5, -4e-5])
    assert sweep.loop_gain == pytest.approx([1000, 500, (-1 - 201j) / 2])
    check_open_start(sweep)
    assert linear_limit(sweep.level, sweep.loop_gain) == pytest.approx(0.22)


@pytest.mark.parametrize("case, points, message", [
    ("swing_good.log", 4, "3 complete swing points in the log, expected 4"),
    ("swing_short.log", 2, "complete swing points"),
    ("swing_garbled.log", 2, "garbled"),
    ("swing_unset.log", 1, "1 values, expected 4"),
    ("tran_empty.txt", 1, "0 complete"),
])
def test_read_swing_refuses(cases, case, points, message):
    with pytest.raises(MeasurementError, match=message):
        read_swing((cases / case).read_text(), points)


def test_open_start_refuses_a_false_state(cases):
    sweep = read_swing((cases / "swing_good.log").read_text(), 3)
    moved = SimpleNamespace(**{**sweep.__dict__, "offset": np.array([5e-3, 0, 0])})
    with pytest.raises(MeasurementError, match="input is 5 mV"):
        check_open_start(moved)
    shifted = SimpleNamespace(**{**sweep.__dict__, "shift": np.array([-0.1, -0.2, -0.3])})
    with pytest.raises(MeasurementError, match="not at idle"):
        check_open_start(shifted)


# largest shift over a range of leakage

def test_largest_shift_takes_the_magnitude_either_way():
    leakage = np.array([10, 100, 300, 1000]) * NA
    assert largest_shift(leakage, [91.6, 100.0, 104.1, 130.0], 10 * NA, 300 * NA) == pytest.approx(0.084)
    assert largest_shift(leakage, [108.4, 100.0, 95.9, 130.0], 10 * NA, 300 * NA) == pytest.approx(0.084)
    assert largest_shift(leakage[::-1], [130.0, 104.1, 100.0, 91.6], 10 * NA, 300 * NA) == pytest.approx(0.084)


def test_largest_shift_leaves_out_points_beyond_the_range():
    leakage = np.array([10, 100, 300, 1000]) * NA
    assert largest_shift(leakage, [99.0, 100.0, 101.5, 50.0], 10 * NA, 300 * NA) == pytest.approx(0.015)


def test_largest_shift_needs_a_point_besides_the_reference():
    with pytest.raises(MeasurementError):
        largest_shift(np.array([100, 1000]) * NA, [100.0, 50.0], 10 * NA, 300 * NA)
