"""Trim code whose peaking time is closest to a target."""

import math

from .errors import MeasurementError


def search_code(tp_of_code, target, codes=range(8)) -> tuple[int, float, dict]:
    """Bisect for the first code at or above target and keep the closer of it and the code below.

    Peaking time must rise with code. Each code is simulated at most once, and ties go to the lower code.
    """
    codes = sorted(codes)
    if not codes or len(set(codes)) != len(codes):
        raise MeasurementError(f"codes must be distinct and non-empty: {codes}")
    evaluated = {}

    def peaking(position):
        code = codes[position]
        if code not in evaluated:
            value = float(tp_of_code(code))
            if not math.isfinite(value):
                raise MeasurementError(f"peaking time of code {code} is {value}")
            evaluated[code] = value
        return evaluated[code]

    # first position at or above target
    low, high = 0, len(codes) - 1
    while low < high:
        middle = (low + high) // 2
        if peaking(middle) >= target:
            high = middle
        else:
            low = middle + 1

    # the code just below low was evaluated by the bisection
    peaking(low)
    code = min(evaluated, key=lambda seen: (abs(evaluated[seen] - target), seen))
    return code, evaluated[code], dict(evaluated)
