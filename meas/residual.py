"""Residual of a pulse a fixed delay after its peak."""

from .errors import MeasurementError
from .pulse import find_peak, record, value_at


def residual_pct(t, v, t0, delay=3e-6, polarity=+1) -> float:
    """|v(t_peak + delay) - idle| in percent of the amplitude, whatever the sign of the tail."""
    t, v = record(t, v)
    pulse = find_peak(t, v, t0, polarity)
    t_query = pulse.t_peak + delay
    if t_query > t[-1]:
        raise MeasurementError(f"record ends at {t[-1]:g} s, before t_peak + delay = {t_query:g} s")
    return abs(value_at(t, v, t_query) - pulse.idle) / abs(pulse.amplitude) * 100
