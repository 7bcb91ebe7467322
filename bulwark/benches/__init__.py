"""Command benches: each searches its own trim code at its corner and sample, then measures."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy

from bulwark import decode, measure, trim
from bulwark.spice import NODES, OUTPUTS, Setting, SimulationError, code_events, macro, reference, run, run_all, run_text

INTERVALS = (20e-9, 57.3e-9, 180e-9)
TABLE_START = 2e-9
TABLE_STOP = 62e-9
TABLE_FIRST_EDGE = 2
TABLE_PERIODS = 8
CLOCK_PERIOD = 1 / 32e6
RECOVERY = 100e-9
WAKE_CLOCKS = 7


# full table: the ring's frequency at a code, from a transient of the dac, ring and samplers

def table_deck(setting, code):
    body = [reference(), "vpd pd 0 0", "vck ck 0 0",
            *(f"vt{bit} t{bit} 0 {setting.vdd if code >> bit & 1 else 0}" for bit in range(5)),
            "xdac vdd 0 iref pd t0 t1 t2 t3 t4 ib dac",
            f"vrun run_drive 0 pwl(0 0 {TABLE_START:.6g} 0 {TABLE_START + 0.1e-9:.6g} {{vdd}})", "rrun run_drive run 1k",
            f"vrst rst_drive 0 pwl(0 {{vdd}} {TABLE_START:.6g} {{vdd}} {TABLE_START + 0.1e-9:.6g} 0)", "rrst rst_drive rst 1k",
            loaded_ring(), ".option klu", ".control", "save v(n0)", f"tran 20p {TABLE_STOP:.6g}", "wrdata {out} v(n0)", ".endc"]
    return BLOCKS.format(title=f"ring frequency at code {code}", header=setting.header, netlist=setting.netlist, body="\n".join(body))


def ring_frequency(name, time, node, vdd):
    """Mean frequency over TABLE_PERIODS periods after the first TABLE_FIRST_EDGE rising edges."""
    edges = measure.level_crossings(time, node, vdd / 2)
    last = TABLE_FIRST_EDGE + TABLE_PERIODS
    if len(edges) <= last:
        raise SimulationError(f"{name}: {len(edges)} rising edges, {last + 1} needed")
    return TABLE_PERIODS / (edges[last] - edges[TABLE_FIRST_EDGE])


def searched_code(setting):
    """The trim search on the full table, simulated at each code that the search visits."""
    frequencies = {}

    def count(code):
        if code not in frequencies:
            name = f"table{code:02d}"
            time, values = run(setting, name, table_deck(setting, code))
            frequencies[code] = ring_frequency(name, time, values[:, 0], setting.vdd)
        return frequencies[code] * trim.WINDOW

    count(16)
    code, saturated, _ = trim.search(count)
    return code, saturated, frequencies


# conversions

def conversion_events(code, first):
    """CLR, START and STOP for the three intervals, from time first; returns events and windows.
    Each later conversion waits RECOVERY after the last one's read, so that every START meets
    a settled bias; the README states this recovery time as a condition of use."""
    events = {"clr": [(0, 1)], "start": [(0, 0)], "stop": [(0, 0)], **code_events(code)}
    windows, time, wait = [], first, 4e-9
    for interval in INTERVALS:
        start, stop = time + wait, time + wait + interval
        read = stop + 10e-9
        events["clr"] += [(time, 1), (start - 2e-9, 0)]
        events["start"] += [(start, 1), (read, 0)]
        events["stop"] += [(stop, 1), (read, 0)]
        windows.append((time + 1e-9, start, stop, read))
        time, wait = read + 2e-9, RECOVERY
    return events, windows, time


def read_words(setting, time, values, names, windows):
    """Decode each conversion's word on DONE and count the crossings that really elapsed."""
    column = {name: index for index, name in enumerate(names)}
    nodes = [values[:, column[f"v({node})"]] for node in NODES]
    codes, references = [], []
    for reset, start, stop, read in windows:
        inside = (time >= reset) & (time <= read)
        running = (time >= start) & (time <= read)
        clock = measure.level_crossings(time[inside], values[inside, column["v(xdut.sck)"]], setting.vdd / 2)
        done = measure.level_crossings(time[inside], values[inside, column["v(done)"]], setting.vdd / 2)
        if not len(clock) or not len(done):
            raise SimulationError(f"conversion from {start * 1e9:.1f} ns: no sampler clock or no DONE")
        instant = done[0] + 1e-9
        if instant > read:
            raise SimulationError(f"conversion from {start * 1e9:.1f} ns: DONE came too late to read")
        bits = {name: int(numpy.interp(instant, time, values[:, column[f"v({name})"]]) > setting.vdd / 2) for name in OUTPUTS}
        word = [bits[f"ph{k}"] for k in range(15)]
        counts = [[bits[f"{counter}{k}"] for k in range(10)] for counter in ("ca", "cb")]
        try:
            codes.append(decode.decode(word, *counts, bits["ovf"]))
        except decode.DecodeError as error:
            raise SimulationError(f"conversion of {(stop - start) * 1e9:g} ns: {error}") from None
        # the reset itself moves the nodes, so crossings count from the START pin's edge
        crossings = measure.ring_crossings(time[running], [node[running] for node in nodes], 0.2 * setting.vdd)
        references.append(measure.elapsed(crossings, start, clock[0]))
    return codes, references


