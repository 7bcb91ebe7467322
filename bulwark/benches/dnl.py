"""Fine-phase DNL: the running ring's 30 crossings, each moved by its sampler's effective
crossing time, which complementary ramps at the ring's own slopes find against the sampler clock."""

import numpy

from bulwark import decode, measure
from bulwark.benches import search
from bulwark.spice import NODES, SAMPLER_CLOCK, Session, Setting, SimulationError, code_events, macro_deck

STAGES = decode.STAGES
RUN_STOP = 41e-9
FORCE_OHMS = 10
OPEN_OHMS = 1e12

# one cycle of the ramp runs (ns from its start): clear, nodes back to their starting rails,
# START, STOP, both low again, and the read of PH
CYCLE = 3.0e-9
CLEAR_END, RETURN, START_AT, STOP_AT, RELEASE_AT, READ_AT = 0.3e-9, 0.35e-9, 0.5e-9, 0.8e-9, 2.6e-9, 2.9e-9
RETURN_EDGE = 0.1e-9

KINDS = ("high", "low")
EARLY, LATE = -200e-12, 300e-12
WINDOW = 40e-12
BISECTIONS = 4
COARSE = numpy.arange(-160e-12, 161e-12, 40e-12)


def configurations():
    """Five sets of disjoint node pairs that hold every sampler's pair twice, first for the high
    crossing (the pair's first node rising) and then for the low one. Pairs of a set share no
    node, so each pair's ramps can sit at their own time."""
    sets = [[(start + 2 * step) % STAGES for step in range(7)] for start in (0, 1, 7, 8)] + [[6, 14]]
    seen, configs = set(), []
    for firsts in sets:
        configs.append([((k, (k + 1) % STAGES), "low" if k in seen else "high") for k in firsts])
        seen.update(firsts)
    return configs


CONFIGURATIONS = configurations()


def forcing():
    lines = []
    for k in range(STAGES):
        lines += [f"rforce{k} n{k} force{k} {OPEN_OHMS:g}", f"vforce{k} force{k} 0 pwl(0 0 1 0)"]
    return "\n".join(lines)


def ring_crossings(time, nodes, vdd):
    """The last 31 crossings of adjacent node pairs: time, sampler, kind, crossing voltage, and
    the rising and falling node's slopes there."""
    found = []
    for k in range(STAGES):
        first, second = nodes[k], nodes[(k + 1) % STAGES]
        for when in measure.pair_crossings(time, first, second, 0.2 * vdd):
            slope_first = (numpy.interp(when + 5e-12, time, first) - numpy.interp(when - 5e-12, time, first)) / 10e-12
            slope_second = (numpy.interp(when + 5e-12, time, second) - numpy.interp(when - 5e-12, time, second)) / 10e-12
            if slope_first * slope_second >= 0:
                raise SimulationError(f"dnl: nodes {k} and {(k + 1) % STAGES} cross without moving apart")
            rising, falling = (slope_first, slope_second) if slope_first > 0 else (slope_second, slope_first)
            found.append((when, k, "high" if slope_first > 0 else "low", float(numpy.interp(when, time, first)), rising, -falling))
    found.sort()
    if len(found) < 31:
        raise SimulationError(f"dnl: {len(found)} crossings in the run, 31 needed")
    return found[-31:]


