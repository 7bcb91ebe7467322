"""Successive-approximation search of the trim code, as the wake-up logic runs it."""

import math
import numbers

CODES = 32
BITS = 5
TARGET = 266.7
THRESHOLD = 267
WINDOW = 1e-6


class TrimError(ValueError):
    """A table or count that the search cannot use."""


def _checked(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
        raise TrimError(f"{what} = {value!r} is not a finite, non-negative number")
    return float(value)


def counts(frequencies):
    """Ring periods counted in the 1 us window, from a code-to-frequency table in Hz."""
    if isinstance(frequencies, (str, bytes)) or not hasattr(frequencies, "__len__"):
        raise TrimError(f"the table {frequencies!r} is not a list of frequencies")
    if len(frequencies) != CODES:
        raise TrimError(f"the table has {len(frequencies)} codes, not {CODES}")
    return [_checked(frequency, f"frequency at code {code}") * WINDOW for code, frequency in enumerate(frequencies)]


def search(count):
    """Return (code, saturated, visited) for count(code), the periods counted at a code.

    Five steps from the top bit keep a trial bit while the count is below 267; a sixth
    step keeps code + 1 where its count lies nearer 266.7.
    """
    code, visited = 0, []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        visited.append(trial)
        if _checked(count(trial), f"count at code {trial}") < THRESHOLD:
            code = trial
    if code < CODES - 1:
        visited.append(code + 1)
        if abs(_checked(count(code + 1), f"count at code {code + 1}") - TARGET) < abs(_checked(count(code), f"count at code {code}") - TARGET):
            code += 1
    return code, code in (0, CODES - 1), visited


def search_table(frequencies):
    table = counts(frequencies)
    return search(table.__getitem__)
