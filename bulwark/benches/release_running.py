"""Release from a long power-down with the held code on the whole macro, the ring running from
the release: the time to 1 % of the final frequency, the final frequency taken from the lines'
settled DC voltages. It checks the handover bench's method, which the release row uses."""

import numpy

from bulwark import measure
from bulwark.benches import search
from bulwark.benches.handover import CLOCK, RELEASE, SETTLE_CLOCKS
from bulwark.spice import Session, Setting, SimulationError, code_events, macro_deck

# the tail's eight periods start about 20 ns after the hand-over at 224 ns
RUN = 270e-9
TAIL_PERIODS = 8
# the macro's nets of the filtered lines and their diodes
LINES = {"ng": "ng", "nb": "ib", "pg": "pg", "pb": "pb"}


def named(voltages):
    return {line: voltages[net] for line, net in LINES.items()}


def line_pair(voltages):
    return voltages["ng"], voltages["pg"]


def figures():
    setting = Setting()
    with Session(setting, "release_running", macro_deck(setting, "release running")) as session:
        code, saturated, table = search.search(session)
        neighbour = code + 1 if code + 1 in table else code - 1
        if neighbour not in table:
            neighbour = code + 1 if code < 31 else code - 1
            table[neighbour] = search.frequency(session, f"search{neighbour:02d}", neighbour, search.SEARCH_SKIP, search.SEARCH_PERIODS)
        running = {"clr": [(0, 1)]}
        settled = {step: named(session.operating_point(code_events(step) | running, LINES.values())) for step in (code, neighbour)}

        # lines discharged as after any length of power-down; PD falls, IREF steps on and the
        # ring starts at the same instant, SETTLE high for seven clocks
        handover = RELEASE + SETTLE_CLOCKS * CLOCK
        events = code_events(code) | {"pd": [(0, 1), (RELEASE, 0)], "settle": [(0, 0), (RELEASE, 1), (handover, 0)],
                                      "clr": [(0, 1), (RELEASE - search.CLEAR_TO_START, 0)], "start": [(0, 0), (RELEASE, 1)]}
        saves = ["v(n0)"] + [f"v({net})" for net in LINES.values()]
        time, values = session.transient("release", events, RELEASE + RUN, saves, reference_on=RELEASE)

    column = {line: values[:, 1 + index] for index, line in enumerate(LINES)}
    at_handover = {line: float(numpy.interp(handover, time, column[line])) for line in LINES}

    # final: the run's last periods, moved to the lines' DC voltages through the ring's Hz per volt
    edges = measure.level_crossings(time, values[:, 0], setting.vdd / 2)
    if len(edges) <= TAIL_PERIODS:
        raise SimulationError(f"release: {len(edges)} rising edges of N0, more than {TAIL_PERIODS} needed")
    tail = (time >= edges[-1 - TAIL_PERIODS]) & (time <= edges[-1])
    tail_frequency = TAIL_PERIODS / (edges[-1] - edges[-1 - TAIL_PERIODS])
    tail_lines = (column["ng"][tail].mean(), column["pg"][tail].mean())
    low, high = sorted((code, neighbour))
    final = measure.line_weighted_frequency(tail_frequency, tail_lines, line_pair(settled[code]),
                                            (table[low], line_pair(settled[low])), (table[high], line_pair(settled[high])))
    dc = settled[code]

    # a ring still off by more than 1 % at the end of the run has not settled within it, and the
    # run's length is printed as the least settling time that the run can show
    end_error = 100 * (tail_frequency / final - 1)
    try:
        settle = measure.settle_to(edges, RELEASE, final)
    except measure.MeasureError:
        if abs(end_error) <= 1:
            raise
        settle = edges[-1] - RELEASE
    return {"code": code, "saturated": int(saturated), "settle_ns": 1e9 * settle, "settled": int(abs(end_error) <= 1),
            "end_error_pct": end_error,
            "final_mhz": final / 1e6,
            "ng_nb_handover_mv": 1e3 * (at_handover["ng"] - at_handover["nb"]), "pg_pb_handover_mv": 1e3 * (at_handover["pg"] - at_handover["pb"]),
            "ng_nb_dc_mv": 1e3 * (dc["ng"] - dc["nb"]), "pg_pb_dc_mv": 1e3 * (dc["pg"] - dc["pb"])}
