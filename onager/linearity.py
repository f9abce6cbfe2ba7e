# ============================================================================
# linearity.py             endpoint INL and DNL from transition levels
# ============================================================================
"""Transition level k is the least imbalance that codes to k or more, for
k = 1 to 1023. The endpoint line runs through the first and last levels, so
gain and offset drop out:

    step   = (T(1023) - T(1)) / 1022
    INL(k) = (T(k) - T(1)) / step - (k - 1)
    DNL(k) = (T(k + 1) - T(k)) / step - 1,   k = 1 to 1022

A code whose DNL is -1 (within the search's resolution) is missing.

The transfer error of level k is its distance from the level of an ideal
comparator on the same DAC, in ideal steps, with gain and offset left in:

    e(k) = (T(k) - T_ideal(k)) / step_ideal
"""

import math

from onager import dac

MISSING_DNL = -0.99


def read_levels(text, source="the transition file"):
    """Levels in fF by code, from lines 'code level_ff'."""
    levels = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            code, level = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise ValueError(f"{source} line {number} is not 'code level': {line!r}")
        if len(words) != 2 or not math.isfinite(level):
            raise ValueError(f"{source} line {number} is not 'code level': {line!r}")
        if not 1 <= code < dac.CODES:
            raise ValueError(f"{source} line {number} names code {code}")
        if code in levels:
            raise ValueError(f"{source} gives code {code} twice")
        levels[code] = level
    missing = [code for code in range(1, dac.CODES) if code not in levels]
    if missing:
        raise ValueError(f"{source} lacks {len(missing)} levels, the first for code {missing[0]}")
    return [levels[code] for code in range(1, dac.CODES)]


def endpoint(levels):
    """Step, INL and DNL in LSB; index 0 is code 1."""
    if len(levels) != dac.CODES - 1:
        raise ValueError(f"expected {dac.CODES - 1} levels, got {len(levels)}")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not step > 0:
        raise ValueError("the last transition lies below the first")
    inl = [(level - levels[0]) / step - index for index, level in enumerate(levels)]
    dnl = [(upper - lower) / step - 1.0 for lower, upper in zip(levels, levels[1:])]
    return step, inl, dnl


def missing_codes(dnl):
    """Codes that no imbalance reaches."""
    return [index + 1 for index, value in enumerate(dnl) if value <= MISSING_DNL]


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def transfer_errors(levels, ideal, step):
    """e(k) in LSB; index 0 is code 1."""
    for name, values in (("model", levels), ("ideal", ideal)):
        if len(values) != dac.CODES - 1:
            raise ValueError(f"expected {dac.CODES - 1} {name} levels, got {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"the {name} levels are not all finite")
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"the ideal step {step!r} is not a positive number")
    return [(level - expected) / step for level, expected in zip(levels, ideal)]


def error_extremes(errors, codes=None):
    """The largest |e|, the most positive and the most negative e, each as
    (code, e); codes limits the search, and index 0 of errors is code 1."""
    if codes is None:
        codes = range(1, len(errors) + 1)
    pairs = [(code, errors[code - 1]) for code in codes]
    if not pairs:
        raise ValueError("no codes to search")
    return {"worst": max(pairs, key=lambda pair: abs(pair[1])),
            "positive": max(pairs, key=lambda pair: pair[1]),
            "negative": min(pairs, key=lambda pair: pair[1])}
