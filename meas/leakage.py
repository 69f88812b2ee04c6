"""Detector leakage: the CSA's linear limit and the leakage over which a pulse keeps its peak."""

import re
from dataclasses import dataclass

import numpy as np

from . import checks, loop
from .errors import MeasurementError

# start state of a run: the windows of the channel's start-state check on vref, and the CSA
# input within a millivolt of vref, which holds at any leakage while the CSA is linear
VREF_WINDOW = (1.25, 1.35)
INPUT_OFFSET = 1e-3

# the charged run and its quiet run must start from one operating point
SAME_START = 1e-4

SWING_LINE = re.compile(r"^swing (op|tv|ti)\b(.*)$")
SWING_FIELDS = {"op": 4, "tv": 2, "ti": 2}


@dataclass(frozen=True)
class Swing:
    """Operating points and loop gain of the opened CSA with its output lifted by shift."""
    shift: np.ndarray
    level: np.ndarray
    offset: np.ndarray
    vref: np.ndarray
    loop_gain: np.ndarray


@dataclass(frozen=True)
class FitRange:
    """Leakage over which a peak stays within tolerance of its value at the reference leakage.

    low_found or high_found is False where the peak still fits at that end of the sweep, so that
    the true bound lies beyond it.
    """
    low: float
    high: float
    low_found: bool
    high_found: bool


def linear_limit(level, loop_gain, share=0.5) -> float:
    """CSA output level at which the loop gain's magnitude first falls to share of its value at idle.

    level holds the CSA output above vref at each point of an upward sweep, the first at the
    idle level, and loop_gain the complex loop gain at one low frequency at each point. The
    crossing is interpolated in log |T|.
    """
    level, gain = checks.pair(level, loop_gain, "level", "loop gain", complex)
    checks.increasing(level, "level")
    if not 0 < share < 1:
        raise MeasurementError(f"share must lie between 0 and 1, not {share}")
    if level.size < 2:
        raise MeasurementError("a sweep of one point has no limit")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero at some level")
    floor = share * magnitude[0]
    below = np.flatnonzero(magnitude < floor)
    if below.size == 0:
        raise MeasurementError(f"the loop gain stays above {share:g} of its idle value up to "
                               f"{level[-1] * 1e3:.4g} mV: the sweep ends before the limit")
    index = int(below[0])
    left, right = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = (left - np.log(floor)) / (left - right)
    return float(level[index - 1] + fraction * (level[index] - level[index - 1]))


def read_swing(text, points) -> Swing:
    """The swing lines of an ngspice log: per point, "swing op SHIFT LEVEL OFFSET VREF", then
    "swing tv RE IM" and "swing ti RE IM" of the two injections."""
    found = []
    for line in text.splitlines():
        match = SWING_LINE.match(line.strip())
        if match is None:
            continue
        kind, rest = match.groups()
        fields = rest.split()
        if len(fields) != SWING_FIELDS[kind]:
            raise MeasurementError(f"swing line with {len(fields)} values, expected {SWING_FIELDS[kind]}: {line.strip()!r}")
        try:
            found.append((kind, [float(field) for field in fields]))
        except ValueError:
            raise MeasurementError(f"garbled swing line: {line.strip()!r}") from None
    kinds = [kind for kind, _ in found]
    if kinds != ["op", "tv", "ti"] * points:
        raise MeasurementError(f"{kinds.count('op')} complete swing points in the log, expected {points}")
    op = np.array([values for kind, values in found if kind == "op"])
    tv = np.array([complex(*values) for kind, values in found if kind == "tv"])
    ti = np.array([complex(*values) for kind, values in found if kind == "ti"])
    if not np.isfinite(op).all():
        raise MeasurementError("NaN or inf in the swing's operating points")
    return Swing(op[:, 0], op[:, 1], op[:, 2], op[:, 3], loop.middlebrook(tv, ti))


def check_open_start(sweep: Swing) -> None:
    """The opened CSA's first point, with nothing in the break, must be the linear idle state."""
    low, high = VREF_WINDOW
    if sweep.shift[0] != 0:
        raise MeasurementError(f"the swing starts with {sweep.shift[0]:g} V in the break, not at idle")
    if not low < sweep.vref[0] < high:
        raise MeasurementError(f"false start state: vref at {sweep.vref[0]:.4g} V, outside {low} V to {high} V")
    if abs(sweep.offset[0]) > INPUT_OFFSET:
        raise MeasurementError(f"false start state: the CSA input is {sweep.offset[0] * 1e3:.3g} mV from vref")


def check_same_start(shot) -> None:
    """The charged run less its quiet run must be flat before the charge."""
    before = shot.time < shot.onset
    apart = float(np.max(np.abs(shot.signal[before]))) if np.any(before) else np.inf
    if apart > SAME_START:
        raise MeasurementError(f"the charged and quiet runs start {apart * 1e3:.3g} mV apart: "
                               "one operating point is not the channel's")