def word_saves():
    return [f"v({node})" for node in NODES] + ["v(xdut.sck)"] + [f"v({name})" for name in OUTPUTS] + ["i(vdd)"]


def conversion_figures(codes, references):
    figures = {}
    for interval, value, reference_count in zip(INTERVALS, codes, references):
        figures[f"code_{interval * 1e9:.0f}ns"] = value
        figures[f"crossings_{interval * 1e9:.0f}ns"] = reference_count
    return figures


def converted(setting, code, events, windows, stop_time, name):
    saves = word_saves()
    time, values = run(setting, name, macro(setting, events, stop_time, saves))
    codes, references = read_words(setting, time, values, saves, windows)
    return codes, references, time, values[:, saves.index("i(vdd)")]


# long counter run: a clear from a count of 47, then 1025 periods and a 1 us hold

COUNTER_DECK = """counter alone: clear from a count, 1025 periods, a 1 us hold
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vclr clr_drive 0 pwl(0 {{vdd}} 5n {{vdd}} 5.1n 0 {clear_on} 0 {clear_on_end} {{vdd}} {clear_off} {{vdd}} {clear_off_end} 0)
rclr clr_drive clr 1k
vck ck_drive 0 pulse(0 {{vdd}} {first_edge} 100p 100p 1.775n {period})
vgate gate_drive 0 pwl({gate})
rck ck_drive ck_in 1k
rgate gate_drive gate 1k
xgate vdd 0 ck_in gate ckn control_nand
xinv vdd 0 ckn ck control_inv
xdut vdd 0 ck clr {bits} ovf counter
{loads}
.option klu
.control
save {bits} ovf
tran 50p {stop}
wrdata {{out}} {bits} ovf
.endc
.end
"""
COUNTER_PERIOD = 3.75e-9
COUNTER_FIRST_EDGE = 10e-9
COUNTER_BEFORE_CLEAR = 47
COUNTER_EDGES = 1025


