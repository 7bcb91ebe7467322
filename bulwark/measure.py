"""Figures of the benches, taken from simulated waveforms."""

import numpy

LSB_IDEAL = 125e-12


class MeasureError(ValueError):
    """The waveform does not hold what the figure needs."""


def _finite(name, values):
    """A list of plain numbers, or MeasureError naming what is wrong."""
    try:
        array = numpy.asarray(values)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds something that is not a number") from None
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} holds something that is not a number")
    array = array.astype(float)
    if array.ndim != 1 or not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} must be a flat list of finite numbers")
    return array


def _check(time, *signals):
    time = _finite("time", time)
    if time.ndim != 1 or len(time) < 2 or not numpy.all(numpy.diff(time) >= 0) or not numpy.all(numpy.isfinite(time)):
        raise MeasureError("time must be a rising sequence of at least two points")
    arrays = []
    for signal in signals:
        signal = _finite("a signal", signal) if numpy.ndim(signal) <= 1 else numpy.asarray(signal, dtype=float)
        if signal.shape != time.shape or not numpy.all(numpy.isfinite(signal)):
            raise MeasureError("a signal is missing points or holds non-numbers")
        arrays.append(signal)
    return time, arrays


def _zero(time, value, index):
    """Linear zero crossing of value between samples index and index + 1."""
    before, after = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def level_crossings(time, signal, level, rising=True):
    """Times at which the signal passes the level in one direction."""
    time, (signal,) = _check(time, signal)
    above = signal - level
    index = numpy.nonzero((above[:-1] < 0) & (above[1:] >= 0) if rising else (above[:-1] > 0) & (above[1:] <= 0))[0]
    return numpy.array([_zero(time, above, i) for i in index])


def pair_crossings(time, first, second, swing):
    """Times at which first - second changes sign, each counted only once the
    difference has gone beyond +-swing on both sides (so a pair that starts equal
    is not counted until it has been apart)."""
    time, (first, second) = _check(time, first, second)
    difference = first - second
    found, state, last_zero = [], 0, None
    for index in range(len(difference) - 1):
        if difference[index] * difference[index + 1] < 0 or (difference[index + 1] == 0 and difference[index] != 0):
            last_zero = _zero(time, difference, index)
        if difference[index + 1] > swing:
            new = 1
        elif difference[index + 1] < -swing:
            new = -1
        else:
            continue
        if state and new != state:
            if last_zero is None:
                raise MeasureError("a pair passed both levels without a zero crossing")
            found.append(last_zero)
        state = new
    return numpy.array(found)


def ring_crossings(time, nodes, swing):
    """All crossing times of adjacent node pairs (k, k + 1), node 14 paired with node 0, in order."""
    if len(nodes) < 3:
        raise MeasureError("a ring needs at least three nodes")
    times = [pair_crossings(time, nodes[k], nodes[(k + 1) % len(nodes)], swing) for k in range(len(nodes))]
    return numpy.sort(numpy.concatenate(times))


def elapsed(crossings, start, instant):
    """Crossings after start and before instant."""
    crossings = numpy.asarray(crossings)
    return int(numpy.count_nonzero((crossings > start) & (crossings < instant)))


def word_error(codes, references):
    """The largest distance of a decoded code from the crossings that really elapsed."""
    codes, references = _finite("codes", codes), _finite("references", references)
    if len(codes) != len(references) or not len(codes):
        raise MeasureError("codes and references must pair up, at least one of each")
    return float(numpy.max(numpy.abs(codes - references)))


def linearity(intervals, codes):
    """INL of the middle code from the line through the outer two, the line's gain
    error (percent against 125 ps a code) and its offset in codes at zero interval."""
    intervals, codes = _finite("intervals", intervals), _finite("codes", codes)
    if len(intervals) != 3 or len(codes) != 3:
        raise MeasureError("linearity takes three intervals and three codes")
    (short, middle, long), (first, centre, last) = intervals, codes
    if not short < middle < long:
        raise MeasureError("intervals must rise")
    slope = (last - first) / (long - short)
    line = first + slope * (middle - short)
    return abs(centre - line), (slope * LSB_IDEAL - 1) * 100, first - slope * short


def dnl(phase_times, period):
    """Largest step error, in LSB, of the crossing times within one period (wrapping round)."""
    times = numpy.sort(_finite("phase times", phase_times))
    period = float(_finite("period", [period])[0])
    if len(times) < 2 or not period > 0 or times[-1] - times[0] >= period:
        raise MeasureError("dnl needs at least two crossing times within one period")
    steps = numpy.diff(numpy.append(times, times[0] + period))
    lsb = period / len(times)
    return float(numpy.max(numpy.abs(steps / lsb - 1)))


def settle_time(edges, start, tolerance=0.01, final_window=200e-9):
    """Time from start to the end of the last period that lies outside the tolerance
    of the mean period over the final window."""
    edges = _finite("edges", edges)
    if len(edges) < 3:
        raise MeasureError("settling needs at least three edges")
    periods, ends = numpy.diff(edges), edges[1:]
    final = periods[ends > edges[-1] - final_window]
    if len(final) < 2:
        raise MeasureError("the final window holds fewer than two periods")
    outside = numpy.nonzero(numpy.abs(periods / final.mean() - 1) > tolerance)[0]
    if not len(outside):
        return edges[0] - start
    if ends[outside[-1]] > edges[-1] - final_window:
        raise MeasureError("the ring had not settled before the final window")
    return ends[outside[-1]] - start


def mean_current(time, current, start, stop):
    """Magnitude of the mean current over [start, stop]."""
    time, (current,) = _check(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the averaging window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(grid, time, current)
    return abs(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(grid))) / (stop - start)


