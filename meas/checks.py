"""Input checks shared by the measurements."""

import numpy as np

from .errors import MeasurementError


def vector(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-D sequence")
    if not np.isfinite(array).all():
        raise MeasurementError(f"{name} holds NaN or inf")
    return array


def pair(x, y, x_name, y_name, y_dtype=float):
    x = vector(x, x_name)
    y = vector(y, y_name, y_dtype)
    if x.size != y.size:
        raise MeasurementError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    return x, y


def increasing(x, name):
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return x


def finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return value
