"""Writes doc/crossings.rst from a run of `make crossings`: the figures that each bench printed at
each crossing point, and the points where a row of the specification or a budget of the
architecture is missed.

    python3 -m bulwark.crossings build/crossings doc/crossings.rst
"""

import math
import pathlib
import re
import sys
import tomllib

CONFIG = pathlib.Path("benches/crossings.toml")

# (bench, log file, [(column, printed name, which occurrence)])
COLUMNS = {
    "trim": ("command.log", [("code", "code", 0), ("saturated", "saturated", 0), ("lsb_ps", "lsb_ps", 0),
                             ("table_lsb_ps", "table_lsb_ps", 0), ("untrimmed_lsb_ps", "untrimmed_lsb_ps", 0)]),
    "pd": ("run.log", [("idd_ua, code 0", "idd_ua", 0), ("idd_ua, code 31", "idd_ua", 1)]),
    "stability": ("run.log", [("phase_margin_deg, n", "phase_margin_deg", 0), ("phase_margin_deg, p", "phase_margin_deg", 1),
                              ("loop_gain_n_db", "loop_gain_n_db", 0), ("loop_gain_p_db", "loop_gain_p_db", 0),
                              ("static_error_n_mv", "static_error_n_mv", 0), ("static_error_p_mv", "static_error_p_mv", 0)]),
    "dac_range": ("run.log", [("ib_ua_0", "ib_ua_0", 0), ("ib_ua_16", "ib_ua_16", 0), ("ib_ua_31", "ib_ua_31", 0),
                              ("step_pct_0", "step_pct_0", 0), ("step_pct_30", "step_pct_30", 0),
                              ("step_error_lsb", "step_error_lsb", 0), ("min_headroom_mv", "min_headroom_mv", 0),
                              ("settle_ns", "settle_ns", 0), ("pd_current_ua", "pd_current_ua", 0)]),
    "ring_start": ("run.log", [("first_period_op_pct", "first_period_op_pct", 0),
                               ("first_period_reset_pct", "first_period_reset_pct", 0), ("lsb_ps", "lsb_ps", 0),
                               ("ng_shift_mv", "ng_shift_mv", 0), ("pg_shift_mv", "pg_shift_mv", 0)]),
}

TITLES = {
    "trim": ("Trim", "The trim bench runs the successive-approximation search on the whole macro and measures the LSB at\n"
             "the searched code (``lsb_ps``, held to 120 to 130 ps by the lsb row). ``table_lsb_ps`` is the search's\n"
             "own value at that code and ``untrimmed_lsb_ps`` the LSB at code 16."),
    "pd": ("Power-down current", "The pd bench reads the macro's supply current in power-down with the reference off, at codes 0\n"
           "and 31. The pd_current row holds it to 5 uA at ff and 125 C."),
    "stability": ("Precharge buffer stability", "The stability bench runs each precharge buffer in unity gain on its line at code 16 (n for the\n"
                  "nbias buffer, p for the pbias buffer). The stability row holds the phase margin to at least\n"
                  "60 degrees. The static error is the buffer's output against its diode, which the release budget\n"
                  "holds to 0.5 mV; the loop gain is taken at 10 Hz."),
    "dac_range": ("DAC range", "The dac_range bench loads the DAC with the ring's diode. It gives IB at codes 0, 16 and 31, the\n"
                  "step at codes 0 and 30 in percent of the current, and the largest step error. The least\n"
                  "Vds - Vdsat of the DAC's biased devices is taken at code 31, IB's release to 1 % at code 16,\n"
                  "and the power-down current at code 31."),
    "ring_start": ("Ring start", "The ring_start bench runs the ring from the DAC at code 16 through the bias cell, and compares the\n"
                   "first period after START with the mean of periods 7 to 12, once after the operating point and once\n"
                   "after a 60 ns run and 100 ns of reset. ``lsb_ps`` is the steady period at code 16 over 30, and\n"
                   "``ng_shift_mv`` and ``pg_shift_mv`` are the lines' drift over both starts."),
}

