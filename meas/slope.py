"""Straight-line and local slopes of a figure against a swept value, such as ENC against the
detector capacitance."""

import numpy as np

from . import checks
from .errors import MeasurementError


def _points(x, y, least):
    x, y = checks.pair(x, y, "swept values", "figures")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x.size < least:
        raise MeasurementError(f"{x.size} points, at least {least} needed")
    if np.any(np.diff(x) == 0):
        raise MeasurementError("a swept value appears twice")
    return x, y


def line(x, y) -> tuple[float, float]:
    """Least-squares straight line through the points: (slope, intercept)."""
    x, y = _points(x, y, 2)
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def slope_at(x, y, at) -> float:
    """Slope at x = at of the parabola through the three points nearest to it."""
    x, y = _points(x, y, 3)
    at = checks.finite(at, "where the slope is taken")
    if not x[0] <= at <= x[-1]:
        raise MeasurementError(f"{at:g} is outside the points, {x[0]:g} to {x[-1]:g}")
    nearest = np.sort(np.argsort(np.abs(x - at), kind="stable")[:3])
    a, b, _ = np.polyfit(x[nearest] - at, y[nearest], 2)
    return float(b)
