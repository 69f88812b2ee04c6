"""Idle level, amplitude and peaking time of a shaped pulse."""

from dataclasses import dataclass

import numpy as np

from . import checks
from .errors import MeasurementError

MIN_IDLE_SAMPLES = 3
END_GUARD = 2


@dataclass(frozen=True)
class Pulse:
    idle: float
    amplitude: float
    t_peak: float
    peaking_time: float


def record(t, v):
    t, v = checks.pair(t, v, "time", "waveform")
    return checks.increasing(t, "time"), v


def find_peak(t, v, t0, polarity=+1, min_amplitude=1e-6, origin=None) -> Pulse:
    """The pulse after t0: the idle level is the mean before t0, and the peaking time counts
    from origin (t0 unless given), such as the centroid of the charge."""
    t, v = record(t, v)
    t0 = checks.finite(t0, "t0")
    origin = t0 if origin is None else checks.finite(origin, "origin")
    sign = _sign(polarity)

    # idle level
    start = int(np.count_nonzero(t < t0))
    if start < MIN_IDLE_SAMPLES:
        raise MeasurementError(f"{start} samples before t0 = {t0:g} s, need {MIN_IDLE_SAMPLES} for the idle level")
    if start == t.size:
        raise MeasurementError(f"record ends before t0 = {t0:g} s")
    idle = float(v[:start].mean())

    # extremum
    lift = sign * (v - idle)
    index = start + int(np.argmax(lift[start:]))
    if lift[index] < min_amplitude:
        raise MeasurementError(f"pulse of {sign * lift[index]:g} V is below the floor of {min_amplitude:g} V")
    if index >= t.size - 1 - END_GUARD:
        raise MeasurementError(f"pulse truncated: extremum at t = {t[index]:g} s is at the end of the record")
    t_peak, level = _vertex(t[index - 1:index + 2], v[index - 1:index + 2], sign)
    amplitude = level - idle

    # recovery
    if lift[index + 1:].min() > 0.5 * sign * amplitude:
        raise MeasurementError("pulse truncated: it does not fall back by half before the record ends")
    return Pulse(idle, amplitude, t_peak, t_peak - origin)


def rise_time(t, v, t0, polarity=+1, low=0.1, high=0.9) -> float:
    """Time from low to high of the way from the idle level to the peak, by linear interpolation."""
    if not 0 < low < high < 1:
        raise MeasurementError(f"rise levels must satisfy 0 < low < high < 1, not {low}, {high}")
    t, v = record(t, v)
    pulse = find_peak(t, v, t0, polarity)
    sign = _sign(polarity)
    lift = sign * (v - pulse.idle) / (sign * pulse.amplitude)
    start = int(np.count_nonzero(t < t0))
    end = int(np.searchsorted(t, pulse.t_peak))
    crossings = [_first_crossing(t[start:end + 1], lift[start:end + 1], level) for level in (low, high)]
    return crossings[1] - crossings[0]


def _first_crossing(t, share, level):
    above = np.flatnonzero(share >= level)
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"the edge does not cross {level:g} of the peak after t0")
    index = int(above[0])
    left, right = share[index - 1], share[index]
    return float(t[index - 1] + (level - left) / (right - left) * (t[index] - t[index - 1]))


def value_at(t, v, t_query) -> float:
    t, v = record(t, v)
    t_query = checks.finite(t_query, "query time")
    if not t[0] <= t_query <= t[-1]:
        raise MeasurementError(f"t = {t_query:g} s is outside the record [{t[0]:g}, {t[-1]:g}] s")
    return float(np.interp(t_query, t, v))


def _sign(polarity):
    if polarity not in (1, -1):
        raise MeasurementError(f"polarity must be +1 or -1, not {polarity}")
    return int(polarity)


def _vertex(times, values, sign):
    """Top of the parabola through three samples around an extremum."""
    left, right = times[0] - times[1], times[2] - times[1]
    rise_left = (values[0] - values[1]) / left
    rise_right = (values[2] - values[1]) / right
    curvature = (rise_right - rise_left) / (right - left)
    if sign * curvature >= 0:
        return float(times[1]), float(values[1])
    slope = rise_right - curvature * right
    offset = np.clip(-slope / (2 * curvature), left, right)
    return float(times[1] + offset), float(values[1] + slope * offset + curvature * offset**2)