class Ramps:
    """Node and input waveforms of a ramp run, built cycle by cycle."""

    def __init__(self, vdd, clock_delay, shapes):
        self.vdd, self.clock_delay, self.shapes = vdd, clock_delay, shapes
        self.cycles = 0
        self.clocks = []
        self.nodes = {k: [(0.0, 0.0)] for k in range(STAGES)}
        self.events = {"clr": [(0, 1)], "start": [(0, 0)], "stop": [(0, 0)]}

    def cycle(self, items, offsets):
        """One clock of the samplers on (pair, kind) items; offsets[pair] is the crossing's time
        after the clock's midpoint."""
        begin = self.cycles * CYCLE
        self.cycles += 1
        self.events["clr"] += [(begin, 1), (begin + CLEAR_END, 0)]
        self.events["start"] += [(begin + START_AT, 1), (begin + RELEASE_AT, 0)]
        self.events["stop"] += [(begin + STOP_AT, 1), (begin + RELEASE_AT, 0)]
        clock = begin + STOP_AT + self.clock_delay
        self.clocks.append(clock)
        used = set()
        for pair, kind in items:
            level, rising, falling = self.shapes[(pair[0], kind)]
            crossing = clock + offsets[pair]
            up, down = (pair[0], pair[1]) if kind == "high" else (pair[1], pair[0])
            self._ramp(up, begin, [(crossing - level / rising, 0.0), (crossing + (self.vdd - level) / rising, self.vdd)])
            self._ramp(down, begin, [(crossing - (self.vdd - level) / falling, self.vdd), (crossing + level / falling, 0.0)])
            used.update(pair)
        for k in set(range(STAGES)) - used:
            self._ramp(k, begin, [])
        return begin + READ_AT

    def _ramp(self, k, begin, points):
        last_time, last = self.nodes[k][-1]
        first = points[0][1] if points else 0.0
        self.nodes[k] += [(begin + RETURN, last), (begin + RETURN + RETURN_EDGE, first)] + points

    def sources(self):
        return {k: " ".join(f"{time:.9g} {value:.6g}" for time, value in points) for k, points in self.nodes.items()}

    def stop(self):
        return self.cycles * CYCLE


def run_ramps(session, code, ramps, label):
    for k, text in ramps.sources().items():
        session.command(f"alter @vforce{k}[pwl] = [ {text} ]")
    events = code_events(code) | ramps.events
    saves = [f"v({SAMPLER_CLOCK})"] + [f"v(ph{k})" for k in range(STAGES)]
    # the reference stays off, so the starved stages carry no current against the forcing
    return session.transient(label, events, ramps.stop(), saves, reference_on=1.0)


def clock_errors(time, values, vdd, ramps):
    """How much later than planned the sampler clock rose in each cycle."""
    rises = measure.level_crossings(time, values[:, 0], vdd / 2)
    errors = []
    for planned in ramps.clocks:
        near = rises[numpy.abs(rises - planned) < 0.2e-9]
        if len(near) != 1:
            raise SimulationError(f"dnl: {len(near)} sampler clock edges near {planned * 1e9:.3f} ns, one expected")
        errors.append(near[0] - planned)
    return errors


def decisions(time, values, vdd, reads):
    """PH bits at each read time, as logic levels."""
    bits = []
    for instant in reads:
        try:
            bits.append([measure.logic_level(f"PH{k}", numpy.interp(instant, time, values[:, 1 + k]), vdd) for k in range(STAGES)])
        except measure.MeasureError as error:
            raise SimulationError(f"dnl ramp run at {instant * 1e9:.2f} ns: {error}") from None
    return bits


def crossed(bit, kind):
    return bit == (1 if kind == "high" else 0)


def clock_delay(session, code, vdd):
    """STOP pin to the sampler clock's midpoint, from two plain cycles."""
    ramps = Ramps(vdd, 0.0, {})
    ramps.cycle([], {})
    ramps.cycle([], {})
    time, values = run_ramps(session, code, ramps, "clock")
    rises = measure.level_crossings(time, values[:, 0], vdd / 2)
    delays = [rise - (index * CYCLE + STOP_AT) for index, rise in enumerate(rises[rises > CLEAR_END][:2])]
    if len(delays) != 2:
        raise SimulationError(f"dnl: {len(delays)} sampler clock edges in two cycles")
    return delays[1]


