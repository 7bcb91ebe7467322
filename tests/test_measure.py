import numpy
import pytest

from bulwark.measure import (MeasureError, dnl, elapsed, flip_point, frequency_error, level_crossings, line_sensitivity,
                             line_weighted_frequency, linearity, logic_level, mean_current, mean_power, pair_crossings,
                             ring_crossings, ring_frequency, settle_time, settle_to, settle_within, word_error)

VDD = 1.8
LSB = 125e-12
TIME = numpy.arange(0, 20e-9, 1e-12)


def edge(time, at, rising, slew=100e-12):
    """A logic edge of the given 10-90 % slew, centred at the given time."""
    ramp = numpy.clip((time - at) / (slew / 0.8) + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def ring_nodes(time, start, stage=LSB, stages=15):
    """Ideal ring from the reset pattern: transition j moves node j mod 15 at start + j stages."""
    levels = [0, 0] + [(k + 1) % 2 for k in range(2, stages)]
    nodes = [numpy.full_like(time, VDD * level, dtype=float) for level in levels]
    for j in range(1, int((time[-1] - start) / stage) + 2):
        k = j % stages
        rising = levels[k] == 0
        levels[k] ^= 1
        at = start + j * stage
        moving = edge(time, at, rising)
        nodes[k] = numpy.where(time < at - stage / 2, nodes[k], moving)
    return nodes


def test_level_crossings_know_rising_from_falling():
    signal = edge(TIME, 3e-9, True) * (TIME < 6e-9) + edge(TIME, 6e-9, False) * (TIME >= 6e-9)
    assert level_crossings(TIME, signal, VDD / 2) == pytest.approx([3e-9], abs=1e-12)
    assert level_crossings(TIME, signal, VDD / 2, rising=False) == pytest.approx([6e-9], abs=1e-12)


def test_pair_crossing_lies_midway_between_two_edges():
    first, second = edge(TIME, 2e-9, True), edge(TIME, 2e-9 + LSB, False)
    assert pair_crossings(TIME, first, second, 0.2 * VDD) == pytest.approx([2e-9 + LSB / 2], abs=1e-12)


def test_a_pair_that_starts_equal_is_not_counted_until_apart():
    first = numpy.zeros_like(TIME)
    second = edge(TIME, 1e-9, True)
    assert len(pair_crossings(TIME, first, second, 0.2 * VDD)) == 0


def test_ring_crossings_fall_half_a_stage_after_each_transition():
    nodes = ring_nodes(TIME, 1e-9)
    crossings = ring_crossings(TIME, nodes, 0.2 * VDD)
    expected = 1e-9 + (numpy.arange(1, 60) + 0.5) * LSB
    assert crossings[:59] == pytest.approx(expected, abs=1e-12)
    assert elapsed(crossings, 0, 1e-9 + 10.2 * LSB) == 9
    assert elapsed(crossings, 0, 1e-9 + 10.7 * LSB) == 10


def test_word_error_takes_the_worst_in_either_order():
    assert word_error([10, 52, 100], [10, 50, 101]) == 2
    assert word_error([100, 52, 10], [101, 50, 10]) == 2
    assert word_error([7], [10]) == 3
    with pytest.raises(MeasureError):
        word_error([1, 2], [1])
    with pytest.raises(MeasureError):
        word_error([], [])


def test_linearity_of_an_ideal_line_is_zero():
    intervals = (20e-9, 57.3e-9, 180e-9)
    codes = [t / LSB + 3 for t in intervals]
    inl, gain, offset = linearity(intervals, codes)
    assert inl == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0, abs=1e-9)
    assert offset == pytest.approx(3)


def test_linearity_knows_the_sign_of_gain_and_inl():
    intervals = (20e-9, 57.3e-9, 180e-9)
    codes = [1.1 * t / LSB for t in intervals]
    codes[1] -= 1.2
    inl, gain, offset = linearity(intervals, codes)
    assert inl == pytest.approx(1.2)
    assert gain == pytest.approx(10)
    assert offset == pytest.approx(0, abs=1e-9)
    _, slow, _ = linearity(intervals, [0.5 * t / LSB for t in intervals])
    assert slow == pytest.approx(-50)
    with pytest.raises(MeasureError):
        linearity((57.3e-9, 20e-9, 180e-9), codes)
    with pytest.raises(MeasureError):
        linearity(intervals, codes[:2])


