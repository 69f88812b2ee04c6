"""Cross-talk: a quiet neighbour's output against the hit channel's peak."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import checks, pulse, spice
from .bench import charge_timing
from .errors import MeasurementError

# both runs must start from one operating point; ngspice's transient fallback can leave one elsewhere
SAME_START = 1e-4


@dataclass(frozen=True)
class Crosstalk:
    peak: float
    excursion: float
    t_excursion: float

    @property
    def percent(self):
        return 100 * self.excursion / self.peak


def crosstalk(time, hit, neighbour, onset) -> Crosstalk:
    """Largest magnitude of the neighbour's output after onset, over the hit channel's peak.

    Both waveforms are differences from a run without charge.
    """
    time, hit = pulse.record(time, hit)
    _, neighbour = checks.pair(time, neighbour, "time", "neighbour")
    peak = pulse.find_peak(time, hit, onset).amplitude
    after = time >= onset
    index = int(np.argmax(np.abs(neighbour[after])))
    return Crosstalk(peak, float(np.abs(neighbour[after][index])), float(time[after][index]))


def from_runs(signal_file: Path, quiet_file: Path) -> Crosstalk:
    """Cross-talk from two wrdata tables of the same bench (see waveforms)."""
    return crosstalk(*waveforms(signal_file, quiet_file))


def waveforms(signal_file: Path, quiet_file: Path):
    """Time, the hit channel's and the neighbour's outputs less the quiet run, and the onset.

    signal_file holds time, the hit channel's output, the neighbour's output and the
    injected current; quiet_file holds time and both outputs of the run without charge,
    and each may hold further columns after those.
    """
    signal = _table(signal_file, 4)
    quiet = _table(quiet_file, 3)
    time, current = signal[:, 0], signal[:, 3]
    hit = signal[:, 1] - np.interp(time, quiet[:, 0], quiet[:, 1])
    neighbour = signal[:, 2] - np.interp(time, quiet[:, 0], quiet[:, 2])

    onset, _, _ = charge_timing(time, current, signal_file)
    if quiet[-1, 0] < time[-1] or quiet[0, 0] > onset:
        raise MeasurementError(f"{quiet_file}: the quiet run does not span the charged run")
    before = time < onset
    apart = max(np.abs(hit[before]).max(), np.abs(neighbour[before]).max())
    if apart > SAME_START:
        raise MeasurementError(f"the two runs start {apart * 1e3:.3g} mV apart before the charge: "
                               "one operating point is not the channel's")
    return time, hit, neighbour, onset


def _table(path, least):
    """A wrdata table with at least `least` columns, every row alike."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    first = path.read_text(errors="replace").split("\n", 1)[0].split()
    if len(first) < least:
        raise MeasurementError(f"{path}: {len(first)} columns, expected at least {least}")
    return spice.read_wrdata(path, len(first))