# (bench, column, test, what the test is held to)
LIMITS = [
    ("trim", "code", lambda v: 3 <= v <= 28, "trim range budget: searched code between 3 and 28"),
    ("trim", "saturated", lambda v: v == 0, "trim range budget: search not saturated"),
    ("trim", "lsb_ps", lambda v: 120 <= v <= 130, "lsb row: 120 to 130 ps"),
    ("pd", "idd_ua, code 0", lambda v: v <= 5, "pd_current row: at most 5 uA"),
    ("pd", "idd_ua, code 31", lambda v: v <= 5, "pd_current row: at most 5 uA"),
    ("stability", "phase_margin_deg, n", lambda v: v >= 60, "stability row: at least 60 degrees"),
    ("stability", "phase_margin_deg, p", lambda v: v >= 60, "stability row: at least 60 degrees"),
    ("stability", "static_error_n_mv", lambda v: abs(v) <= 0.5, "release budget: buffer static error at most 0.5 mV"),
    ("stability", "static_error_p_mv", lambda v: abs(v) <= 0.5, "release budget: buffer static error at most 0.5 mV"),
    ("dac_range", "min_headroom_mv", lambda v: v >= 50, "DAC budget: Vds - Vdsat of at least 50 mV"),
    ("dac_range", "settle_ns", lambda v: v <= 60, "release budget: DAC within 1 % in 40 to 60 ns"),
    ("ring_start", "first_period_op_pct", lambda v: abs(v) <= 1, "INL budget: first period within 1 %"),
    ("ring_start", "first_period_reset_pct", lambda v: abs(v) <= 1, "INL budget: first period within 1 %"),
]

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CrossingsError(Exception):
    pass


def points(config=CONFIG):
    """The crossing points in the configuration's order: name, process, vdd, temp, passives."""
    with open(config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossingsError(f"{config}: no [[corner]] entries")
    found = []
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            raise CrossingsError(f"{config}: {corner['name']} has res and cap at different corners")
        found.append((corner["name"], corner["process"], corner["vdd"], corner["temp"], passives))
    return found


def printed(path):
    """Every "name = value" line of a log, as name -> [values in order, as printed]."""
    if not path.is_file():
        raise CrossingsError(f"{path}: missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            values.setdefault(match.group(1), []).append(match.group(2))
    return values


def as_number(where, name, text):
    try:
        value = float(text)
    except ValueError:
        raise CrossingsError(f"{where}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise CrossingsError(f"{where}: {name} = {text} is not a finite number")
    return value


def figures(run, bench, point):
    """The bench's columns at one point, from its log in the run's folder."""
    log, columns = COLUMNS[bench]
    values = printed(pathlib.Path(run) / "spec" / bench / point / log)
    row = {}
    for column, name, which in columns:
        if len(values.get(name, [])) <= which:
            raise CrossingsError(f"{bench} at {point}: {name} printed {len(values.get(name, []))} times, "
                                 f"occurrence {which + 1} needed")
        row[column] = as_number(f"{bench} at {point}", name, values[name][which])
    return row


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def label(name):
    return name.replace("_", " ")


def misses(results):
    """(what is held, bench, column, point, value) for every figure outside its limit."""
    found = []
    for bench, column, test, held in LIMITS:
        for point, row in results[bench].items():
            if not test(row[column]):
                found.append((held, bench, column, point, row[column]))
    return found


def document(run, commit, config=CONFIG):
    where = points(config)
    results = {bench: {name: figures(run, bench, name) for name, *_ in where} for bench in COLUMNS}
    out = ["Crossing runs", "=============", "",
           ".. This file is generated by ``python3 -m bulwark.crossings`` from a run of ``make crossings``;",
           "   edit the generator, not this file.", "",
           "The sign-off corners move process, supply, temperature and passives together: tt at 1.80 V and 27 C,",
           "ss at 1.62 V and -40 C with the passives high, ff at 1.98 V and 125 C with the passives low. The",
           "crossing runs take each block's shortest bench once at points where these ranges cross the other",
           "way, so that a block which works only because its corners move together is found. They hold no rows",
           "of their own, and each figure below is compared with the specification's row or the architecture's",
           "budget that it belongs to.", "",
           table(["Point", "Process", "VDD", "Temp", "Passives"],
                 [[label(name), process, f"{vdd:.2f} V", f"{temp} C", passives] for name, process, vdd, temp, passives in where]),
           "",
           f"Every figure on this page comes from one run of ``make crossings`` on commit {commit}, which runs",
           f"``signoff sim benches/crossings.toml {' '.join(COLUMNS)}``. The ring is extracted",
           "from its layout (capacitance only) and every other block is simulated from its schematic.", ""]
    for bench, (log, columns) in COLUMNS.items():
        title, text = TITLES[bench]
        header = ["Point"] + [column for column, *_ in columns]
        rows = [[label(name)] + [number(results[bench][name][column]) for column, *_ in columns] for name, *_ in where]
        out += ["", title, "-" * len(title), "", text, "", table(header, rows), ""]
    out += ["", "Misses", "------", ""]
    found = misses(results)
    if not found:
        out += ["No figure on this page misses its row or budget."]
    else:
        out += ["These figures miss the row or budget named beside them:", ""]
        for held, bench, column, point, value in found:
            out.append(f"* {bench} {column} = {number(value)} at {label(point)} ({held})")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m bulwark.crossings RUN_FOLDER OUTPUT COMMIT")
    text = document(argv[1], argv[3])
    pathlib.Path(argv[2]).write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CrossingsError as error:
        raise SystemExit(f"crossings: {error}")
