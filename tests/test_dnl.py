from collections import Counter

import numpy
import pytest

from bulwark.benches.dnl import (CLEAR_END, CYCLE, HOLD, RETURN, RETURN_EDGE, STOP_AT, Ramps, clock_errors, crossed,
                                 effective_crossings, narrow, open_brackets, ramp_body, ring_crossings)
from bulwark.measure import MeasureError
from bulwark.spice import SimulationError
from test_measure import LSB, VDD

TIME = numpy.arange(0, 12e-9, 1e-12)
SLEW = 300e-12


def ring_nodes(time, start):
    """An ideal ring from the reset pattern whose edges (10 to 90 % in SLEW) overlap the next
    stage's, so adjacent nodes cross at 1.2 V on one kind and 0.6 V on the other."""
    levels = [0, 0] + [(k + 1) % 2 for k in range(2, 15)]
    nodes = [numpy.full_like(time, VDD * level, dtype=float) for level in levels]
    for j in range(1, int((time[-1] - start) / LSB) + 2):
        k = j % 15
        at = start + j * LSB
        ramp = numpy.clip((time - at) / (SLEW / 0.8) + 0.5, 0, 1)
        moving = VDD * (ramp if levels[k] == 0 else 1 - ramp)
        levels[k] ^= 1
        nodes[k] = numpy.where(time < at - SLEW, nodes[k], moving)
    return nodes


def test_ramp_runs_give_every_sampler_inputs_of_its_own():
    body, forcing = ramp_body()
    samplers = [line.split() for line in body.splitlines() if line.split() and line.split()[-1] == "sampler"]
    assert [words[0] for words in samplers] == [f"xs{k}" for k in range(15)]
    assert all(words[4:6] == [f"inp{k}", f"inn{k}"] for k, words in enumerate(samplers))
    assert len(forcing.splitlines()) == 4 * 15


def test_ring_crossings_of_an_ideal_ring():
    nodes = ring_nodes(TIME, 1e-9)
    window = ring_crossings(TIME, nodes, VDD)
    times = numpy.array([row[0] for row in window])
    assert numpy.diff(times) == pytest.approx(numpy.full(30, LSB), abs=1e-12)
    slope = 0.8 * VDD / SLEW
    for when, k, kind, level, rising, falling in window:
        assert rising == pytest.approx(slope, rel=0.01) and falling == pytest.approx(slope, rel=0.01)
        assert level == pytest.approx(VDD / 2 + (slope * LSB / 2 if kind == "high" else -slope * LSB / 2), abs=0.01)
    # a sampler's two crossings in one period are of opposite kinds
    kinds = {}
    for _, k, kind, *_ in window[:-1]:
        kinds.setdefault(k, set()).add(kind)
    assert all(found == {"high", "low"} for found in kinds.values())


def test_ring_crossings_refuse_a_short_run():
    nodes = ring_nodes(TIME[:3000], 1e-9)
    with pytest.raises(SimulationError, match="31 needed"):
        ring_crossings(TIME[:3000], nodes, VDD)


@pytest.mark.parametrize("kind, up, down", [("high", "inp", "inn"), ("low", "inn", "inp")])
def test_ramps_cross_at_the_asked_time_and_level(kind, up, down):
    delay, level, rising, falling = 0.9e-9, 1.25, 18e9, 9e9
    ramps = Ramps(VDD, delay, {(4, kind): (level, rising, falling)})
    offset = 30e-12
    ramps.cycle({4: (kind, offset)})
    sources = {key: numpy.array(text.split(), dtype=float).reshape(-1, 2) for key, text in ramps.sources().items()}
    time = numpy.arange(0, CYCLE, 0.1e-12)
    first = numpy.interp(time, *sources[("inp", 4)].T)
    second = numpy.interp(time, *sources[("inn", 4)].T)
    moving = time > RETURN + 2 * RETURN_EDGE
    index = numpy.nonzero(numpy.diff(numpy.sign(first - second)[moving]))[0][0]
    when = time[moving][index]
    assert when == pytest.approx(STOP_AT + delay + offset, abs=0.2e-12)
    assert numpy.interp(when, time, first) == pytest.approx(level, abs=0.01)
    assert sources[(up, 4)][-1, 1] == VDD and sources[(down, 4)][-1, 1] == 0.0
    # the rising input moves at the rising slope
    rise = sources[(up, 4)][-2:]
    assert (rise[1, 1] - rise[0, 1]) / (rise[1, 0] - rise[0, 0]) == pytest.approx(rising)
    assert all(len(points.split()) == 6 for key, points in ramps.sources().items() if key[1] != 4)
    assert ramps.clocks == [pytest.approx(STOP_AT + delay)]