def effective_crossings(session, code, vdd, shapes):
    """Each sampler's crossing offset after the clock's midpoint at which its decision turns, for
    both kinds."""
    delay = clock_delay(session, code, vdd)

    # coarse sweep of each kind for its common aperture
    ramps = Ramps(vdd, delay, shapes)
    reads = {}
    for kind in KINDS:
        items = [(pair, kind) for pair, _ in CONFIGURATIONS[0]]
        ramps.cycle(items, {pair: EARLY for pair, _ in items})
        reads[kind] = [ramps.cycle(items, {pair: offset for pair, _ in items}) for offset in COARSE]
    time, values = run_ramps(session, code, ramps, "coarse")
    errors = clock_errors(time, values, vdd, ramps)
    centre = {}
    for index, kind in enumerate(KINDS):
        bits = decisions(time, values, vdd, reads[kind])
        first_cycle = index * (len(COARSE) + 1) + 1
        actual = [offset - errors[first_cycle + step] for step, offset in enumerate(COARSE)]
        flips = []
        for (first, _), _ in CONFIGURATIONS[0]:
            later = [offset for offset, row in zip(actual, bits) if not crossed(row[first], kind)]
            if not later:
                raise SimulationError(f"dnl: sampler {first} took every coarse {kind} crossing, up to {COARSE[-1] * 1e12:.0f} ps late")
            flips.append(later[0])
        centre[kind] = float(numpy.median(flips)) - (COARSE[1] - COARSE[0]) / 2

    # bisection for every sampler and kind at once; each test follows a clock that left the
    # sampler's decision the other way from the last test's, so the search closes from both sides
    bounds = {(pair, kind): [centre[kind] - WINDOW, centre[kind] + WINDOW] for items in CONFIGURATIONS for pair, kind in items}
    for step in range(BISECTIONS):
        history = step % 2 == 0
        ramps = Ramps(vdd, delay, shapes)
        tests = []
        for items in CONFIGURATIONS:
            ramps.cycle(items, {pair: EARLY if history else LATE for pair, _ in items})
            middle = {pair: sum(bounds[(pair, kind)]) / 2 for pair, kind in items}
            tests.append((items, middle, len(ramps.clocks), ramps.cycle(items, middle)))
        time, values = run_ramps(session, code, ramps, f"bisection{step}")
        bits = decisions(time, values, vdd, [test[-1] for test in tests])
        errors = clock_errors(time, values, vdd, ramps)

        # the crossing's offset from the clock that really came, which can move by a few ps
        for (items, middle, cycle, _), row in zip(tests, bits):
            for pair, kind in items:
                side = 0 if crossed(row[pair[0]], kind) else 1
                bound = bounds[(pair, kind)]
                bound[side] = min(max(middle[pair] - errors[cycle], bound[0]), bound[1])

    effective = {}
    with open(session.folder / "effective.txt", "w") as log:
        for (pair, kind), (low, high) in bounds.items():
            log.write(f"{pair[0]} {kind} {low * 1e12:.2f} {high * 1e12:.2f} ps\n")
    for (pair, kind), (low, high) in bounds.items():
        if min(low - (centre[kind] - WINDOW), centre[kind] + WINDOW - high) < 1e-15:
            raise SimulationError(f"dnl: sampler {pair[0]} ({kind} crossing) turns outside the window of "
                                  f"{WINDOW * 1e12:.0f} ps around {centre[kind] * 1e12:.0f} ps")
        effective[(pair[0], kind)] = (low + high) / 2
    return effective


def figures():
    setting = Setting()
    vdd = setting.vdd
    with Session(setting, "dnl", macro_deck(setting, "dnl", forcing())) as session:
        code, saturated, _ = search.search(session)
        events = search.run_events(code)
        time, values = session.transient("run", events, RUN_STOP, [f"v({node})" for node in NODES])
        window = ring_crossings(time, [values[:, k] for k in range(STAGES)], vdd)
        shapes = {}
        for _, k, kind, level, rising, falling in window:
            shapes[(k, kind)] = (level, rising, falling)
        if len(shapes) != 2 * STAGES:
            raise SimulationError(f"dnl: the last period holds {len(shapes)} of the {2 * STAGES} sampler and kind pairs")
        for k in range(STAGES):
            session.command(f"alter rforce{k} {FORCE_OHMS}")
        effective = effective_crossings(session, code, vdd, shapes)

    # a crossing counts as sampled once the clock's midpoint plus the sampler's offset has passed it
    shifted = [when - effective[(k, kind)] for when, k, kind, *_ in window]
    period = shifted[-1] - shifted[0]
    aperture = [effective[(k, "high")] - effective[(k, "low")] for k in range(STAGES)]
    return {"code": code, "saturated": int(saturated), "dnl_lsb": measure.dnl(shifted[:-1], period),
            "ring_dnl_lsb": measure.dnl([row[0] for row in window[:-1]], window[-1][0] - window[0][0]),
            "lsb_ps": 1e12 * period / decode.PHASES, "kind_difference_ps": 1e12 * max(numpy.abs(aperture))}
