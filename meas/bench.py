"""A charge shot at the channel, less a run without charge."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import pulse, spice
from .errors import MeasurementError

QUIET = 1e-12


@dataclass(frozen=True)
class Shot:
    time: np.ndarray
    signal: np.ndarray
    charge: float
    onset: float
    centroid: float
    idle_mv: float
    pulse: pulse.Pulse

    @property
    def gain_mv_fc(self):
        return self.pulse.amplitude / (self.charge * 1e15) * 1e3


def shot(signal_file: Path, reference_file: Path = None) -> Shot:
    """The channel's answer to one charge.

    signal_file holds time, v(out), v(vref) and the injected current; reference_file,
    where given, holds time, v(out) and v(vref) of the same run without charge.
    Subtracting it removes the idle level and the sampling switch's kick-back.
    """
    loaded = spice.read_wrdata(signal_file, 4)
    quiet = loaded[:, :3] if reference_file is None else spice.read_wrdata(reference_file, 3)
    time, out, current = loaded[:, 0], loaded[:, 1], loaded[:, 3]
    signal = out if reference_file is None else out - np.interp(time, quiet[:, 0], quiet[:, 1])

    onset, centroid, charge = charge_timing(time, current, signal_file)

    # idle over the second half of the time before the charge, after start-up
    before = (quiet[:, 0] < onset) & (quiet[:, 0] > onset / 2)
    idle_mv = float(np.mean(quiet[before, 1] - quiet[before, 2])) * 1e3
    return Shot(time, signal, charge, onset, centroid, idle_mv,
                pulse.find_peak(time, signal, onset, origin=centroid))


def charge_timing(time, current, source="record") -> tuple[float, float, float]:
    """Start, centroid (s) and charge (C) of the injected current.

    Peaking times count from the centroid: for a charge much shorter than the shaping, the
    time from it to the peak is the shaper's impulse-response peaking time.
    """
    flowing = np.flatnonzero(np.abs(current) > QUIET)
    if flowing.size == 0:
        raise MeasurementError(f"{source}: no charge was injected")
    onset = float(time[flowing[0] - 1]) if flowing[0] > 0 else float(time[0])
    charge = float(np.trapezoid(current, time))
    if abs(charge) < 1e-6 * float(np.trapezoid(np.abs(current), time)):
        raise MeasurementError(f"{source}: the injected current has no net charge")
    centroid = float(np.trapezoid(current * time, time)) / charge
    return onset, centroid, charge