def counter_error(setting):
    """Error, in LSB, of counter A's word after a clear from a count of 47, then 1025 clock
    periods, read at once and again 1 us later. The gate opens and closes while the clock is low."""
    def edge(index):
        return COUNTER_FIRST_EDGE + index * COUNTER_PERIOD

    low = 2.5e-9
    first_stop = edge(COUNTER_BEFORE_CLEAR - 1) + low
    clear_on = first_stop + 5e-9
    resume = edge(COUNTER_BEFORE_CLEAR + 3) - 1e-9
    last = edge(COUNTER_BEFORE_CLEAR + 3 + COUNTER_EDGES - 1) + low
    gate = [(0, 0), (COUNTER_FIRST_EDGE - 1e-9, 1), (first_stop, 0), (resume, 1), (last, 0)]
    points = []
    for (time, level), (_, before) in zip(gate, [(0, 0)] + gate[:-1]):
        points += [f"{time:.6g} {before * setting.vdd:.6g}", f"{time + 0.1e-9:.6g} {level * setting.vdd:.6g}"]
    bits = " ".join(f"q{k}" for k in range(10))
    deck = COUNTER_DECK.format(header=setting.header, netlist=setting.netlist, bits=bits, gate=" ".join(points[1:]),
                               clear_on=f"{clear_on:.6g}", clear_on_end=f"{clear_on + 0.1e-9:.6g}",
                               clear_off=f"{clear_on + 3e-9:.6g}", clear_off_end=f"{clear_on + 3.1e-9:.6g}",
                               first_edge=f"{COUNTER_FIRST_EDGE:.6g}", period=f"{COUNTER_PERIOD:.6g}",
                               loads="\n".join(f"cload{k} q{k} 0 5f" for k in range(10)) + "\ncloadovf ovf 0 5f",
                               stop=f"{last + 1.05e-6:.6g}")
    time, values = run(setting, "counter", deck)
    errors = []
    for instant in (last + 10e-9, last + 1.04e-6):
        levels = [numpy.interp(instant, time, values[:, k]) > setting.vdd / 2 for k in range(11)]
        count = sum(int(level) << k for k, level in enumerate(levels[:10]))
        wrong = (count - COUNTER_EDGES) % decode.MODULUS
        errors.append(decode.PHASES * min(wrong, decode.MODULUS - wrong) + (0 if levels[10] else decode.PHASES * decode.MODULUS))
    return max(errors)


# the benches

def trim_bench():
    setting = Setting()
    code, saturated, frequencies = searched_code(setting)
    return {"code": code, "saturated": int(saturated), "lsb_ps": 1e12 / (decode.PHASES * frequencies[code]),
            "untrimmed_lsb_ps": 1e12 / (decode.PHASES * frequencies[16])}


def conv_bench():
    setting = Setting()
    code, saturated, frequencies = searched_code(setting)
    events, windows, end = conversion_events(code, 1e-9)
    with ThreadPoolExecutor(1) as pool:
        counter = pool.submit(counter_error, setting)
        codes, references, time, current = converted(setting, code, events, windows, end, "conv")
        counter_lsb = counter.result()
    inl, gain, offset = measure.linearity(INTERVALS, codes)
    _, start, stop, _ = windows[-1]
    figures = {"code": code, "saturated": int(saturated), "inl_lsb": inl, "gain_error_pct": gain, "offset_lsb": offset,
               "power_mw": 1e3 * measure.mean_power(time, current, setting.vdd, start, stop),
               "conversion_error_lsb": measure.word_error(codes, references),
               "counter_error_lsb": counter_lsb}
    figures["word_error_lsb"] = max(figures["conversion_error_lsb"], figures["counter_error_lsb"])
    return figures | conversion_figures(codes, references)


def typ_bench():
    setting = Setting()
    code, saturated, frequencies = searched_code(setting)
    release = 20e-9
    first = release + WAKE_CLOCKS * CLOCK_PERIOD
    events, windows, end = conversion_events(code, first)
    events["pd"] = [(0, 1), (release, 0)]
    events["clr"] = [(0, 1)] + events["clr"][1:]
    events["reference"] = reference(on_at=release)
    codes, references, _, _ = converted(setting, code, events, windows, end, "typ")
    figures = {"code": code, "saturated": int(saturated), "word_error_lsb": measure.word_error(codes, references)}
    return figures | conversion_figures(codes, references)


