"""Settling of the idle output after power-up, against the DC operating point."""

import numpy as np

from . import checks
from .errors import MeasurementError

TAIL = 0.1
TAIL_POINTS = 1001


def settling_time(t, baseline, target, tolerance=1e-3) -> float:
    """Time after which the baseline stays within tolerance of target, in seconds."""
    t, baseline = _record(t, baseline)
    target = checks.finite(target, "target")
    outside = np.flatnonzero(np.abs(baseline - target) > tolerance)
    if outside.size == 0:
        return float(t[0])
    last = int(outside[-1])
    if last == t.size - 1:
        raise MeasurementError(f"the baseline is still {abs(baseline[-1] - target) * 1e3:.3g} mV from its "
                               f"DC point at the end of the record ({t[-1]:g} s): it never settles")

    # crossing into the band, between the last sample outside and the next
    edge = target + np.sign(baseline[last] - target) * tolerance
    step = baseline[last + 1] - baseline[last]
    fraction = (edge - baseline[last]) / step if step != 0 else 1.0
    return float(t[last] + np.clip(fraction, 0.0, 1.0) * (t[last + 1] - t[last]))


def settled_level(t, baseline) -> float:
    """Mean of the last tenth of the record, weighted by time."""
    grid, values = _tail(t, baseline)
    return float(values.mean())


def tail_drift(t, baseline) -> float:
    """Change of the baseline across the last tenth of the record, from a straight-line fit."""
    grid, values = _tail(t, baseline)
    slope = np.polyfit(grid, values, 1)[0]
    return float(slope * (grid[-1] - grid[0]))


def check_settled(t, baseline, limit=0.2e-3) -> float:
    """The tail drift, or an error where it exceeds limit in magnitude."""
    drift = tail_drift(t, baseline)
    if abs(drift) > limit:
        raise MeasurementError(f"the last tenth of the record still drifts by {drift * 1e3:.3g} mV "
                               f"(at most {limit * 1e3:.3g} mV): record too short or not settling")
    return drift


def _record(t, baseline):
    t, baseline = checks.pair(t, baseline, "time", "baseline")
    t = checks.increasing(t, "time")
    if t.size < 10:
        raise MeasurementError(f"{t.size} samples are too few for a settling record")
    return t, baseline


def _tail(t, baseline):
    t, baseline = _record(t, baseline)
    start = t[-1] - TAIL * (t[-1] - t[0])
    if np.count_nonzero(t >= start) < 3:
        raise MeasurementError("fewer than 3 samples in the last tenth of the record")
    grid = np.linspace(start, t[-1], TAIL_POINTS)
    return grid, np.interp(grid, t, baseline)
