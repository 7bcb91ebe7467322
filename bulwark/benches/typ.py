"""The whole macro at typical: release from power-down as the wake-up logic runs it, then the
three conversions."""

from bulwark.benches import search, words
from bulwark.benches.handover import CLOCK, RELEASE, SETTLE_CLOCKS
from bulwark.spice import Session, Setting, code_events, macro_deck

# CLR high between conversions, several times what the counters need at tt
GAP = 5e-9


def figures():
    setting = Setting()
    code, saturated, _ = search.searched(setting, "typ")
    with Session(setting, "typ", macro_deck(setting, "typ")) as session:

        # PD falls with IREF stepping on, SETTLE for seven clocks, the first START a clock later
        settle_end = RELEASE + SETTLE_CLOCKS * CLOCK
        events = code_events(code) | {"pd": [(0, 1), (RELEASE, 0)], "settle": [(0, 0), (RELEASE, 1), (settle_end, 0)],
                                      "clr": [(0, 1)], "start": [(0, 0)], "stop": [(0, 0)]}
        windows, time = [], settle_end + CLOCK
        for interval in words.INTERVALS:
            start = time + search.CLEAR_TO_START
            stop = start + interval
            until = stop + words.DONE_WITHIN
            events["clr"] += [(time, 0), (until, 1)]
            events["start"] += [(start, 1), (until, 0)]
            events["stop"] += [(stop, 1), (until, 0)]
            windows.append((start, stop, until))
            time = until + GAP
        waves, values = session.transient("release_and_conversions", events, windows[-1][2], words.saves(), reference_on=RELEASE)
    results = [words.read_conversion(waves, values, setting.vdd, start, stop, until) for start, stop, until in windows]
    _, conversion = words.conversion_figures(results)
    return {"code": code, "saturated": int(saturated), "word_error_lsb": conversion["conversion_error_lsb"]} | conversion