def pd_bench():
    setting = Setting()
    stop = 300e-9
    events = {"pd": [(0, 1)], "clr": [(0, 1), (5e-9, 0)], "reference": reference(on_at=1.0)}
    time, values = run(setting, "pd", macro(setting, events, stop, ["i(vdd)"], step="1n"))
    return {"idd_ua": 1e6 * measure.mean_current(time, values[:, 0], stop * 2 / 3, stop)}


# quick table: the dac by operating points, the ring at two bench currents

BLOCKS = """{title}
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
{body}
.end
"""
BENCH_CURRENTS = (14e-6, 26e-6)


def loaded_ring(ib_node="ib", pd="0", run="run", rst="rst"):
    """The ring with its fifteen samplers, their clock held low, as the macro loads it."""
    lines = [f"xring vdd 0 {pd} {ib_node} {run} {rst} {run} {ib_node} pb {ib_node} pb {' '.join(f'n{k}' for k in range(15))} cka ckb ring",
             "ccka cka 0 5f", "cckb ckb 0 5f"]
    lines += [f"xs{k} vdd 0 ck n{k} n{(k + 1) % 15} q{k} qb{k} sampler\ncq{k} q{k} 0 5f\ncqb{k} qb{k} 0 5f" for k in range(15)]
    return "\n".join(lines)


def dac_currents(setting):
    """IB at every code, with the ring's diode as its load and the ring held in reset."""
    body = [reference(), "vpd pd 0 0", "vrun run 0 0", "vrst rst 0 {vdd}", "vck ck 0 0",
            *(f"vt{bit} t{bit} 0 0" for bit in range(5)),
            "xdac vdd 0 iref pd t0 t1 t2 t3 t4 ib_dac dac", "vib ib_dac ib 0", loaded_ring(), ".control"]
    for code in range(trim.CODES):
        body += [f"alter vt{bit} dc={setting.vdd if code >> bit & 1 else 0}" for bit in range(5)]
        body += ["op", f"print -i(vib)"]
    body += ["echo done", ".endc"]
    folder_name = "quick_dac"
    deck = BLOCKS.format(title="dac currents at every code", header=setting.header, netlist=setting.netlist, body="\n".join(body))
    text = run_text(setting, folder_name, deck)
    currents = [abs(float(value)) for value in re.findall(r"^-i\(vib\)\s*=\s*(\S+)", text, re.M)]
    if len(currents) != trim.CODES:
        raise SimulationError(f"{folder_name}: {len(currents)} dac currents, not {trim.CODES}")
    return currents


def bench_ring_frequencies(setting):
    decks = []
    for current in BENCH_CURRENTS:
        body = [f"iib vdd ib dc {current:.6g}", "vpd pd 0 0", "vck ck 0 0",
                "vrun run_drive 0 pwl(0 0 2n 0 2.1n {vdd})", "rrun run_drive run 1k",
                "vrst rst_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)", "rrst rst_drive rst 1k", loaded_ring(),
                ".option klu", ".control", "save v(n0)", f"tran 20p {TABLE_STOP:.6g}", "wrdata {out} v(n0)", ".endc"]
        decks.append((f"quick_ring{current * 1e6:.0f}u",
                      BLOCKS.format(title="ring at a bench current", header=setting.header, netlist=setting.netlist, body="\n".join(body))))
    return [ring_frequency(name, time, values[:, 0], setting.vdd) for (name, _), (time, values) in zip(decks, run_all(setting, decks))]


def quick_table(setting):
    """Frequency at each code, on a power law through the two bench points, since a starved
    ring's frequency rises more slowly than its current."""
    currents = dac_currents(setting)
    low, high = bench_ring_frequencies(setting)
    exponent = math.log(high / low) / math.log(BENCH_CURRENTS[1] / BENCH_CURRENTS[0])
    return [low * (current / BENCH_CURRENTS[0]) ** exponent for current in currents]


def quick_code(setting):
    frequencies = quick_table(setting)
    code, saturated, _ = trim.search_table(frequencies)
    return code, saturated, frequencies


