from collections import Counter

import numpy
import pytest

from bulwark.benches.dnl import CYCLE, RETURN, RETURN_EDGE, STOP_AT, Ramps, crossed, ramp_body, ring_crossings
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
    clock = ramps.clocks[0]
    for k in range(15):
        assert numpy.interp(clock, *sources[("inp", k)].T) == inp
        assert numpy.interp(clock, *sources[("inn", k)].T) == inn
    # edges only at the instants that every input shares
    assert len({time for points in sources.values() for time in points[:, 0]}) == 3