def test_a_crossed_pair_reads_by_kind():
    assert crossed(1, "high") and not crossed(0, "high")
    assert crossed(0, "low") and not crossed(1, "low")


@pytest.mark.parametrize("kind, after, inp, inn", [("high", True, VDD, 0.0), ("high", False, 0.0, VDD),
                                                   ("low", True, 0.0, VDD), ("low", False, VDD, 0.0)])
def test_a_held_clock_leaves_the_inputs_where_the_crossing_puts_them(kind, after, inp, inn):
    ramps = Ramps(VDD, 0.9e-9, {})
    ramps.held(kind, after)
    sources = {key: numpy.array(text.split(), dtype=float).reshape(-1, 2) for key, text in ramps.sources().items()}
    assert ramps.holds == [pytest.approx(HOLD)] and ramps.clocks == []
    for k in range(15):
        assert numpy.interp(HOLD, *sources[("inp", k)].T) == inp
        assert numpy.interp(HOLD, *sources[("inn", k)].T) == inn
    # edges only at the instants that every input shares, after CLR has fallen
    instants = sorted({time for points in sources.values() for time in points[:, 0]})
    assert len(instants) == 3 and CLEAR_END < instants[1] < HOLD


def test_the_held_clock_comes_from_the_next_cycles_clear():
    ramps = Ramps(VDD, 0.9e-9, {})
    ramps.held("high", True)
    ramps.cycle({})
    assert ramps.events["clr"] == [(0, 1), (0, 1), (CLEAR_END, 0), (HOLD, 1), (pytest.approx(HOLD + CLEAR_END), 0)]
    assert ramps.clocks == [pytest.approx(HOLD + STOP_AT + 0.9e-9)]
    assert ramps.stop() == pytest.approx(HOLD + CYCLE)
    # the held levels stay until the test's own inputs return, after CLR has fallen
    inputs = numpy.array(ramps.sources()[("inp", 3)].split(), dtype=float).reshape(-1, 2)
    assert numpy.interp(HOLD + CLEAR_END, *inputs.T) == VDD
    assert numpy.interp(HOLD + RETURN + RETURN_EDGE, *inputs.T) == 0.0


def clock_wave(rises, stop):
    """A sampler clock of 50 ps edges, high for 1 ns after each of the rises."""
    time = numpy.arange(0, stop, 5e-12)
    high = numpy.zeros_like(time)
    for rise in rises:
        high = numpy.maximum(high, numpy.clip((time - rise) / 50e-12 + 0.5, 0, 1) * numpy.clip((rise + 1e-9 - time) / 50e-12 + 0.5, 0, 1))
    return time, numpy.column_stack([VDD * high])


def held_and_test(delay=0.7e-9):
    ramps = Ramps(VDD, delay, {})
    ramps.held("high", True)
    ramps.cycle({})
    ramps.held("low", True)
    ramps.cycle({})
    return ramps


def test_clock_errors_read_each_test_clock_against_its_plan():
    ramps = held_and_test()
    first, second = ramps.clocks
    time, values = clock_wave([HOLD + 0.4e-9, first + 12e-12, ramps.holds[1] + 0.4e-9, second - 7e-12], ramps.stop())
    assert clock_errors(time, values, VDD, ramps) == pytest.approx([12e-12, -7e-12], abs=0.2e-12)
    time, values = clock_wave([HOLD + 0.4e-9, first - 7e-12, ramps.holds[1] + 0.4e-9, second + 12e-12], ramps.stop())
    assert clock_errors(time, values, VDD, ramps) == pytest.approx([-7e-12, 12e-12], abs=0.2e-12)


