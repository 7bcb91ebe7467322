"""The whole macro at the corner: three conversions from the same history, and the counter run."""

import numpy

from bulwark import decode, measure
from bulwark.benches import search, words
from bulwark.spice import Session, Setting, SimulationError, code_events, macro_deck, read, run_deck

START = 3e-9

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
set num_threads=1
save {bits} ovf
tran 50p {stop} 0 0.5n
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
    run_deck(setting, "counter", deck)
    time, values = read(setting.folder / "counter" / "wave.txt")
    errors = []
    for instant in (last + 10e-9, last + 1.04e-6):
        try:
            levels = [measure.logic_level(f"Q{k}" if k < 10 else "OVF", numpy.interp(instant, time, values[:, k]), setting.vdd)
                      for k in range(11)]
        except measure.MeasureError as error:
            raise SimulationError(f"counter run: {error}") from None
        count = sum(level << k for k, level in enumerate(levels[:10]))
        wrong = (count - COUNTER_EDGES) % decode.MODULUS
        errors.append(decode.PHASES * min(wrong, decode.MODULUS - wrong) + (0 if levels[10] else decode.PHASES * decode.MODULUS))
    return max(errors)


def figures():
    setting = Setting()
    code, saturated, _ = search.searched(setting, "conv")
    with Session(setting, "conv", macro_deck(setting, "conv")) as session:
        results, power = [], None
        for interval in words.INTERVALS:
            events = code_events(code) | words.conversion_events(START, interval)
            until = START + interval + words.DONE_WITHIN
            time, values = session.transient(f"conversion{interval * 1e9:.0f}", events, until, words.saves())
            results.append(words.read_conversion(time, values, setting.vdd, START, START + interval, until))
            names = words.saves()
            power = measure.mean_power(time, values[:, names.index("i(vdd)")], values[:, names.index("i(vsense_iref)")],
                                       setting.vdd, START, START + interval)
    codes, conversion = words.conversion_figures(results)
    inl, gain, offset = measure.linearity(words.INTERVALS, codes)
    counter_lsb = counter_error(setting)
    figures = {"code": code, "saturated": int(saturated), "inl_lsb": inl, "gain_error_pct": gain, "offset_lsb": offset,
               "power_mw": 1e3 * power, "counter_error_lsb": counter_lsb} | conversion
    figures["word_error_lsb"] = max(figures["conversion_error_lsb"], counter_lsb)
    return figures
