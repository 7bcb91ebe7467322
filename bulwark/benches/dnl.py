"""Fine-phase DNL: the running ring's 30 crossings, each moved by its sampler's effective
crossing time, which complementary ramps at the ring's own slopes find against the sampler clock."""

import numpy

from bulwark import decode, measure
from bulwark.benches import search
from bulwark.spice import (NODES, SAMPLER_CLOCK, Session, Setting, SimulationError, analog_deck, code_events, macro_body,
                           prefix_deck)

STAGES = decode.STAGES
KINDS = ("high", "low")
RUN_STOP = 26e-9
FORCE_OHMS = 10

# one cycle of the ramp runs (from its start): clear, inputs back to their starting rails,
# START, STOP, both low again, and the read of PH
CYCLE = 5.2e-9
CLEAR_END, RETURN, START_AT, STOP_AT, RELEASE_AT, READ_AT = 1.0e-9, 1.1e-9, 2.6e-9, 3.0e-9, 4.7e-9, 5.1e-9
RETURN_EDGE = 0.1e-9

# The clock that sets each latch's last decision comes from CLR, which raises SCK 0.9 ns (tt) to
# 1.3 ns (ss) after its edge. The clear before it is as long as a cycle's, because 0.5 ns left
# the stop latch set at ss, and SCK falls 1.3 to 2 ns after that clear ends.
HOLD = 2.8e-9

# samplers turn 25 to 65 ps after the clock at the corners, and mismatch moves them by up to about
# 30 ps; six steps halve the window to 2.5 ps, since a 6 ps bracket moved the DNL by 0.05 LSB
WINDOW = (-40e-12, 120e-12)
BISECTIONS = 6
BRACKET = 2.5e-12
# a test that lands off its bracket's middle narrows it less, so a few more steps may follow
MOST_STEPS = 12
# the latch's decision integrates within 0.3 ps of a 5 ps step at 10 ps, and 5.7 ps off at 20 ps
RAMP_STEP = "10p"


def ramp_body():
    """The samplers, which the macro creates first, each with its two inputs on nets of their
    own, so every sampler can be driven alone. Only node names change, so the samplers' devices
    and their order, and with them a mismatch sample's draws, are those of the macro."""
    lines, found = [], 0
    for line in macro_body(through="sampler").splitlines():
        words = line.split()
        if len(words) == 9 and words[0].lower().startswith("xs") and words[-1].lower() == "sampler":
            k = int(words[0][2:])
            words[4:6] = [f"inp{k}", f"inn{k}"]
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != STAGES:
        raise SimulationError(f"dnl: {found} sampler instances in the macro, {STAGES} expected")
    forcing = []
    for k in range(STAGES):
        for side in ("inp", "inn"):
            forcing += [f"rforce_{side}{k} {side}{k} force_{side}{k} {FORCE_OHMS}", f"vforce_{side}{k} force_{side}{k} 0 pwl(0 0 1 0)"]
    return "\n".join(lines), "\n".join(forcing)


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
    """Sampler input and control waveforms of a ramp run, built cycle by cycle."""

    def __init__(self, vdd, clock_delay, shapes):
        self.vdd, self.clock_delay, self.shapes = vdd, clock_delay, shapes
        self.time = 0.0
        self.clocks = []
        self.holds = []
        self.inputs = {(side, k): [(0.0, 0.0)] for side in ("inp", "inn") for k in range(STAGES)}
        self.events = {"clr": [(0, 1)], "start": [(0, 0)], "stop": [(0, 0)]}

    def _clock(self, delay):
        begin = self.time
        self.time += CYCLE
        self.events["clr"] += [(begin, 1), (begin + CLEAR_END, 0)]
        self.events["start"] += [(begin + START_AT, 1), (begin + RELEASE_AT, 0)]
        self.events["stop"] += [(begin + STOP_AT, 1), (begin + RELEASE_AT, 0)]
        self.clocks.append(begin + STOP_AT + (self.clock_delay if delay is None else delay))
        return begin

    def cycle(self, tests, delay=None):
        """One clock of the samplers; tests[k] is (kind, offset) for sampler k, the crossing's time
        after the clock's midpoint, and delay, if given, the STOP to clock delay that this cycle
        is planned on. Returns the time at which PH is read."""
        begin = self._clock(delay)
        for k in range(STAGES):
            if k not in tests:
                self._ramp(("inp", k), begin + RETURN, [])
                self._ramp(("inn", k), begin + RETURN, [])
                continue
            kind, offset = tests[k]
            level, rising, falling = self.shapes[(k, kind)]
            crossing = self.clocks[-1] + offset
            up = [(crossing - level / rising, 0.0), (crossing + (self.vdd - level) / rising, self.vdd)]
            down = [(crossing - (self.vdd - level) / falling, self.vdd), (crossing + level / falling, 0.0)]
            self._ramp(("inp", k), begin + RETURN, up if kind == "high" else down)
            self._ramp(("inn", k), begin + RETURN, down if kind == "high" else up)
        return begin + READ_AT

    def held(self, kind, after):
        """Every sampler's inputs at the levels that a crossing of the kind leaves (after) or has
        not reached yet, for the clock that the next cycle's CLR gives. A clear first lets SCK
        fall, and SCK, which is high whenever CLR is, rises again with the next cycle's CLR."""
        begin = self.time
        self.time += HOLD
        self.events["clr"] += [(begin, 1), (begin + CLEAR_END, 0)]
        self.holds.append(self.time)
        high = (kind == "high") == after
        for k in range(STAGES):
            self._ramp(("inp", k), begin + RETURN, [], self.vdd if high else 0.0)
            self._ramp(("inn", k), begin + RETURN, [], 0.0 if high else self.vdd)

    def _ramp(self, key, turn, points, level=0.0):
        last = self.inputs[key][-1][1]
        first = points[0][1] if points else level
        self.inputs[key] += [(turn, last), (turn + RETURN_EDGE, first)] + points

    def sources(self):
        return {key: " ".join(f"{time:.9g} {value:.6g}" for time, value in points) for key, points in self.inputs.items()}

    def stop(self):
        return self.time


