"""Successive-approximation search of the trim code, as the wake-up logic runs it."""

import math
import numbers

CODES = 32
BITS = 5
TARGET = 266.7
THRESHOLD = 267
WINDOW = 1e-6
# frequency ratio of adjacent codes near the target at tt, for the guesses of bracket() only
STEP_RATIO = 1.016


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

    def at(code):
        return _checked(count(code), f"count at code {code}")

    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        visited.append(trial)
        if at(trial) < THRESHOLD:
            code = trial
    if code < CODES - 1:
        visited.append(code + 1)
    code = _nearer(code, at)
    return code, code in (0, CODES - 1), visited


def _nearer(code, at):
    """The sixth step: code + 1 where its count at(code + 1) lies nearer TARGET than code's."""
    if code < CODES - 1 and abs(at(code + 1) - TARGET) < abs(at(code) - TARGET):
        return code + 1
    return code


def bracket(count, first=16):
    """Return (code, saturated, visited) for count(code), with the code that search() reaches on
    any table whose count does not fall as the code rises, from fewer counts.

    The codes on either side of the threshold decide every step of search() on such a table, so
    each count goes to the code that the counts so far put next to the threshold. Every code
    counted lies between the nearest codes known on either side, so the pair closes in at most
    32 counts; on a table with a fall it can close on another pair than search() would.
    """
    counts, visited = {}, []

    def at(code):
        if code not in counts:
            visited.append(code)
            counts[code] = _checked(count(code), f"count at code {code}")
        return counts[code]

    code = first
    while True:
        at(code)
        below = max((other for other, value in counts.items() if value < THRESHOLD), default=-1)
        above = min((other for other, value in counts.items() if value >= THRESHOLD), default=CODES)
        if below == CODES - 1 or above == below + 1 or above <= 1:
            code = max(below, 0)
            break
        code = min(max(math.floor(_crossing(counts, below, above)), below + 1), above - 1)

    code = _nearer(code, at)
    return code, code in (0, CODES - 1), visited


def _crossing(counts, below, above):
    """Code at which the count would reach the threshold, taking the count as growing by a fixed
    ratio a code: between the nearest counts on either side, else through the two counts nearest
    the threshold on one side, or from a single count and STEP_RATIO."""
    if below >= 0 and above < CODES and counts[below] > 0:
        low, high = math.log(counts[below]), math.log(counts[above])
        return below + (above - below) * (math.log(THRESHOLD) - low) / (high - low)
    side = sorted(counts, reverse=below >= 0)[:2]
    if any(counts[code] <= 0 for code in side):
        return CODES - 1
    if len(side) == 2 and counts[side[0]] != counts[side[1]]:
        slope = (math.log(counts[side[0]]) - math.log(counts[side[1]])) / (side[0] - side[1])
        if slope > 0:
            return side[0] + math.log(THRESHOLD / counts[side[0]]) / slope
    return side[0] + math.log(THRESHOLD / counts[side[0]]) / math.log(STEP_RATIO)


def search_table(frequencies):
    table = counts(frequencies)
    return search(table.__getitem__)
