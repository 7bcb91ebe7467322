"""Release from a long power-down with the held code, read from the filtered lines while the
ring waits in reset: each line's error against its settled DC voltage, turned into the ring's
frequency error through that line's own sensitivity. The release row takes its settling time,
and the release_mismatch row its error at the first count; release_running checks the method
against the running ring on the whole macro."""

import numpy

from bulwark import measure
from bulwark.benches import search
from bulwark.spice import Session, SimulationError, Setting, analog_deck, check, code_events

# the wake-up logic's 32 MHz clock, SETTLE's length in its clocks, and PD's fall
CLOCK = 1 / 32e6
SETTLE_CLOCKS = 7
RELEASE = 5e-9
CLEAR_AFTER_RELEASE = 2e-9
# START of the first count, 80 ns after the hand-over
FIRST_COUNT = 300e-9
TOLERANCE = 0.01
# about 3 mV on a line through its filter resistor
PROBE_CURRENT = 5e-9
LINES = ("ng", "pg")
DIODES = {"ng": "ib", "pg": "pb"}
PROBES = "\n".join(f"iprobe_{line} 0 {line} dc 0" for line in LINES)


def probe(session, line, current):
    check(f"{session.name}, probe on {line}", session.command(f"alter @iprobe_{line}[dc] = {current:.6g}"))


def figures():
    setting = Setting()
    # the lines, their buffers and the ring's sensitivity need the samplers, ring, bias and DAC
    with Session(setting, "handover", analog_deck(setting, "handover", extra=PROBES)) as session:
        code, saturated, table = search.search(session)
        running = code_events(code) | {"clr": [(0, 1)]}
        nets = list(LINES) + list(DIODES.values())
        dc = session.operating_point(running, nets)

        # each line moved on its own by a current into it, the ring run as in the search
        sensitivities = {}
        for line in LINES:
            probe(session, line, PROBE_CURRENT)
            frequency, moved = search.frequency_and_start(session, f"moved_{line}", code, search.SEARCH_SKIP,
                                                          search.SEARCH_PERIODS, table, LINES)
            probe(session, line, 0)
            sensitivities[line] = measure.line_sensitivity(table[code], frequency, dc[line], moved[line])

        # lines discharged as after any length of power-down; PD falls with IREF stepping on and
        # SETTLE high for seven clocks, while the ring stays in reset
        handover = RELEASE + SETTLE_CLOCKS * CLOCK
        events = code_events(code) | {"pd": [(0, 1), (RELEASE, 0)], "settle": [(0, 0), (RELEASE, 1), (handover, 0)],
                                      "clr": [(0, 1), (RELEASE + CLEAR_AFTER_RELEASE, 0)]}
        saves = [f"v({net})" for net in nets]
        time, values = session.transient("release", events, RELEASE + FIRST_COUNT, saves, step="0.1n", most="0.5n",
                                         reference_on=RELEASE)

    if time[-1] < RELEASE + FIRST_COUNT * 0.999:
        raise SimulationError(f"handover: the run ended at {time[-1] * 1e9:.1f} ns")
    column = {net: values[:, index] for index, net in enumerate(nets)}
    errors = numpy.column_stack([column[line] - dc[line] for line in LINES])
    error = measure.frequency_error(errors, [sensitivities[line] for line in LINES])
    first_count = float(numpy.interp(RELEASE + FIRST_COUNT, time, error))
    line_errors = [float(numpy.interp(RELEASE + FIRST_COUNT, time, errors[:, index])) for index in range(len(LINES))]
    try:
        settle = measure.settle_within(time, error, RELEASE, TOLERANCE)
    except measure.MeasureError:
        if abs(first_count) <= TOLERANCE:
            raise
        settle = FIRST_COUNT

    at_handover = {net: float(numpy.interp(handover, time, column[net])) for net in nets}
    return {"code": code, "saturated": int(saturated),
            "error_pct": 100 * abs(first_count), "signed_error_pct": 100 * first_count, "settle_ns": 1e9 * settle,
            "ng_error_mv": 1e3 * line_errors[0], "pg_error_mv": 1e3 * line_errors[1],
            "ng_nb_handover_mv": 1e3 * (at_handover["ng"] - at_handover["ib"]),
            "pg_pb_handover_mv": 1e3 * (at_handover["pg"] - at_handover["pb"]),
            "ng_pct_per_mv": sensitivities["ng"] / 10, "pg_pct_per_mv": sensitivities["pg"] / 10}