def mean_power(time, current, reference, vdd, start, stop):
    """Mean supply current plus mean reference current, times VDD, over [start, stop]."""
    return (mean_current(time, current, start, stop) + mean_current(time, reference, start, stop)) * vdd


def flip_point(differences, decisions):
    """Input difference at which a comparator's decision turns from low to high, midway between
    the two steps around it; the steps may come in any order, and there must be one flip."""
    differences = _finite("differences", differences)
    decisions = numpy.asarray(decisions)
    if decisions.dtype != bool:
        raise MeasureError("decisions must be booleans")
    if differences.shape != decisions.shape or len(differences) < 2:
        raise MeasureError("each step needs one decision")
    order = numpy.argsort(differences)
    ordered = decisions[order]
    flips = numpy.nonzero(ordered[1:] != ordered[:-1])[0]
    if len(flips) != 1 or ordered[0] or not ordered[-1]:
        raise MeasureError("the decisions do not turn once from low to high inside the steps")
    below, above = differences[order][flips[0]], differences[order][flips[0] + 1]
    return (below + above) / 2


def ring_frequency(time, node, vdd, after, periods):
    """Mean frequency over the given number of periods of a node's rising edges, the first
    edge at or after the given time."""
    if not (isinstance(periods, int) and periods > 0):
        raise MeasureError("periods must be a positive whole number")
    edges = level_crossings(time, node, vdd / 2)
    edges = edges[edges >= after]
    if len(edges) <= periods:
        raise MeasureError(f"{len(edges)} rising edges after {after * 1e9:.3g} ns, {periods + 1} needed")
    return periods / (edges[periods] - edges[0])


def logic_level(name, value, vdd):
    """An output read as a bit: below 0.2 VDD is 0, above 0.8 VDD is 1, anything else is refused."""
    value = float(_finite(name, [value])[0])
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise MeasureError(f"{name} is at {value:.3f} V, between the logic levels of a {vdd:g} V supply")


def line_weighted_frequency(frequency, lines, target, low, high):
    """The frequency that the ring would run at with its bias lines moved from lines to target,
    each a (NG, PG) pair. The ring's Hz per volt comes from two codes, low and high, each given as
    (frequency, lines): a line's move counts as that share of the step between them, and the two
    lines' shares are averaged."""
    (f_low, lines_low), (f_high, lines_high) = low, high
    lines, target = _finite("lines", lines), _finite("target lines", target)
    lines_low, lines_high = _finite("low lines", lines_low), _finite("high lines", lines_high)
    frequencies = _finite("frequencies", [frequency, f_low, f_high])
    if not (len(lines) == len(target) == len(lines_low) == len(lines_high) > 0):
        raise MeasureError("every set of lines needs the same number of voltages")
    if numpy.any(lines_high == lines_low):
        raise MeasureError("the two codes give the same line voltage")
    shares = (target - lines) / (lines_high - lines_low)
    return float(frequencies[0] + (frequencies[2] - frequencies[1]) * numpy.mean(shares))


def settle_to(edges, start, final, tolerance=0.01, tail=5):
    """Time from start to the end of the last period that lies outside the tolerance of the
    final frequency; at least tail periods must follow it, all inside."""
    edges = _finite("edges", edges)
    final = float(_finite("final frequency", [final])[0])
    if not final > 0:
        raise MeasureError("the final frequency must be positive")
    if len(edges) < tail + 2 or numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError(f"settling needs at least {tail + 2} rising edges in order")
    periods, ends = numpy.diff(edges), edges[1:]
    outside = numpy.nonzero(numpy.abs(periods * final - 1) > tolerance)[0]
    if not len(outside):
        return float(ends[0] - start)
    if outside[-1] > len(periods) - 1 - tail:
        raise MeasureError(f"the ring is still more than {tolerance:.0%} off its final frequency near the end of the run")
    return float(ends[outside[-1]] - start)


def line_sensitivity(base, moved, base_line, moved_line):
    """The ring's relative frequency change per volt on one line, from two runs that differ only
    in that line's voltage: base and moved frequencies, and the line's voltage in each."""
    frequencies = _finite("frequencies", [base, moved])
    lines = _finite("line voltages", [base_line, moved_line])
    if not numpy.all(frequencies > 0):
        raise MeasureError("the ring's frequencies must be positive")
    if lines[1] == lines[0]:
        raise MeasureError("the two runs give the same line voltage")
    return float((frequencies[1] / frequencies[0] - 1) / (lines[1] - lines[0]))


def frequency_error(errors, sensitivities):
    """The ring's relative frequency error at each point, from each line's voltage error (one
    column a line) through that line's relative sensitivity per volt."""
    sensitivities = _finite("sensitivities", sensitivities)
    try:
        table = numpy.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("line errors hold something that is not a number") from None
    if table.ndim != 2 or not len(table) or table.shape[1] != len(sensitivities):
        raise MeasureError("line errors must be a table with one column for each sensitivity")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError("line errors hold a non-number")
    return table @ sensitivities


def settle_within(time, error, start, tolerance=0.01):
    """Time from start to the last point whose relative error lies outside the tolerance; the
    run's last point must lie inside."""
    time, (error,) = _check(time, error)
    if not time[0] <= start <= time[-1]:
        raise MeasureError("the start lies outside the run")
    outside = numpy.nonzero((numpy.abs(error) > tolerance) & (time >= start))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the error is still beyond {tolerance:.0%} at the end of the run")
    beyond = numpy.abs(error[last:last + 2]) - tolerance
    return float(_zero(time[last:last + 2], beyond, 0) - start)
