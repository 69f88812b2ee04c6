"""Errors raised while turning simulator output into figures."""

import sys


class SimulationError(RuntimeError):
    """ngspice failed or reported an error in its log."""


class MeasurementError(ValueError):
    """A waveform, spectrum or log cannot give a trustworthy figure."""


def command(main) -> None:
    """Run a command-line entry point: its return value is the exit status, and a
    MeasurementError prints its message and exits with status 2."""
    try:
        status = main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