def run_ramps(session, code, ramps, label):
    session.command("\n".join(f"alter @vforce_{side}{k}[pwl] = [ {text} ]" for (side, k), text in ramps.sources().items()))
    events = code_events(code) | ramps.events
    saves = [f"v({SAMPLER_CLOCK})"] + [f"v(ph{k})" for k in range(STAGES)]
    # the reference stays off, since the samplers' deck holds no DAC to take it
    return session.transient(label, events, ramps.stop(), saves, step=RAMP_STEP, most=RAMP_STEP, reference_on=1.0)


def clock_errors(time, values, vdd, ramps):
    """How much later than planned the sampler clock rose in each cycle. Every held clock must
    have risen after its CLR edge and before the STOP of the same cycle."""
    rises = measure.level_crossings(time, values[:, 0], vdd / 2)
    for planned in ramps.holds:
        near = rises[(rises > planned) & (rises < planned + STOP_AT)]
        if len(near) != 1:
            raise SimulationError(f"dnl: {len(near)} sampler clock edges after CLR at {planned * 1e9:.3f} ns, one expected")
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
    """STOP pin to the sampler clock's midpoint, from the second of two plain cycles."""
    ramps = Ramps(vdd, 0.0, {})
    ramps.cycle({})
    ramps.cycle({})
    time, values = run_ramps(session, code, ramps, "clock")
    rises = measure.level_crossings(time, values[:, 0], vdd / 2)
    rises = rises[rises > CLEAR_END]
    if len(rises) != 2:
        raise SimulationError(f"dnl: {len(rises)} sampler clock edges in two cycles")
    return rises[1] - (CYCLE + STOP_AT)


def narrow(bound, tested, crossed_there):
    """A bracket [low, high] after a test at the tested offset; a test outside the bracket
    moves the bound on its side no further than the other bound."""
    low, high = bound
    if not low <= high:
        raise SimulationError(f"dnl: bracket from {low * 1e12:.2f} to {high * 1e12:.2f} ps runs backwards")
    if crossed_there:
        return [min(max(tested, low), high), high]
    return [low, max(min(tested, high), low)]


def open_brackets(bounds, width=BRACKET):
    """The sampler and kind pairs whose bracket is still wider than the width."""
    return sorted(key for key, (low, high) in bounds.items() if high - low > width * (1 + 1e-9))


