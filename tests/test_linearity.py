import numpy as np
import pytest

from meas import MeasurementError
from meas.linearity import inl_pct, residuals_pct

CHARGE = np.linspace(0, 100e-15, 5)


def test_straight_line_gives_zero():
    assert inl_pct(CHARGE, 0.7e12 * CHARGE + 1.3) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bend", [0.04, -0.04, 0.08])
def test_quadratic_bend(bend):
    # y = x + b x^2 on five even points: residual b ((x - 1/2)^2 - 1/8), largest b/8
    x = CHARGE / CHARGE[-1]
    peak = 0.07 * (x + bend * x**2)
    expected = abs(bend) / 8 / (1 + bend) * 100
    assert inl_pct(CHARGE, peak) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("end", [0, -1])
def test_worst_point_at_either_end(end):
    # a step d on an end point of five leaves 0.4 d after the fit
    x = CHARGE / CHARGE[-1]
    peak = x.copy()
    peak[end] += 0.01
    assert inl_pct(CHARGE, peak) == pytest.approx(0.4 * 0.01 / np.max(peak) * 100, rel=1e-9)


def test_point_order_does_not_matter():
    x = CHARGE / CHARGE[-1]
    peak = 0.07 * (x - 0.03 * x**2)
    assert inl_pct(CHARGE[::-1], peak[::-1]) == pytest.approx(inl_pct(CHARGE, peak), rel=1e-12)


def test_negative_pulses_give_positive_figure():
    x = CHARGE / CHARGE[-1]
    assert inl_pct(CHARGE, -(x + 0.04 * x**2)) == pytest.approx(inl_pct(CHARGE, x + 0.04 * x**2), rel=1e-12)


@pytest.mark.parametrize(
    "charge, peak, message",
    [
        ([1, 2, 3], [1, 2], "points"),
        ([1, 2], [1, 2], "at least 3"),
        ([1, 2, 3], [1, np.nan, 3], "NaN"),
        ([1, 2, 3], [0, 0, 0], "full scale"),
        ([2, 2, 2], [1, 2, 3], "same charge"),
    ],
)
def test_rejects(charge, peak, message):
    with pytest.raises(MeasurementError, match=message):
        inl_pct(charge, peak)


@pytest.mark.parametrize("bend", [0.04, -0.04])
def test_residuals_follow_the_bend_with_its_sign(bend):
    # y = x + b x^2 on five even points leaves b ((x - 1/2)^2 - 1/8) after the fit
    x = CHARGE / CHARGE[-1]
    peak = 0.07 * (x + bend * x**2)
    expected = 0.07 * bend * ((x - 0.5) ** 2 - 0.125) / np.max(np.abs(peak)) * 100
    assert residuals_pct(CHARGE, peak) == pytest.approx(expected, abs=1e-9)


def test_residuals_and_inl_agree():
    x = CHARGE / CHARGE[-1]
    peak = 0.07 * (x - 0.03 * x**2)
    assert np.max(np.abs(residuals_pct(CHARGE, peak))) == pytest.approx(inl_pct(CHARGE, peak), rel=1e-12)


def test_residuals_refuse_garbled_input():
    with pytest.raises(MeasurementError, match="numeric"):
        residuals_pct(CHARGE, ["a", "b", "c", "d", "e"])