def deviation(leakage, peak, reference=100e-9) -> np.ndarray:
    """Each peak over the peak at the reference leakage, less one."""
    leakage, peak = _sweep(leakage, peak)
    return peak / _reference_peak(leakage, peak, reference) - 1


def largest_shift(leakage, peak, low, high, reference=100e-9) -> float:
    """Largest magnitude of a peak's deviation from its value at the reference leakage, over
    the points from low to high leakage."""
    leakage, peak = _sweep(leakage, peak)
    error = np.abs(peak / _reference_peak(leakage, peak, reference) - 1)
    inside = (leakage >= low) & (leakage <= high)
    if not np.any(inside & ~np.isclose(leakage, reference, rtol=1e-6, atol=0)):
        raise MeasurementError(f"no point other than the reference between {low:g} A and {high:g} A")
    return float(np.max(error[inside]))


def fit_range(leakage, peak, reference=100e-9, tolerance=0.02) -> FitRange:
    """Leakage on either side of reference up to which every peak is within tolerance of its own.

    The points may come in any order. Each bound is interpolated linearly in leakage between the
    last point that fits and the first that does not, walking away from the reference.
    """
    if not tolerance > 0:
        raise MeasurementError(f"tolerance must be positive, not {tolerance}")
    leakage, peak = _sweep(leakage, peak)
    order = np.argsort(leakage)
    leakage, peak = leakage[order], peak[order]
    error = peak / _reference_peak(leakage, peak, reference) - 1
    start = _reference_index(leakage, reference)
    high, high_found = _bound(leakage, error, start, +1, tolerance)
    low, low_found = _bound(leakage, error, start, -1, tolerance)
    return FitRange(low, high, low_found, high_found)


def idle_state(time, vref, vin, vcsa, onset) -> tuple[float, float]:
    """Mean of vref and of the CSA output above vref before the charge, once the start state holds.

    The window is the second half of the time before onset, as for the output's idle level.
    """
    time = checks.increasing(checks.vector(time, "time"), "time")
    _, vref = checks.pair(time, vref, "time", "vref")
    _, vin = checks.pair(time, vin, "time", "CSA input")
    _, vcsa = checks.pair(time, vcsa, "time", "CSA output")
    before = (time < onset) & (time > onset / 2)
    if np.count_nonzero(before) < 3:
        raise MeasurementError(f"fewer than 3 samples between {onset / 2:g} s and the charge at {onset:g} s")
    low, high = VREF_WINDOW
    level = float(np.mean(vref[before]))
    if not low < level < high:
        raise MeasurementError(f"false start state: vref at {level:.4g} V, outside {low} V to {high} V")
    offset = float(np.max(np.abs(vin[before] - vref[before])))
    if offset > INPUT_OFFSET:
        raise MeasurementError(f"false start state: the CSA input is {offset * 1e3:.3g} mV from vref "
                               f"(at most {INPUT_OFFSET * 1e3:g} mV while the CSA is linear)")
    return level, float(np.mean(vcsa[before] - vref[before]))


def check_rising(leakage, level, name) -> None:
    """An idle level must rise with leakage; a point off the trend is a false operating point."""
    leakage, level = _sweep(leakage, level)
    order = np.argsort(leakage)
    falls = np.flatnonzero(np.diff(level[order]) <= 0)
    if falls.size:
        at = leakage[order][falls[0] + 1]
        raise MeasurementError(f"{name} does not rise with leakage at {at * 1e9:.4g} nA")


def _sweep(leakage, values):
    leakage, values = checks.pair(leakage, values, "leakage", "values")
    if np.any(leakage < 0):
        raise MeasurementError("leakage must not be negative")
    if np.unique(leakage).size != leakage.size:
        raise MeasurementError("a leakage appears twice in the sweep")
    return leakage, values


def _reference_index(leakage, reference):
    found = np.flatnonzero(np.isclose(leakage, reference, rtol=1e-6, atol=0))
    if found.size == 0:
        raise MeasurementError(f"the sweep has no point at the reference leakage of {reference * 1e9:g} nA")
    return int(found[0])


def _reference_peak(leakage, peak, reference):
    value = float(peak[_reference_index(leakage, reference)])
    if value == 0:
        raise MeasurementError("the peak at the reference leakage is zero")
    return value


def _bound(leakage, error, start, step, tolerance):
    index = start
    while 0 <= index + step < leakage.size:
        outer = index + step
        if abs(error[outer]) > tolerance:
            edge = np.sign(error[outer]) * tolerance
            fraction = (edge - error[index]) / (error[outer] - error[index])
            return float(leakage[index] + fraction * (leakage[outer] - leakage[index])), True
        index = outer
    return float(leakage[index]), False
