import random

import pytest

from bulwark.trim import CODES, TARGET, TrimError, bracket, search, search_table


def table(frequency_of_code):
    return [frequency_of_code(code) for code in range(CODES)]


def linear(at_zero, step):
    return table(lambda code: at_zero + step * code)


def test_answer_at_code_zero_saturates():
    code, saturated, _ = search_table(linear(280e6, 3e6))
    assert (code, saturated) == (0, True)


def test_answer_at_code_31_saturates():
    code, saturated, _ = search_table(linear(200e6, 2e6))
    assert (code, saturated) == (31, True)


def test_a_table_that_never_reaches_the_target_saturates_high():
    code, saturated, _ = search_table(table(lambda code: 150e6 + 1e6 * code))
    assert (code, saturated) == (31, True)


@pytest.mark.parametrize("fraction, expected", [(0.3, 12), (0.7, 13)])
def test_between_two_codes_the_nearer_one_wins(fraction, expected):
    # code 12 lies fraction of a step below the target, code 13 the rest above it
    step = 4e6
    frequencies = table(lambda code: TARGET * 1e6 + (code - 12 - fraction) * step)
    code, saturated, visited = search_table(frequencies)
    assert (code, saturated) == (expected, False)
    assert visited == [16, 8, 12, 14, 13, 13]


def test_six_steps_at_most_and_only_five_at_code_31():
    counts = {}

    def count(code):
        counts[code] = counts.get(code, 0) + 1
        return 200 + code
    code, saturated, visited = search(count)
    assert code == 31 and saturated and len(visited) == 5


def test_a_short_table_is_refused():
    with pytest.raises(TrimError, match="not 32"):
        search_table([266.7e6] * 31)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -1.0, "270", True])
def test_a_table_with_a_bad_entry_is_refused_wherever_it_lies(bad):
    for position in (0, 12, 16, 31):
        frequencies = linear(250e6, 1e6)
        frequencies[position] = bad
        with pytest.raises(TrimError, match=f"code {position}"):
            search_table(frequencies)


def test_a_count_that_is_not_a_number_is_refused():
    with pytest.raises(TrimError, match="code 16"):
        search(lambda code: float("nan"))
    with pytest.raises(TrimError):
        search(lambda code: None)
    with pytest.raises(TrimError):
        search_table(None)


def geometric(code_at_target, ratio):
    return table(lambda code: TARGET * 1e6 * ratio ** (code - code_at_target))


def counting(frequencies):
    calls = []

    def count(code):
        calls.append(code)
        return frequencies[code] * 1e-6
    return count, calls


@pytest.mark.parametrize("target_code", [0.2, 3.4, 6.6, 12.5, 19.1, 27.8, 30.9])
@pytest.mark.parametrize("ratio", [1.010, 1.016, 1.025])
def test_bracket_lands_where_the_search_does(target_code, ratio):
    frequencies = geometric(target_code, ratio)
    count, calls = counting(frequencies)
    found = bracket(count)
    assert found[:2] == search_table(frequencies)[:2]
    assert found[2] == calls and len(set(calls)) == len(calls)


def test_bracket_takes_three_counts_from_a_good_guess():
    # tt: code 16 about 17 % fast, the code at the target near 6
    count, calls = counting(geometric(6.3, 1.016))
    code, saturated, _ = bracket(count)
    assert (code, saturated) == (6, False)
    assert calls == [16, 6, 7]


@pytest.mark.parametrize("ratio", [1.006, 1.025, 1.035])
def test_bracket_needs_four_counts_at_most_at_steps_off_its_guess(ratio):
    for tenths in range(1, 300, 7):
        count, calls = counting(geometric(tenths / 10, ratio))
        bracket(count)
        assert len(calls) <= 4, (tenths, calls)


def test_bracket_agrees_on_random_rising_tables():
    generator = random.Random(7)
    for _ in range(400):
        steps = [generator.uniform(0, 8e6) for _ in range(CODES)]
        start = generator.uniform(150e6, 300e6)
        frequencies = [start + sum(steps[:code]) for code in range(CODES)]
        count, calls = counting(frequencies)
        found = bracket(count, first=generator.randrange(CODES))
        assert found[:2] == search_table(frequencies)[:2]
        assert len(calls) <= 8


@pytest.mark.parametrize("bad", [None, float("nan"), -1.0, "270"])
def test_bracket_refuses_a_bad_count_with_its_code(bad):
    with pytest.raises(TrimError, match="code 16"):
        bracket(lambda code: bad)
    # 300 at code 16 sends the second count to code 8
    with pytest.raises(TrimError, match="code 8"):
        bracket(lambda code: 300 if code == 16 else bad)
