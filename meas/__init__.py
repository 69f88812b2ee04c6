"""Measurements that turn ngspice output into channel figures."""

from .errors import MeasurementError, SimulationError

__all__ = ["MeasurementError", "SimulationError"]
