import pytest

from bulwark.decode import DecodeError, decode

# the reset pattern, as typed from the ring schematic: N0 and N1 low, then alternating from N2 high
RESET = [0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1]

# times in LSB after START: transition j moves node j mod 15 at j - 0.5, and pair (k, k + 1)
# crosses at the whole LSB between its two transitions. N1 first rises at transition 1 and N0 at
# transition 15, so counter B counts at 0.5 + 30 m and counter A at 14.5 + 30 m.
FIRST_EDGE_B, FIRST_EDGE_A = 0.5, 14.5

# where the counters stopped, in LSB from the sample: at it, and up to 4 LSB before it
FREEZES = (0.0, -1.5, -3.0, -4.0)


def ring_word(crossings, sampled_at, freeze):
    """What the macro holds, from a model of the ring written here: sampler k flips at each
    crossing of its pair (crossing c is of pair c mod 15), and the counters run on until the freeze."""
    word = list(RESET)
    for crossing in range(1, crossings + 1):
        word[crossing % 15] ^= 1
    stop = crossings + sampled_at + freeze

    def counted(first):
        return sum(1 for m in range(crossings // 30 + 2) if first + 30 * m < stop)
    return word, counted(FIRST_EDGE_A) % 1024, counted(FIRST_EDGE_B) % 1024


@pytest.mark.parametrize("freeze", FREEZES)
@pytest.mark.parametrize("periods", (0, 1, 7, 511, 1022))
def test_every_phase_next_to_both_counter_edges(periods, freeze):
    for phase in range(30):
        crossings = periods * 30 + phase
        for sampled_at in (0.01, 0.5, 0.99):
            assert decode(*ring_word(crossings, sampled_at, freeze), 0) == crossings


# phase words typed by hand: after p crossings, samplers 1 to p (mod 15) have flipped from RESET
WORDS = {
    0: "001010101010101",
    1: "011010101010101",
    2: "010010101010101",
    8: "010101010010101",
    5: "010101101010101",
    14: "010101010101010",
    15: "110101010101010",
    16: "100101010101010",
    20: "101010010101010",
    29: "101010101010101",
}


def bits(text):
    return [int(character) for character in text]


@pytest.mark.parametrize("phase, ca, cb, code", [
    (0, 5, 5, 150), (0, 5, 6, 150),
    (1, 0, 1, 1), (2, 0, 1, 2),
    (8, 3, 4, 98), (14, 3, 4, 104), (14, 4, 4, 104),
    (15, 4, 4, 105), (16, 6, 6, 166), (29, 6, 6, 179),
    (8, 1022, 1023, 30668),
])
def test_hand_typed_words(phase, ca, cb, code):
    assert decode(bits(WORDS[phase]), ca, cb, 0) == code


def test_bit_lists_are_read_least_significant_first():
    six = [0, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert decode(bits(WORDS[16]), six, six, 0) == 166
    assert decode(bits(WORDS[16]), six[::-1], six[::-1], 0) == 30 * 383 + 16


def test_a_wrapped_counter_b_still_decodes():
    # 1023 periods and 5 crossings: counter B has wrapped to 0, counter A reads 1023
    assert decode(bits(WORDS[5]), 1023, 0, 0) == 1023 * 30 + 5


def test_a_count_that_needs_counter_a_to_wrap_without_ovf_is_refused():
    # 1023 periods and 20 or 29 crossings: both counters have wrapped, so OVF must be set
    with pytest.raises(DecodeError, match="wrapped"):
        decode(bits(WORDS[20]), 0, 0, 0)
    with pytest.raises(DecodeError, match="wrapped"):
        decode(bits(WORDS[29]), 0, 0, 0)


def test_two_fronts_are_refused():
    with pytest.raises(DecodeError, match="no phase word"):
        decode(bits("010101010011101"), 1, 1, 0)


def test_counters_that_disagree_are_refused():
    for ca, cb in ((7, 6), (4, 6), (6, 9)):
        with pytest.raises(DecodeError, match="disagrees"):
            decode(bits(WORDS[16]), ca, cb, 0)


def test_overflow_is_refused():
    with pytest.raises(DecodeError, match="OVF is set"):
        decode(bits(WORDS[16]), 6, 6, 1)


@pytest.mark.parametrize("ph, ca, cb, ovf", [
    (bits(WORDS[1])[:14], 0, 1, 0),
    (bits(WORDS[1]) + [0], 0, 1, 0),
    (bits(WORDS[1]), [0] * 9, 1, 0),
    (bits(WORDS[1]), 0, [1] + [0] * 10, 0),
    (bits(WORDS[1]), 1024, 1, 0),
    (bits(WORDS[1]), 0, -1, 0),
    (bits(WORDS[1]), [0] * 9 + [2], 1, 0),
    (0b011010101010101, 0, 1, 0),
    ("011010101010101", 0, 1, 0),
    (None, 0, 1, 0),
    (bits(WORDS[1]), None, 1, 0),
    (bits(WORDS[1]), 0, None, 0),
    (bits(WORDS[1]), 0, 1, None),
    (bits(WORDS[1]), 0.0, 1, 0),
    (bits(WORDS[1]), float("nan"), 1, 0),
    (bits(WORDS[1])[:-1] + [1.0], 0, 1, 0),
    (bits(WORDS[1])[:-1] + [float("nan")], 0, 1, 0),
    (bits(WORDS[1])[:-1] + [None], 0, 1, 0),
    (bits(WORDS[1]), 0, 1, 0.5),
    (bits(WORDS[1]), 0, 1, 2),
])
def test_garbled_inputs_are_refused_with_a_named_error(ph, ca, cb, ovf):
    with pytest.raises(DecodeError):
        decode(ph, ca, cb, ovf)


def test_a_too_wide_freeze_window_is_refused():
    with pytest.raises(DecodeError, match="too wide"):
        decode(bits(WORDS[0]), 1, 1, 0, early=-1, late=20)
