"""Conversions on the macro: words read on DONE, and the ring crossings that really elapsed."""

import numpy

from bulwark import decode, measure
from bulwark.benches import search
from bulwark.spice import NODES, OUTPUTS, SAMPLER_CLOCK, SimulationError

INTERVALS = (20e-9, 57.3e-9, 180e-9)
READ_DELAY = 1e-9
# DONE rises 8.4, 14.1 and 6.6 ns after STOP at tt, ss and ff
DONE_WITHIN = 20e-9


def saves():
    return ([f"v({node})" for node in NODES] + [f"v({SAMPLER_CLOCK})", "v(cka)", "v(ckb)"]
            + [f"v({name})" for name in OUTPUTS] + ["i(vdd)", "i(vsense_iref)"])


def conversion_events(start, interval):
    """CLR falls 2 ns before START; START and STOP rise and stay high until the read."""
    return {"clr": [(0, 1), (start - search.CLEAR_TO_START, 0)], "start": [(0, 0), (start, 1)],
            "stop": [(0, 0), (start + interval, 1)]}


def read_conversion(time, values, vdd, start, stop, until):
    """Decode the word on DONE and count the ring crossings from the START pin's edge to the
    sampler clock's midpoint. Also returns the sampler clock's midpoint and the last counter clock
    edge and phase output change after it."""
    names = saves()
    column = {name: values[:, index] for index, name in enumerate(names)}
    inside = (time >= start) & (time <= until)
    clock = measure.level_crossings(time[inside], column[f"v({SAMPLER_CLOCK})"][inside], vdd / 2)
    clock = clock[clock >= stop]
    done = measure.level_crossings(time[inside], column["v(done)"][inside], vdd / 2)
    done = done[done >= stop]
    if not len(clock):
        raise SimulationError(f"conversion of {(stop - start) * 1e9:g} ns: the sampler clock did not rise after STOP")
    if not len(done) or done[0] + READ_DELAY > until:
        raise SimulationError(f"conversion of {(stop - start) * 1e9:g} ns: DONE did not rise within {DONE_WITHIN * 1e9:g} ns of STOP")
    instant = done[0] + READ_DELAY
    bits = {}
    for name in OUTPUTS:
        try:
            bits[name] = measure.logic_level(name.upper(), numpy.interp(instant, time, column[f"v({name})"]), vdd)
        except measure.MeasureError as error:
            raise SimulationError(f"conversion of {(stop - start) * 1e9:g} ns, read on DONE: {error}") from None
    try:
        code = decode.decode([bits[f"ph{k}"] for k in range(15)], [bits[f"ca{k}"] for k in range(10)],
                             [bits[f"cb{k}"] for k in range(10)], bits["ovf"])
    except decode.DecodeError as error:
        raise SimulationError(f"conversion of {(stop - start) * 1e9:g} ns: {error}") from None

    running = (time >= start) & (time <= until)
    crossings = measure.ring_crossings(time[running], [column[f"v({node})"][running] for node in NODES], 0.2 * vdd)
    reference = measure.elapsed(crossings, start, clock[0])

    after = (time >= clock[0]) & (time <= until)
    counter_edges = numpy.concatenate([measure.level_crossings(time[after], column[f"v({tap})"][after], vdd / 2)
                                       for tap in ("cka", "ckb")])
    phase_edges = numpy.concatenate([measure.level_crossings(time[after], column[f"v(ph{k})"][after], vdd / 2, rising=rising)
                                     for k in range(15) for rising in (True, False)])
    cut = (counter_edges.max() - clock[0]) if len(counter_edges) else 0.0
    decision = (phase_edges.max() - clock[0]) if len(phase_edges) else 0.0
    return {"code": code, "reference": reference, "clock": clock[0], "done": done[0], "cut": cut, "decision": decision}


def conversion_figures(results):
    codes = [result["code"] for result in results]
    references = [result["reference"] for result in results]
    figures = {}
    for interval, result in zip(INTERVALS, results):
        figures[f"code_{interval * 1e9:.0f}ns"] = result["code"]
        figures[f"crossings_{interval * 1e9:.0f}ns"] = result["reference"]
    figures["conversion_error_lsb"] = measure.word_error(codes, references)
    figures["cut_ns"] = 1e9 * max(result["cut"] for result in results)
    figures["decision_ns"] = 1e9 * max(result["decision"] for result in results)
    return codes, figures
