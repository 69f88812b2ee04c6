"""Loop gain from Middlebrook injection, and its phase margin."""

import numpy as np

from . import checks
from .errors import MeasurementError


def middlebrook(tv, ti) -> np.ndarray:
    """Loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasurementError(f"Tv has shape {tv.shape} but Ti has {ti.shape}")
    if not (np.isfinite(tv).all() and np.isfinite(ti).all()):
        raise MeasurementError("Tv or Ti holds NaN or inf")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def crossovers(freq, loop_gain) -> list[tuple[float, float]]:
    """(frequency, phase margin in degrees) at every crossing of |T| = 1.

    The phase is unwrapped from the lowest frequency, where T must be close to positive real.
    A phase that has led past +180 degrees (an inner positive-feedback path, as in a
    Sallen-Key stage) is read from the other side of -1, so the margin is phase - 180.
    """
    freq, gain = _sweep(freq, loop_gain)
    level = np.log(np.abs(gain))
    if level[0] < 0:
        raise MeasurementError(f"|T| = {abs(gain[0]):.3g} at {freq[0]:g} Hz, already below 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_freq = np.log(freq)

    above = level >= 0
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = level[index] / (level[index] - level[index + 1])
        crossing = log_freq[index] + share * (log_freq[index + 1] - log_freq[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180 + angle
        while margin > 180:
            margin -= 360
        found.append((float(np.exp(crossing)), float(margin)))
    if not found:
        raise MeasurementError(f"|T| never crosses 1 in [{freq[0]:g}, {freq[-1]:g}] Hz")
    return found


def phase_margin(freq, loop_gain) -> float:
    """Smallest phase margin over all unity-gain crossings, in degrees."""
    return min(margin for _, margin in crossovers(freq, loop_gain))


def gain_at(freq, loop_gain, f) -> complex:
    """Loop gain at f, magnitude and unwrapped phase interpolated in log f."""
    freq, gain = _sweep(freq, loop_gain)
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(f"{f:g} Hz is outside the sweep [{freq[0]:g}, {freq[-1]:g}] Hz")
    log_freq = np.log(freq)
    level = np.interp(np.log(f), log_freq, np.log(np.abs(gain)))
    phase = np.interp(np.log(f), log_freq, np.unwrap(np.angle(gain)))
    return complex(np.exp(level + 1j * phase))


def _sweep(freq, loop_gain):
    freq, gain = checks.pair(freq, loop_gain, "frequency", "loop gain", complex)
    checks.increasing(freq, "frequency")
    if freq[0] <= 0:
        raise MeasurementError("frequencies must be positive")
    if np.any(gain == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    return freq, gain