def test_clock_errors_refuse_a_missing_held_clock():
    ramps = held_and_test()
    first, second = ramps.clocks
    time, values = clock_wave([HOLD + 0.4e-9, first, second], ramps.stop())
    with pytest.raises(SimulationError, match="after CLR"):
        clock_errors(time, values, VDD, ramps)


def test_clock_errors_refuse_a_missing_test_clock():
    ramps = held_and_test()
    time, values = clock_wave([HOLD + 0.4e-9, ramps.clocks[0], ramps.holds[1] + 0.4e-9], ramps.stop())
    with pytest.raises(SimulationError, match="near"):
        clock_errors(time, values, VDD, ramps)


def test_clock_errors_refuse_a_garbled_clock():
    ramps = held_and_test()
    time, values = clock_wave([HOLD + 0.4e-9, *ramps.clocks], ramps.stop())
    values[100, 0] = numpy.nan
    with pytest.raises(MeasureError):
        clock_errors(time, values, VDD, ramps)


def test_a_test_inside_the_bracket_moves_the_bound_on_its_side():
    assert narrow([10e-12, 30e-12], 18e-12, True) == pytest.approx([18e-12, 30e-12])
    assert narrow([10e-12, 30e-12], 18e-12, False) == pytest.approx([10e-12, 18e-12])
    assert narrow([10e-12, 30e-12], 26e-12, True) == pytest.approx([26e-12, 30e-12])


def test_a_test_outside_the_bracket_moves_a_bound_no_further_than_the_other():
    # consistent with the bracket: no change
    assert narrow([10e-12, 30e-12], 34e-12, False) == pytest.approx([10e-12, 30e-12])
    assert narrow([10e-12, 30e-12], 6e-12, True) == pytest.approx([10e-12, 30e-12])
    # against it: the bracket closes on the bound
    assert narrow([10e-12, 30e-12], 34e-12, True) == pytest.approx([30e-12, 30e-12])
    assert narrow([10e-12, 30e-12], 6e-12, False) == pytest.approx([10e-12, 10e-12])


def test_a_backward_bracket_is_refused():
    with pytest.raises(SimulationError, match="backwards"):
        narrow([30e-12, 10e-12], 20e-12, True)


def test_open_brackets_lists_only_the_wide_ones():
    bounds = {(0, "high"): [30e-12, 32.5e-12], (0, "low"): [40e-12, 44e-12], (1, "high"): [30e-12, 31e-12],
              (1, "low"): [45e-12, 47.6e-12]}
    assert open_brackets(bounds) == [(0, "low"), (1, "low")]
    assert open_brackets(bounds, width=5e-12) == []
    assert open_brackets({(3, "low"): [1e-12, 1e-12]}) == []


def test_a_cycle_can_be_planned_on_its_own_delay():
    ramps = Ramps(VDD, 0.7e-9, {})
    ramps.cycle({})
    ramps.cycle({}, 0.75e-9)
    assert ramps.clocks == [pytest.approx(STOP_AT + 0.7e-9), pytest.approx(CYCLE + STOP_AT + 0.75e-9)]



