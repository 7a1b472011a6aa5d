"""Trim code map of the output resistor"""

import math
from numbers import Integral, Real

BASE_UNITS = 140
SEGMENT_UNITS = (16, 8, 4, 2, 1)
NOMINAL_UNITS = 155.5
CODES = 32
CENTER_CODE = 16


def _check(code):
    if isinstance(code, bool) or not isinstance(code, Integral):
        raise ValueError(f"trim code {code!r} is not an integer")
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES - 1}")


def bits(code):
    _check(code)
    return tuple((int(code) >> k) & 1 for k in (4, 3, 2, 1, 0))


def units(code):
    # add the segments whose switch is open
    return BASE_UNITS + sum(segment for segment, bit in zip(SEGMENT_UNITS, bits(code)) if not bit)


def _mirrored_units(code):
    return BASE_UNITS + sum(segment for segment, bit in zip(SEGMENT_UNITS, bits(code)) if bit)


def scale(code):
    return units(code) / NOMINAL_UNITS


def predict(v_ref_code, ref_code, code):
    return v_ref_code * units(code) / units(ref_code)


def nearer(target, candidates):
    if not candidates:
        raise ValueError("no candidate codes")

    best_code = None
    best_distance = math.inf
    for code in sorted(candidates):
        vref = candidates[code]
        if not math.isfinite(vref):
            raise ValueError(f"VREF at code {code} is {vref}")
        distance = abs(vref - target)

        # Count distances within rounding of each other as a tie, so an exact
        # half step goes to the lower code every time.
        if distance < best_distance - 1e-12 * abs(target):
            best_code, best_distance = code, distance
    return best_code


def code_for_target(v_at_16, target=0.6, direction=-1):
    if direction not in (-1, +1):
        raise ValueError(f"direction {direction!r} is not -1 or +1")
    for name, value in (("v_at_16", v_at_16), ("target", target)):
        if not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r} is not a positive voltage")

    # predict every code from the map of this direction
    map_units = units if direction == -1 else _mirrored_units
    reference = map_units(CENTER_CODE)
    candidates = {code: v_at_16 * map_units(code) / reference for code in range(CODES)}

    return nearer(target, candidates)


def neighbour(code, v_center, step, target=0.6):
    """The code next to `code` on the side where the linear prediction misses the target"""
    _check(code)
    direction = 1 if step > 0 else -1
    predicted = v_center + (code - CENTER_CODE) * step
    candidate = code + (direction if predicted < target else -direction)
    return candidate if 0 <= candidate < CODES else None