def test_dnl_finds_the_worst_step_in_either_order():
    period = 30 * LSB
    times = numpy.arange(30) * LSB
    assert dnl(times, period) == pytest.approx(0, abs=1e-9)
    wide = times.copy()
    wide[5:] += 0.3 * LSB
    wide[20:] -= 0.3 * LSB
    assert dnl(wide, period) == pytest.approx(0.3)
    assert dnl(wide[::-1], period) == pytest.approx(0.3)
    narrow = times.copy()
    narrow[12] -= 0.45 * LSB
    assert dnl(narrow, period) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        dnl(times, 10 * LSB)
    with pytest.raises(MeasureError):
        dnl([1e-9], period)


def test_settle_time_of_an_exponential_approach():
    # period = 3.75 ns (1 + 0.2 exp(-t / 30 ns)): within 1 % once 0.2 exp(-t / 30 ns) < 0.01, at 89.9 ns
    edges, time = [0.0], 0.0
    while time < 1e-6:
        time += 3.75e-9 * (1 + 0.2 * numpy.exp(-time / 30e-9))
        edges.append(time)
    settle = settle_time(edges, 0.0)
    assert 86e-9 < settle < 95e-9
    assert settle_time(numpy.array(edges) + 20e-9, 20e-9) == pytest.approx(settle)


def test_settle_time_refuses_a_ring_still_moving_at_the_end():
    edges = numpy.cumsum(3.75e-9 * (1 + 0.3 * numpy.linspace(1, 0, 300)))
    with pytest.raises(MeasureError):
        settle_time(edges, 0.0)
    with pytest.raises(MeasureError):
        settle_time([0, 1e-9], 0.0)


def test_mean_power_adds_the_reference_and_averages_only_the_window():
    time = numpy.linspace(0, 100e-9, 1001)
    current = numpy.where(time < 50e-9, -200e-6, -100e-6)
    reference = numpy.full_like(time, 10e-6)
    assert mean_power(time, current, reference, VDD, 60e-9, 90e-9) == pytest.approx((100e-6 + 10e-6) * VDD, rel=1e-6)
    assert mean_power(time, current, reference, VDD, 0, 100e-9) == pytest.approx((150e-6 + 10e-6) * VDD, rel=1e-3)
    assert mean_power(time, current, 2 * reference, VDD, 60e-9, 90e-9) == pytest.approx((100e-6 + 20e-6) * VDD, rel=1e-6)
    with pytest.raises(MeasureError):
        mean_power(time, current, reference, VDD, 60e-9, 200e-9)
    with pytest.raises(MeasureError):
        mean_power(time, current[:-1], reference, VDD, 10e-9, 20e-9)
    with pytest.raises(MeasureError):
        mean_power(time, numpy.where(time > 5e-8, numpy.nan, current), reference, VDD, 10e-9, 20e-9)
    with pytest.raises(MeasureError):
        mean_power(time, current, None, VDD, 10e-9, 20e-9)


