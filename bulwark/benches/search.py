"""The trim search in an ngspice session, and searched(), which gives it a session of its own on the
macro's first blocks."""

from bulwark import decode, measure, trim
from bulwark.spice import Session, SimulationError, analog_deck, code_events

START = 2.5e-9
SEARCH_SKIP = 1e-9
SEARCH_PERIODS = 2
LSB_SKIP = 40e-9
LSB_PERIODS = 2
LONGEST_PERIOD = 5e-9
FASTER_MARGIN = 1.15
CLEAR_TO_START = 2e-9


def run_events(code, start=START):
    """CLR through the operating point and low 2 ns before START, which the clear's fan-out
    needs at ss; each run starts from the operating point at its code, where the filtered lines
    sit at their settled voltages."""
    events = code_events(code)
    events["clr"] = [(0, 1), (start - CLEAR_TO_START, 0)]
    events["start"] = [(0, 0), (start, 1)]
    return events


def frequency(session, label, code, skip, periods, known=None):
    """The ring's mean frequency over periods of N0, from skip after START. The nearest code in
    known (code to frequency) bounds the run's length: a code runs at least as fast as any lower
    code, and a higher code's frequency over STEP_RATIO a code, with a margin, bounds the rest."""
    return frequency_and_start(session, label, code, skip, periods, known)[0]


def frequency_and_start(session, label, code, skip, periods, known=None, nets=()):
    """As frequency(), and the voltages of nets at the run's operating point."""
    known = known or {}
    slower = [known[other] for other in known if other <= code]
    faster = [(other - code, known[other]) for other in known if other > code]
    if slower:
        bounds = [min(LONGEST_PERIOD, 1.05 / max(slower))]
    elif faster:
        gap, nearest = min(faster)
        bounds = [min(LONGEST_PERIOD, FASTER_MARGIN * trim.STEP_RATIO ** gap / nearest)]
    else:
        bounds = []

    # one longer run when the bound was too short
    saves = ["v(n0)"] + [f"v({net})" for net in nets]
    for longest in bounds + [LONGEST_PERIOD]:
        stop = START + skip + (periods + 1) * longest
        time, values = session.transient(label, run_events(code), stop, saves)
        try:
            found = measure.ring_frequency(time, values[:, 0], session.setting.vdd, START + skip, periods)
        except measure.MeasureError as error:
            problem = error
            continue
        return found, {net: float(values[0, 1 + index]) for index, net in enumerate(nets)}
    raise SimulationError(f"{session.name}, {label}: {problem}")


def search(session):
    """The trim code from the bracketing pair of codes, which is the wake-up logic's code on a
    table that rises with the code; returns the code, whether it saturated, and the frequency at
    every code run."""
    frequencies = {}

    def count(code):
        frequencies[code] = frequency(session, f"search{code:02d}", code, SEARCH_SKIP, SEARCH_PERIODS, frequencies)
        return frequencies[code] * trim.WINDOW

    code, saturated, _ = trim.bracket(count)
    return code, saturated, frequencies


def searched(setting, bench):
    """search() in a session of its own on the samplers, ring, bias and DAC, the blocks that set
    the ring's frequency, which take the macro's draws; returns its code, saturation and table."""
    with Session(setting, f"{bench}_search", analog_deck(setting, f"{bench} search")) as session:
        return search(session)


def lsb_ps(frequency_hz):
    return 1e12 / (decode.PHASES * frequency_hz)
