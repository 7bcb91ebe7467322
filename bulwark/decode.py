"""Merge the phase word and the two counts into a code of 125 ps steps."""

import math
import numbers

STAGES = 15
PHASES = 2 * STAGES
WIDTH = 10
MODULUS = 1 << WIDTH

# reset pattern of the ring nodes: N0 and N1 low, then alternating
RESET = tuple(0 if k in (0, 1) else (k + 1) % 2 for k in range(STAGES))

# counter clock edges in crossing units: CKB follows N1 rising (transition 1),
# CKA follows N0 rising (transition 15); a transition lies half a crossing early
EDGE_B = 0.5
EDGE_A = 14.5

# freeze window, in LSB from the sampled crossing: a counter edge in it may or may not have
# been counted. CEN cuts the counters from the SCK line about 3 LSB before the samplers take
# their sample at tt and ss, with a margin on either side.
FREEZE_EARLY = -4.5
FREEZE_LATE = 0.5


class DecodeError(ValueError):
    """A word that no conversion can produce."""


def phase_word(crossings):
    """PH[0..14] after the given number of pair crossings (sampler k flips at crossings k mod 15)."""
    word = list(RESET)
    for index in range(1, crossings % PHASES + 1):
        word[index % STAGES] ^= 1
    return tuple(word)


WORDS = {phase_word(p): p for p in range(PHASES)}


def edges_before(position, first_edge):
    """Counter edges at first_edge + 30 m (m >= 0) that lie before the position."""
    return max(0, math.ceil((position - first_edge) / PHASES))


def count_range(crossings, first_edge, early=FREEZE_EARLY, late=FREEZE_LATE):
    """Least and greatest count that a counter can hold when the samplers saw this many crossings."""
    return edges_before(crossings + early, first_edge), edges_before(crossings + 1 + late, first_edge)


def _is_bit(value):
    return isinstance(value, numbers.Integral) and value in (0, 1)


def _bit_list(value, width, name):
    if isinstance(value, (str, bytes)) or not hasattr(value, "__iter__"):
        raise DecodeError(f"{name} = {value!r} is not a list of bits")
    bits = list(value)
    if len(bits) != width:
        raise DecodeError(f"{name} has {len(bits)} bits, not {width}")
    if not all(_is_bit(bit) for bit in bits):
        raise DecodeError(f"{name} holds a bit that is not an integer 0 or 1")
    return [int(bit) for bit in bits]


def _bits(value, width, name):
    if isinstance(value, numbers.Integral) and not isinstance(value, bool):
        if not 0 <= value < 1 << width:
            raise DecodeError(f"{name} = {value} does not fit {width} bits")
        return int(value)
    return sum(bit << index for index, bit in enumerate(_bit_list(value, width, name)))


def decode(ph, ca, cb, ovf, early=FREEZE_EARLY, late=FREEZE_LATE):
    """Code = 30 N + p. PH[0] first; CA and CB as integers or bit lists with bit 0 first."""
    if not _is_bit(ovf):
        raise DecodeError(f"OVF = {ovf!r} is not an integer 0 or 1")
    if ovf:
        raise DecodeError("OVF is set: the interval is beyond the range")
    word = tuple(_bit_list(ph, STAGES, "PH"))
    count_a, count_b = _bits(ca, WIDTH, "CA"), _bits(cb, WIDTH, "CB")
    if word not in WORDS:
        fronts = sum(word[k] != word[k - 1] for k in range(STAGES))
        raise DecodeError(f"PH = {''.join(map(str, word))} is no phase word ({fronts} fronts)")
    phase = WORDS[word]

    # take N from the counter whose edges lie away from this phase
    counters = {"A": (count_a, EDGE_A), "B": (count_b, EDGE_B)}
    steady = [name for name, (_, edge) in counters.items() if len(set(count_range(phase, edge, early, late))) == 1]
    if not steady:
        raise DecodeError(f"freeze window {late - early + 1:g} LSB is too wide for phase {phase}")
    centre = phase + (early + late + 1) / 2
    chosen = max(steady, key=lambda name: abs((centre - counters[name][1] + PHASES / 2) % PHASES - PHASES / 2))
    count, edge = counters[chosen]
    periods = (count - edges_before(phase + early, edge)) % MODULUS
    code = PHASES * periods + phase

    # the other counter must be old or new within the freeze window
    other = "B" if chosen == "A" else "A"
    other_count, other_edge = counters[other]
    low, high = count_range(code, other_edge, early, late)
    if (other_count - low) % MODULUS > high - low:
        raise DecodeError(f"C{other} = {other_count} disagrees with C{chosen} = {count} at phase {phase}")

    # counter A wrapping sets OVF, so a code that needs the wrap is garbled
    low_a, _ = count_range(code, EDGE_A, early, late)
    if low_a + (count_a - low_a) % MODULUS >= MODULUS:
        raise DecodeError(f"code {code} needs counter A to have wrapped, but OVF is clear")
    return code
