"""Supply and reference rejection from a small-signal sweep."""

from dataclasses import dataclass

import numpy as np

from . import checks, spice
from .errors import MeasurementError

BAND = (10e3, 30e6)
SPAN_TOLERANCE = 1e-6


def db(gain) -> float:
    return float(20 * np.log10(gain))


@dataclass(frozen=True)
class Worst:
    freq: float
    gain: float

    @property
    def gain_db(self):
        return db(self.gain)

    @property
    def rejection_db(self):
        return -self.gain_db


def worst(freq, ratio, band=BAND) -> Worst:
    """The largest |ratio| over the band, at a swept point."""
    freq, magnitude = _sweep(freq, ratio, band)
    inside = (freq >= band[0] * (1 - SPAN_TOLERANCE)) & (freq <= band[1] * (1 + SPAN_TOLERANCE))
    index = np.flatnonzero(inside)[int(np.argmax(magnitude[inside]))]
    return Worst(float(freq[index]), float(magnitude[index]))


def gain_at(freq, ratio, at) -> float:
    """|ratio| at a frequency inside the sweep, interpolated in log f and log |ratio|."""
    freq, magnitude = _sweep(freq, ratio, (at, at))
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(magnitude))))


def fc_per_mv(gain, conversion_mv_fc) -> float:
    """Charge that 1 mV of ripple reads as, given |out/ripple| and the conversion gain."""
    conversion = checks.finite(conversion_mv_fc, "conversion gain")
    if conversion <= 0:
        raise MeasurementError(f"conversion gain of {conversion:g} mV/fC is not positive")
    return checks.finite(gain, "gain") / conversion


def read(path, column=0, columns=2):
    """Frequency and one complex ratio of a wrdata table (one scale, then `columns` complex vectors)."""
    if not 0 <= column < columns:
        raise MeasurementError(f"{path}: no column {column} of {columns}")
    table = spice.read_wrdata(path, 1 + 2 * columns)
    return table[:, 0], table[:, 2 * column + 1] + 1j * table[:, 2 * column + 2]


def _sweep(freq, ratio, band):
    freq, ratio = checks.pair(freq, ratio, "frequency", "ratio", complex)
    checks.increasing(freq, "frequency")
    if freq[0] > band[0] * (1 + SPAN_TOLERANCE) or freq[-1] < band[1] * (1 - SPAN_TOLERANCE):
        raise MeasurementError(f"sweep {freq[0]:g} Hz to {freq[-1]:g} Hz does not cover {band[0]:g} Hz to {band[1]:g} Hz")
    magnitude = np.abs(ratio)
    if np.any(magnitude <= 0):
        raise MeasurementError("ratio is zero at some frequency")
    return freq, magnitude
