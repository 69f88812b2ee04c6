"""Straight-line and local slopes of ENC against detector capacitance."""

import numpy as np
import pytest

from meas import slope
from meas.errors import MeasurementError

PF = np.array([0, 68, 135, 203, 270], dtype=float)


def test_line_through_straight_points():
    got = slope.line(PF, 1384 + 4.26 * PF)
    assert got == pytest.approx((4.26, 1384))


def test_line_does_not_depend_on_the_order_of_the_points():
    enc = 1380 + 2.0 * PF + 0.008 * PF ** 2
    assert slope.line(PF[::-1], enc[::-1]) == pytest.approx(slope.line(PF, enc))


def test_slope_at_the_end_of_a_parabola_is_exact():
    enc = 1380 + 2.0 * PF + 0.008 * PF ** 2
    assert slope.slope_at(PF, enc, 270) == pytest.approx(2.0 + 2 * 0.008 * 270)
    assert slope.slope_at(PF[::-1], enc[::-1], 270) == pytest.approx(6.32)
    # in the middle of a denser sweep, from the points either side
    dense = np.arange(0, 301, 10.0)
    assert slope.slope_at(dense, 1380 + 2.0 * dense + 0.008 * dense ** 2, 270) == pytest.approx(6.32)


def test_a_falling_curve_keeps_its_sign():
    assert slope.slope_at(PF, 3000 - 5.0 * PF, 270) == pytest.approx(-5.0)
    assert slope.line(PF, 3000 - 5.0 * PF)[0] == pytest.approx(-5.0)


@pytest.mark.parametrize("x, y, at", [
    (PF, [1384, 1600, np.nan, 2100, 2534], 270),
    (PF[:2], [1384, 1600], 270),
    ([0, 135, 135, 270], [1384, 1786, 1787, 2534], 270),
    (PF, [1384, 1600, 1787, 2100], 270),
    (PF, 1384 + 4.26 * PF, 300),
])
def test_missing_or_garbled_points_fail(x, y, at):
    with pytest.raises(MeasurementError):
        slope.slope_at(x, y, at)


def test_a_line_needs_two_points():
    with pytest.raises(MeasurementError):
        slope.line([270], [2534])