def effective_crossings(session, code, vdd, shapes):
    """Each sampler's crossing offset after the clock's midpoint at which its decision turns,
    for both kinds, by bisection over the whole window for every sampler and kind at once."""
    delay = clock_delay(session, code, vdd)

    # Each kind's test clock is planned on its own delay, because the fifteen samplers' ramps
    # kick the clock line, and at ss the low kind's clock came 10 to 17 ps later than a shared
    # delay planned. Each test follows a clock that left the decision the other way from the
    # last step's, so the search closes from both sides.
    delays = {kind: delay for kind in KINDS}
    bounds = {(k, kind): [WINDOW[0], WINDOW[1]] for k in range(STAGES) for kind in KINDS}
    for step in range(MOST_STEPS):
        if step >= BISECTIONS and not open_brackets(bounds):
            break
        ramps = Ramps(vdd, delay, shapes)
        tests = []
        for kind in KINDS:
            ramps.held(kind, after=step % 2 == 0)
            middle = {k: sum(bounds[(k, kind)]) / 2 for k in range(STAGES)}
            tests.append((kind, middle, len(ramps.clocks), ramps.cycle({k: (kind, middle[k]) for k in range(STAGES)}, delays[kind])))
        time, values = run_ramps(session, code, ramps, f"bisection{step}")
        bits = decisions(time, values, vdd, [test[-1] for test in tests])
        errors = clock_errors(time, values, vdd, ramps)

        # the crossing's offset from the clock that really came
        for (kind, middle, cycle, _), row in zip(tests, bits):
            delays[kind] += errors[cycle]
            for k in range(STAGES):
                bounds[(k, kind)] = narrow(bounds[(k, kind)], middle[k] - errors[cycle], crossed(row[k], kind))

    with open(session.folder / "effective.txt", "w") as log:
        for (k, kind), (low, high) in sorted(bounds.items()):
            log.write(f"{k} {kind} {low * 1e12:.2f} {high * 1e12:.2f} ps\n")
    effective = {}
    for (k, kind), (low, high) in bounds.items():
        if low <= WINDOW[0] or high >= WINDOW[1]:
            raise SimulationError(f"dnl: sampler {k} ({kind} crossing) turns outside the window of "
                                  f"{WINDOW[0] * 1e12:.0f} to {WINDOW[1] * 1e12:.0f} ps after the clock")
        effective[(k, kind)] = (low + high) / 2
    wide = open_brackets(bounds)
    if wide:
        k, kind = wide[0]
        raise SimulationError(f"dnl: {len(wide)} brackets still wider than {BRACKET * 1e12:g} ps after {MOST_STEPS} steps, "
                              f"sampler {k} ({kind} crossing) among them")
    return effective


def figures():
    setting = Setting()
    vdd = setting.vdd
    # the search and the ring's run need the samplers, ring, bias and DAC
    with Session(setting, "dnl", analog_deck(setting, "dnl")) as session:
        code, saturated, _ = search.search(session)
        time, values = session.transient("run", search.run_events(code), RUN_STOP, [f"v({node})" for node in NODES])
    window = ring_crossings(time, [values[:, k] for k in range(STAGES)], vdd)
    shapes = {(k, kind): (level, rising, falling) for _, k, kind, level, rising, falling in window}
    if len(shapes) != 2 * STAGES:
        raise SimulationError(f"dnl: the last period holds {len(shapes)} of the {2 * STAGES} sampler and kind pairs")

    # the samplers alone, their inputs driven one by one, SCK from the control's clock stage
    body, forcing = ramp_body()
    with Session(setting, "dnl_ramps", prefix_deck(setting, "dnl ramps", "sampler", forcing, body)) as session:
        effective = effective_crossings(session, code, vdd, shapes)

    # a crossing counts as sampled once the clock's midpoint plus the sampler's offset has passed it
    shifted = [when - effective[(k, kind)] for when, k, kind, *_ in window]
    period = shifted[-1] - shifted[0]
    aperture = [effective[(k, "high")] - effective[(k, "low")] for k in range(STAGES)]
    return {"code": code, "saturated": int(saturated), "dnl_lsb": measure.dnl(shifted[:-1], period),
            "ring_dnl_lsb": measure.dnl([row[0] for row in window[:-1]], window[-1][0] - window[0][0]),
            "lsb_ps": 1e12 * period / decode.PHASES, "kind_difference_ps": 1e12 * max(numpy.abs(aperture))}
