"""Errors raised while turning simulator output into figures."""


class SimulationError(RuntimeError):
    """ngspice failed or reported an error in its log."""


class MeasurementError(ValueError):
    """A waveform, spectrum or log cannot give a trustworthy figure."""