def test_mean_current_of_a_step():
    time = numpy.linspace(0, 300e-9, 3001)
    current = numpy.where(time < 100e-9, -5e-6, -1e-6)
    assert mean_current(time, current, 200e-9, 300e-9) == pytest.approx(1e-6)
    assert mean_current(time, current, 50e-9, 150e-9) == pytest.approx(3e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        mean_current(time, current, 250e-9, 400e-9)


def test_flip_point_lies_between_the_steps_around_the_flip():
    steps = numpy.arange(-30, 31) * 1e-3
    decisions = steps > 4.2e-3
    assert flip_point(steps, decisions) == pytest.approx(4.5e-3)
    assert flip_point(steps[::-1], decisions[::-1]) == pytest.approx(4.5e-3)
    negative = steps > -7.6e-3
    assert flip_point(steps, negative) == pytest.approx(-7.5e-3)


def test_flip_point_refuses_no_flip_two_flips_or_a_falling_flip():
    steps = numpy.arange(-5, 6) * 1e-3
    with pytest.raises(MeasureError):
        flip_point(steps, steps > 1)
    with pytest.raises(MeasureError):
        flip_point(steps, (steps > 0) ^ (steps > 3e-3))
    with pytest.raises(MeasureError):
        flip_point(steps, steps < 0)
    with pytest.raises(MeasureError):
        flip_point(steps, (steps > 0)[:-1])


def square(time, period, first_rise):
    phase = numpy.mod(time - first_rise, period) / period
    return numpy.where((time >= first_rise) & (phase < 0.5), VDD, 0.0) * 1.0


def test_ring_frequency_of_a_known_square_wave():
    time = numpy.arange(0, 60e-9, 1e-12)
    node = edge(time, 0, True) * 0
    period = 3.75e-9
    for k in range(15):
        node = numpy.maximum(node, edge(time, 2e-9 + k * period, True) - edge(time, 2e-9 + (k + 0.5) * period, True))
    frequency = ring_frequency(time, node, VDD, 5e-9, 4)
    assert frequency == pytest.approx(1 / period, rel=1e-4)
    assert ring_frequency(time, node, VDD, 0, 8) == pytest.approx(1 / period, rel=1e-4)
    with pytest.raises(MeasureError, match="needed"):
        ring_frequency(time, node, VDD, 50e-9, 8)
    with pytest.raises(MeasureError):
        ring_frequency(time, node, VDD, 0, 0)
    with pytest.raises(MeasureError):
        ring_frequency(time, numpy.where(time > 30e-9, numpy.nan, node), VDD, 0, 4)


def test_logic_levels_and_the_band_between_them():
    assert logic_level("PH3", 0.1, VDD) == 0
    assert logic_level("PH3", 1.7, VDD) == 1
    assert logic_level("PH3", 0.35, VDD) == 0 and logic_level("PH3", 1.45, VDD) == 1
    for middle in (0.37, 0.9, 1.43):
        with pytest.raises(MeasureError, match="CA7"):
            logic_level("CA7", middle, VDD)
    for garbled in (float("nan"), None, "1"):
        with pytest.raises(MeasureError):
            logic_level("OVF", garbled, VDD)


def test_settle_to_a_given_final_frequency():
    # period = 3.75 ns (1 + 0.2 exp(-t / 30 ns)): within 1 % once 0.2 exp(-t / 30 ns) < 0.01, at 89.9 ns
    edges, time = [0.0], 0.0
    while time < 400e-9:
        time += 3.75e-9 * (1 + 0.2 * numpy.exp(-time / 30e-9))
        edges.append(time)
    settle = settle_to(edges, 0.0, 1 / 3.75e-9)
    assert 86e-9 < settle < 95e-9
    assert settle_to(numpy.array(edges) + 20e-9, 20e-9, 1 / 3.75e-9) == pytest.approx(settle)
    # a final frequency 2 % off is never reached
    with pytest.raises(MeasureError, match="still"):
        settle_to(edges, 0.0, 1.02 / 3.75e-9)
    with pytest.raises(MeasureError):
        settle_to(edges[:4], 0.0, 1 / 3.75e-9)
    with pytest.raises(MeasureError):
        settle_to(edges, 0.0, float("nan"))
    with pytest.raises(MeasureError):
        settle_to(edges[::-1], 0.0, 1 / 3.75e-9)


def test_line_weighted_frequency_moves_with_the_lines():
    low = (260e6, (0.600, 1.100))
    high = (266e6, (0.610, 1.090))
    assert line_weighted_frequency(262e6, (0.600, 1.100), (0.605, 1.095), low, high) == pytest.approx(265e6)
    assert line_weighted_frequency(262e6, (0.605, 1.095), (0.600, 1.100), low, high) == pytest.approx(259e6)
    assert line_weighted_frequency(262e6, (0.600, 1.100), (0.605, 1.100), low, high) == pytest.approx(263.5e6)
    assert line_weighted_frequency(262e6, (0.600, 1.100), (0.605, 1.100), high, low) == pytest.approx(263.5e6)
    with pytest.raises(MeasureError):
        line_weighted_frequency(262e6, (0.600, 1.100), (0.605,), low, high)
    with pytest.raises(MeasureError):
        line_weighted_frequency(262e6, (0.600, float("nan")), (0.605, 1.095), low, high)
    with pytest.raises(MeasureError):
        line_weighted_frequency(262e6, (0.600, 1.100), (0.605, 1.095), low, (266e6, (0.600, 1.090)))


@pytest.mark.parametrize("bad", [None, float("nan"), "3"])
def test_garbled_inputs_to_the_figures_are_refused(bad):
    with pytest.raises(MeasureError):
        word_error([10, bad], [10, 11])
    with pytest.raises(MeasureError):
        linearity((20e-9, 57.3e-9, 180e-9), [160, bad, 1440])
    with pytest.raises(MeasureError):
        dnl([0, 1e-10, bad], 3.75e-9)
    with pytest.raises(MeasureError):
        dnl([0, 1e-10], bad)
    with pytest.raises(MeasureError):
        settle_time([0, 1e-9, bad, 3e-9], 0)


def test_line_sensitivity_keeps_its_sign_and_scale():
    # 3 mV up on a line, frequency 0.72 % up: 2.4 per volt; the same move down gives the same slope
    assert line_sensitivity(266e6, 266e6 * 1.0072, 0.900, 0.903) == pytest.approx(2.4)
    assert line_sensitivity(266e6, 266e6 * 0.9928, 0.900, 0.897) == pytest.approx(2.4)
    assert line_sensitivity(266e6, 266e6 * 0.9961, 1.100, 1.103) == pytest.approx(-1.3)
    with pytest.raises(MeasureError, match="same line voltage"):
        line_sensitivity(266e6, 267e6, 0.9, 0.9)
    for bad in (None, float("nan"), "1", -266e6):
        with pytest.raises(MeasureError):
            line_sensitivity(bad, 267e6, 0.9, 0.903)


def test_frequency_error_adds_each_line_through_its_own_sensitivity():
    errors = [[0.004, 0.0], [0.0, 0.004], [-0.005, 0.002], [0.002, -0.005]]
    assert frequency_error(errors, [2.4, -1.3]) == pytest.approx([0.0096, -0.0052, -0.0146, 0.0113])
    assert frequency_error(numpy.array(errors)[:, ::-1], [-1.3, 2.4]) == pytest.approx([0.0096, -0.0052, -0.0146, 0.0113])
    with pytest.raises(MeasureError):
        frequency_error([[0.004], [0.0]], [2.4, -1.3])
    with pytest.raises(MeasureError):
        frequency_error([[0.004, float("nan")]], [2.4, -1.3])
    with pytest.raises(MeasureError):
        frequency_error([[0.004, None]], [2.4, -1.3])
    with pytest.raises(MeasureError):
        frequency_error([], [2.4, -1.3])


def test_settle_within_an_exponential_error():
    # 5 % exp(-t / 20 ns) from 10 ns: inside 1 % from 10 ns + 20 ns ln 5 = 42.19 ns
    time = numpy.linspace(0, 200e-9, 2001)
    error = 0.05 * numpy.exp(-numpy.clip(time - 10e-9, 0, None) / 20e-9)
    assert settle_within(time, error, 10e-9) == pytest.approx(20e-9 * numpy.log(5), rel=1e-3)
    assert settle_within(time, -error, 0.0) == pytest.approx(10e-9 + 20e-9 * numpy.log(5), rel=1e-3)
    assert settle_within(time, error, 0.0, tolerance=0.1) == 0.0
    # an error that returns beyond the tolerance late sets the time
    late = error + 0.02 * ((time > 120e-9) & (time < 130e-9))
    assert settle_within(time, late, 0.0) == pytest.approx(130e-9, abs=0.2e-9)
    with pytest.raises(MeasureError, match="end of the run"):
        settle_within(time, error + 0.011, 0.0)
    with pytest.raises(MeasureError):
        settle_within(time, error, 300e-9)
    with pytest.raises(MeasureError):
        settle_within(time[:-1], error, 0.0)
    with pytest.raises(MeasureError):
        settle_within(time, numpy.where(time > 50e-9, numpy.nan, error), 0.0)