# fine-phase dnl: crossing times of the running ring, shifted by each sampler's offset

STAIRCASE_MV = 400
STAIRCASE_STEP_MV = 10
STEP_NS = 3.0
# within a step: clock rises, decision read, clock falls (ns); the read waits 1.7 ns for ss
CLOCK_RISE, DECISION, CLOCK_FALL = 0.8, 2.5, 2.7
FORCE_OHMS = {"run": "1e12", "offset": "10"}


def dnl_deck(setting, code, mode, node_levels):
    """One netlist for both runs, so that a mismatch sample stays the same; only sources differ."""
    running = mode == "run"
    body = [reference(), *(f"vt{bit} t{bit} 0 {setting.vdd if code >> bit & 1 else 0}" for bit in range(5)),
            f"vpd pd 0 {0 if running else setting.vdd}",
            "vrun run_drive 0 " + ("pwl(0 0 2n 0 2.1n {vdd})" if running else "0"), "rrun run_drive run 1k",
            "vrst rst_drive 0 " + ("pwl(0 {vdd} 2n {vdd} 2.1n 0)" if running else "0"), "rrst rst_drive rst 1k",
            "xdac vdd 0 iref pd t0 t1 t2 t3 t4 ib dac", loaded_ring(),
            "vck ck_drive 0 " + node_levels["clock"], "rck ck_drive ck_in 1k", "xck vdd 0 ck_in ck control_drive"]
    body += [f"rforce{k} n{k} force{k} {FORCE_OHMS[mode]}\nvforce{k} force{k} 0 {node_levels[k]}" for k in range(15)]
    saves = [f"v(n{k})" for k in range(15)] if running else [f"v(q{k})" for k in range(15)]
    stop = node_levels["stop"]
    step = "10p" if running else "50p"
    body += [".option klu", ".control", f"save {' '.join(saves)}", f"tran {step} {stop:.6g}", f"wrdata {{out}} {' '.join(saves)}", ".endc"]
    return BLOCKS.format(title=f"ring with samplers, {mode}", header=setting.header, netlist=setting.netlist, body="\n".join(body))


def staircase(common, signs, steps):
    """Node levels for the offset run: each node at common + sign * x / 2 with x stepping up."""
    levels = {}
    for k in range(15):
        points = []
        for index, step in enumerate(steps):
            value = common + signs[k] * step / 2
            points += [(index * STEP_NS * 1e-9, value), ((index + 1) * STEP_NS * 1e-9 - 0.1e-9, value)]
        levels[k] = "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"
    return levels


def sampler_offsets(setting, code):
    """Offset of each sampler, in volts of N[k] - N[k+1], at a high and a low common mode."""
    steps = numpy.arange(-STAIRCASE_MV, STAIRCASE_MV + 0.5, STAIRCASE_STEP_MV) * 1e-3
    # the first clock after power-up decides from an unsettled latch, so it is repeated and dropped
    applied = numpy.concatenate((steps[:1], steps))
    alternate = [1 if k % 2 == 0 else -1 for k in range(15)]
    shifted = [1] + [1 if k % 2 else -1 for k in range(1, 15)]
    clock = "pwl(" + " ".join(f"{(index * STEP_NS + CLOCK_RISE) * 1e-9:.6g} 0 {(index * STEP_NS + CLOCK_RISE + 0.1) * 1e-9:.6g} "
                              f"{setting.vdd:.6g} {(index * STEP_NS + CLOCK_FALL) * 1e-9:.6g} {setting.vdd:.6g} "
                              f"{(index * STEP_NS + CLOCK_FALL + 0.1) * 1e-9:.6g} 0"
                              for index in range(len(applied))) + ")"
    stop = len(applied) * STEP_NS * 1e-9
    decks, plan = [], []
    for common in (0.7 * setting.vdd, 0.28 * setting.vdd):
        for name, signs in (("a", alternate), ("b", shifted)):
            levels = staircase(common, signs, applied) | {"clock": clock, "stop": stop}
            decks.append((f"offset_{name}_{common:.2f}", dnl_deck(setting, code, "offset", levels)))
            plan.append((common, signs))
    offsets = {}
    for (common, signs), (time, values) in zip(plan, run_all(setting, decks)):
        for k in range(15):
            if signs[k] == signs[(k + 1) % 15]:
                continue
            direction = 1 if signs[k] > 0 else -1
            decisions = numpy.array([numpy.interp((index * STEP_NS + DECISION) * 1e-9, time, values[:, k]) > setting.vdd / 2
                                     for index in range(1, len(applied))])
            try:
                offsets[(k, round(common, 2))] = measure.flip_point(direction * steps, decisions)
            except measure.MeasureError as error:
                raise SimulationError(f"sampler {k} at {common:.2f} V: {error}") from None
    return offsets


