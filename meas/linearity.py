"""Integral non-linearity of the pulse height against charge."""

import numpy as np

from . import checks
from .errors import MeasurementError

MIN_POINTS = 3


def inl_pct(charge, peak) -> float:
    """Largest deviation from the least-squares line, in percent of the largest |peak|."""
    return float(np.max(np.abs(residuals_pct(charge, peak))))


def residuals_pct(charge, peak) -> np.ndarray:
    """Each peak's deviation from the least-squares line, in percent of the largest |peak|."""
    charge, peak = checks.pair(charge, peak, "charge", "peak")
    if charge.size < MIN_POINTS:
        raise MeasurementError(f"{charge.size} points, need at least {MIN_POINTS}")
    if np.ptp(charge) == 0:
        raise MeasurementError("every point has the same charge")
    full_scale = float(np.max(np.abs(peak)))
    if full_scale == 0:
        raise MeasurementError("zero full scale")
    slope, offset = np.polyfit(charge, peak, 1)
    return (peak - (slope * charge + offset)) / full_scale * 100
