"""Recovery of the channel from a charge far above its range, against a run without charge."""

from dataclasses import dataclass

import numpy as np

from . import checks
from .errors import MeasurementError

# the stretch at the end of a record that must lie wholly inside the band
SETTLED_SHARE = 0.2


@dataclass(frozen=True)
class Recovery:
    excursion: float   # V, the output's largest distance from the run without charge
    time: float        # s after the charge starts, from which the output stays within the band
    end: dict          # net -> V, largest distance from the run without charge over the last stretch


def recovery_time(t, difference, onset: float, tolerance: float) -> float:
    """Time after onset from which the difference stays within tolerance; a difference still
    outside the band at the end of the record is a channel that did not recover."""
    t, difference = checks.pair(t, difference, "time", "difference")
    t = checks.increasing(t, "time")
    onset = checks.finite(onset, "onset")
    if not tolerance > 0:
        raise MeasurementError("the tolerance must be positive")
    if not t[0] < onset < t[-1]:
        raise MeasurementError(f"the charge at {onset:g} s is outside the record")
    outside = np.flatnonzero((np.abs(difference) > tolerance) & (t >= onset))
    if outside.size == 0:
        raise MeasurementError(f"the output never left the {tolerance * 1e3:g} mV band: no charge arrived")
    last = int(outside[-1])
    if last == t.size - 1:
        raise MeasurementError(f"the output is still {difference[-1] * 1e3:.3g} mV from its idle run at the end "
                               f"of the record ({t[-1]:g} s): it did not recover")
    edge = np.sign(difference[last]) * tolerance
    step = difference[last + 1] - difference[last]
    fraction = (edge - difference[last]) / step if step != 0 else 1.0
    return float(t[last] + np.clip(fraction, 0.0, 1.0) * (t[last + 1] - t[last]) - onset)


def recovery(t, nets: dict, quiet: dict, onset: float, tolerance: float, output="out") -> Recovery:
    """The output's recovery time and each net's distance from the run without charge over the
    last SETTLED_SHARE of the record, which must be within tolerance for every net: a net left
    away from its idle level is a stuck state. nets and quiet map net names to waveforms on t."""
    t = checks.increasing(checks.vector(t, "time"), "time")
    if output not in nets or set(nets) != set(quiet):
        raise MeasurementError(f"the charged and quiet runs must both hold {output} and the same nets")
    difference = {}
    for name in nets:
        charged, idle = checks.pair(nets[name], quiet[name], f"{name} charged", f"{name} quiet")
        if charged.size != t.size:
            raise MeasurementError(f"{name} has {charged.size} points for {t.size} times")
        difference[name] = charged - idle
    time = recovery_time(t, difference[output], onset, tolerance)
    last = t >= t[-1] - SETTLED_SHARE * (t[-1] - t[0])
    end = {name: float(np.max(np.abs(d[last]))) for name, d in difference.items()}
    stuck = [f"{name} {value * 1e3:.3g} mV" for name, value in end.items() if value > tolerance]
    if stuck:
        raise MeasurementError(f"stuck state: over the last {SETTLED_SHARE:.0%} of the record "
                               f"{', '.join(stuck)} from the run without charge")
    return Recovery(float(np.max(np.abs(difference[output]))), time, end)
