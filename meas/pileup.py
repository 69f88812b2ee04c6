"""Pulse trains at a given event rate, and what the channel's output makes of them.

A train is a fixed-seed Poisson sequence of arrival times with a charge for each event. Each
event is the bench's charge shape: a trapezoid of 2 ns edges and 18 ns of area.
"""

from dataclasses import dataclass

import numpy as np

from . import checks
from .errors import MeasurementError

EDGE = 2e-9
AREA_TIME = 18e-9
# the trapezoid is symmetric, so its centroid lies half its width after its leading edge
CENTROID = (AREA_TIME + EDGE) / 2


@dataclass(frozen=True)
class Train:
    times: np.ndarray    # s, arrival of each event's leading edge
    charges: np.ndarray  # C


@dataclass(frozen=True)
class TrainResult:
    baseline: np.ndarray    # V: the output where each event starts, less the idle level
    amplitude: np.ndarray   # V: each event's peak above the level where it started
    piled: np.ndarray       # bool: another event within the peaking window before or after


def poisson_train(rate: float, count: int, seed: int, start: float, charges) -> Train:
    """count events from start on, at the mean rate (Hz); charges is one charge for every event, a
    charge for each, or a callable that draws count charges from the generator it is given."""
    if not rate > 0 or count < 1:
        raise MeasurementError(f"a train needs a positive rate and at least one event, not {rate}, {count}")
    rng = np.random.default_rng(seed)
    gaps = rng.exponential(1 / rate, count)
    # a gap shorter than one event's width would overlap two trapezoids in one source
    gaps = np.maximum(gaps, AREA_TIME + 2 * EDGE)
    times = start + np.concatenate([[0.0], np.cumsum(gaps[1:])])
    if callable(charges):
        charges = charges(rng, count)
    q = np.broadcast_to(np.asarray(charges, dtype=float), (count,)) if np.ndim(charges) == 0 else np.asarray(charges, dtype=float)
    if q.shape != (count,) or np.any(~np.isfinite(q)) or np.any(q <= 0):
        raise MeasurementError("every event needs a positive, finite charge")
    return Train(times, q)


def log_uniform(low: float, high: float):
    """Charges spread evenly in log between low and high."""
    def draw(rng, count):
        return np.exp(rng.uniform(np.log(low), np.log(high), count))
    return draw


def pwl_points(train: Train) -> list[tuple[float, float]]:
    """The train as (time, current) corners: each event's current rises in 2 ns, holds and falls."""
    points = [(0.0, 0.0)]
    for t, q in zip(train.times, train.charges):
        level = q / AREA_TIME
        points += [(t, 0.0), (t + EDGE, level), (t + AREA_TIME, level), (t + AREA_TIME + EDGE, 0.0)]
    return points


def measure(t, v, idle: float, train: Train, window: float) -> TrainResult:
    """Each event's starting level and its peak above it, the peak being the largest output within
    window after the event (a parabola through the three samples about the largest)."""
    t, v = checks.pair(t, v, "time", "waveform")
    t = checks.increasing(t, "time")
    if not window > 0:
        raise MeasurementError("the peak window must be positive")
    times = np.asarray(train.times, dtype=float)
    if times.size == 0:
        raise MeasurementError("the train has no events")
    if times[0] <= t[0] or times[-1] + window >= t[-1]:
        raise MeasurementError("the record does not span every event and its peak window")
    baseline = np.interp(times, t, v) - idle
    amplitude = np.empty(times.size)
    for i, start in enumerate(times):
        inside = np.flatnonzero((t >= start) & (t <= start + window))
        if inside.size < 3:
            raise MeasurementError(f"event {i}: fewer than 3 samples in its peak window")
        k = inside[np.argmax(v[inside])]
        amplitude[i] = _vertex(t[k - 1:k + 2], v[k - 1:k + 2]) - (baseline[i] + idle)
    gaps = np.diff(times)
    close = gaps < window
    piled = np.zeros(times.size, dtype=bool)
    piled[1:] |= close
    piled[:-1] |= close
    return TrainResult(baseline, amplitude, piled)


def mean_shift(t, v, idle: float, start: float, stop: float) -> float:
    """The output's average over start to stop, less the idle level: the baseline shift."""
    t, v = checks.pair(t, v, "time", "waveform")
    t = checks.increasing(t, "time")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"the record does not span {start:g} s to {stop:g} s")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    vv = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(vv, tt) / (stop - start)) - idle


def _vertex(t3, v3):
    if t3.size < 3:
        return float(np.max(v3))
    a, b, c = np.polyfit(t3 - t3[1], v3, 2)
    if a >= 0:
        return float(np.max(v3))
    return float(c - b * b / (4 * a))


def realised_rate(train: Train) -> float:
    """The rate that a record's events arrived at: events less one over the time from the first to
    the last, Hz."""
    times = checks.vector(train.times, "arrival times")
    times = checks.increasing(times, "arrival times")
    if times.size < 2:
        raise MeasurementError("a rate needs two events at least")
    return float((times.size - 1) / (times[-1] - times[0]))


def campbell_shift(rate: float, charges, transimpedance: float) -> float:
    """Campbell's mean output of a linear channel fed at the rate (Hz) with the charges' mean (C),
    from its DC transimpedance (ohm): r Q H(0), in volts."""
    charges = checks.vector(charges, "charges")
    rate = checks.finite(rate, "rate")
    transimpedance = checks.finite(transimpedance, "DC transimpedance")
    if rate <= 0 or transimpedance <= 0 or np.any(charges <= 0):
        raise MeasurementError("Campbell's shift needs a positive rate, charges and DC transimpedance")
    return rate * float(np.mean(charges)) * transimpedance