class FakeRamps:
    """A session whose sampler clock follows SCK = STOP latch or CLR, each kind's test clock a
    fixed lag later than planned, and whose samplers turn at known offsets after that clock."""

    def __init__(self, folder, turns, lag, delay=0.7e-9, clear_delay=0.9e-9):
        self.folder, self.turns, self.lag, self.delay, self.clear_delay = folder, turns, lag, delay, clear_delay
        self.inputs = {}

    def command(self, text):
        for line in text.splitlines():
            name, points = line.split("@vforce_")[1].split("[pwl] = [")
            self.inputs[name] = numpy.array(points.strip(" ]").split(), dtype=float).reshape(-1, 2)
        return ""

    def difference(self, k):
        moments = numpy.union1d(self.inputs[f"inp{k}"][:, 0], self.inputs[f"inn{k}"][:, 0])
        return moments, numpy.interp(moments, *self.inputs[f"inp{k}"].T) - numpy.interp(moments, *self.inputs[f"inn{k}"].T)

    def edges(self, events):
        edges, clear, latch = [], 1, 0
        for time, name, level in sorted((time, name, level) for name in ("clr", "stop") for time, level in events[name]):
            before = clear or latch
            if name == "clr":
                clear, latch = level, 0 if level else latch
            elif level and not clear:
                latch = 1
            if not before and (clear or latch):
                edges.append(time + (self.clear_delay if name == "clr" else self.delay))
        return edges

    def transient(self, label, events, stop, saves, step=None, most=None, reference_on=None):
        time = numpy.arange(0, stop, 2e-12)
        values = numpy.zeros((len(time), 16))
        for edge in self.edges(events):
            moments, difference = self.difference(0)
            near = (moments > edge - 0.5e-9) & (moments < edge + 0.5e-9)
            kind = None
            if near.any() and numpy.ptp(difference[near]) > 0:
                kind = "high" if difference[near][-1] > 0 else "low"
                edge += self.lag[kind]
            for k in range(15):
                moments, difference = self.difference(k)
                if kind is None:
                    bit = numpy.interp(edge, moments, difference) > 0
                else:
                    window = (moments > edge - 0.5e-9) & (moments < edge + 0.5e-9)
                    rising = difference[window] if kind == "high" else -difference[window]
                    crossing = numpy.interp(0, rising, moments[window])
                    bit = (crossing < edge + self.turns[(k, kind)]) == (kind == "high")
                values[time > edge + 0.3e-9, 1 + k] = VDD * bit
            values[:, 0] = numpy.maximum(values[:, 0], VDD * numpy.clip((time - edge) / 50e-12 + 0.5, 0, 1) * (time < edge + 1e-9))
        return time, values


def turns_at(high, low, spread):
    return {(k, kind): (high if kind == "high" else low) + spread * (k - 7) for k in range(15) for kind in ("high", "low")}


SHAPES = {(k, kind): (1.25 if kind == "high" else 0.4, 6e9, 8e9) for k in range(15) for kind in ("high", "low")}


@pytest.mark.parametrize("lag_low", [0.0, 14e-12])
def test_the_search_finds_known_crossings_within_half_a_bracket(tmp_path, lag_low):
    turns = turns_at(33e-12, 48e-12, 1.7e-12)
    session = FakeRamps(tmp_path, turns, {"high": -1e-12, "low": lag_low})
    found = effective_crossings(session, 6, VDD, SHAPES)
    for key, value in turns.items():
        assert found[key] == pytest.approx(value, abs=1.25e-12)
    brackets = [line.split() for line in (tmp_path / "effective.txt").read_text().splitlines()]
    assert len(brackets) == 30 and all(float(high) - float(low) <= 2.5 for _, _, low, high, _ in brackets)


def test_the_search_refuses_a_crossing_outside_the_window(tmp_path):
    turns = turns_at(33e-12, 48e-12, 0.0)
    turns[(5, "low")] = 130e-12
    with pytest.raises(SimulationError, match="sampler 5 .low crossing. turns outside the window"):
        effective_crossings(FakeRamps(tmp_path, turns, {"high": 0.0, "low": 0.0}), 6, VDD, SHAPES)


def test_the_search_refuses_brackets_that_do_not_close(tmp_path):
    # a test clock that wanders by 20 ps from step to step leaves tests far off their brackets
    class Wandering(FakeRamps):
        def transient(self, *arguments, **options):
            self.lag = {"high": 20e-12 * (-1) ** len(self.inputs_seen), "low": 0.0}
            self.inputs_seen.append(1)
            return super().transient(*arguments, **options)

    session = Wandering(tmp_path, turns_at(33e-12, 48e-12, 0.0), {"high": 0.0, "low": 0.0})
    session.inputs_seen = []
    with pytest.raises(SimulationError, match="still wider than 2.5 ps"):
        effective_crossings(session, 6, VDD, SHAPES)