def dnl_bench():
    setting = Setting()
    code, saturated, _ = quick_code(setting)
    stop = 60e-9
    idle = {k: "0" for k in range(15)} | {"clock": "0", "stop": stop}
    time, nodes = run(setting, "dnl_run", dnl_deck(setting, code, "run", idle))
    offsets = sampler_offsets(setting, code)
    swing = 0.2 * setting.vdd
    shifted = []
    for k in range(15):
        first, second = nodes[:, k], nodes[:, (k + 1) % 15]
        for when in measure.pair_crossings(time, first, second, swing):
            slope = numpy.interp(when + 1e-12, time, first - second) - numpy.interp(when - 1e-12, time, first - second)
            slope /= 2e-12
            common = numpy.interp(when, time, first)
            level = 0.7 * setting.vdd if common > setting.vdd / 2 else 0.28 * setting.vdd
            shifted.append(when + offsets[(k, round(level, 2))] / slope)
    shifted = numpy.sort(shifted)
    late = shifted[shifted > stop - 20e-9]
    if len(late) < 31:
        raise SimulationError(f"dnl: {len(late)} crossings in the last 20 ns, 31 needed")
    window = late[-31:]
    period = window[-1] - window[0]
    return {"code": code, "saturated": int(saturated), "dnl_lsb": measure.dnl(window[:-1], period),
            "lsb_ps": period / 30 * 1e12}


# power-down release

def release_deck(setting, code, release, stop):
    """PD falls, IREF steps on and the ring starts at the same instant, with the held code."""
    body = [reference(on_at=release), *(f"vt{bit} t{bit} 0 {setting.vdd if code >> bit & 1 else 0}" for bit in range(5)),
            f"vpd pd_drive 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 0.1e-9:.6g} 0)", "rpd pd_drive pd 1k",
            f"vrun run_drive 0 pwl(0 0 {release:.6g} 0 {release + 0.1e-9:.6g} {{vdd}})", "rrun run_drive run 1k",
            f"vrst rst_drive 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 0.1e-9:.6g} 0)", "rrst rst_drive rst 1k",
            "vck ck 0 0", "xdac vdd 0 iref pd t0 t1 t2 t3 t4 ib dac", loaded_ring(),
            ".option klu", ".control", "save v(n0)", f"tran 50p {stop:.6g}", "wrdata {out} v(n0)", ".endc"]
    return BLOCKS.format(title="power-down release", header=setting.header, netlist=setting.netlist, body="\n".join(body))


def release_bench():
    setting = Setting()
    code, saturated, _ = quick_code(setting)
    release = 20e-9
    time, values = run(setting, "release", release_deck(setting, code, release, release + 1e-6))
    edges = measure.level_crossings(time, values[:, 0], setting.vdd / 2)
    return {"code": code, "saturated": int(saturated), "settle_ns": 1e9 * measure.settle_time(edges, release)}


BENCHES = {"trim": trim_bench, "conv": conv_bench, "typ": typ_bench, "dnl": dnl_bench, "pd": pd_bench, "release": release_bench}
