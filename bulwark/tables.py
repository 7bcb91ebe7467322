"""gm/ID and starved-inverter delay tables swept in ngspice."""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from bulwark.spice import SPICEINIT

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "tables"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# corner: temperature in C, supply in V
CORNERS = {"tt": (27, 1.8), "ss": (-40, 1.62), "ff": (125, 1.98)}

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")
LENGTHS = (0.15, 0.35, 0.5, 1, 2, 4)
WIDTH = 1.0
VDS = 0.6
VGS_STOP = 1.8
VGS_STEP = 0.01
QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat", "vth")
GMID_COLUMNS = ("vgs", "id", "gm", "gds", "gm_id", "ft_hz", "vdsat", "vth", "cgg", "gm_terminal")
GMID_TARGETS = (5, 10, 15)

CURRENTS = (5e-6, 10e-6, 20e-6, 30e-6, 50e-6, 75e-6, 100e-6, 150e-6)
LOADS = (5e-15, 10e-15, 15e-15, 20e-15)
STAGES = 5
MIDDLE = 3
STOP = 20e-9
DELAY_COLUMNS = ("corner", "current_ua", "load_ff", "rise_ps", "fall_ps", "mean_ps")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class TableError(RuntimeError):
    """An ngspice result that is missing, garbled or out of range."""


def models_line(corner, environment=None):
    environment = os.environ if environment is None else environment
    root = environment.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    library = Path(root) / MODELS
    if not library.is_file():
        raise TableError(f"no SKY130 model library at {library}")
    return f".lib {library} {corner}"


def allowed(device, length, width=WIDTH):
    """Sizes that the kit's model bins accept."""
    if device == "pfet_01v8_lvt" and length < 0.35:
        return False
    if device == "nfet_01v8_lvt" and width < 0.42:
        return False
    return True


def sizes():
    return [(device, length) for device in DEVICES for length in LENGTHS if allowed(device, length)]


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.search(r"@[A-Z]+@", text)
    if leftover:
        raise TableError(f"template field {leftover.group()} was not filled")
    return text


def diffusion(width):
    """Junction area and perimeter of a single-finger device, in the kit's units."""
    area = round(0.29 * width, 4)
    perimeter = round(2 * width + 0.58, 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def vector(index, device, quantity):
    return f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"


def data_name(corner, device, length):
    return f"gmid_{corner}_{device}_l{length:g}.data"


# gm/ID deck

def gmid_deck(corner):
    temperature, _ = CORNERS[corner]
    devices, control = [], []
    for index, (device, length) in enumerate(sizes()):
        drain, gate = ("dn", "g") if device.startswith("n") else ("dp", "gp")
        devices.append(
            f"x{index} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} {diffusion(WIDTH)}"
        )
    vectors = [[vector(index, device, quantity) for quantity in QUANTITIES] for index, (device, _) in enumerate(sizes())]
    control.append("save " + " ".join(name for group in vectors for name in group))
    control.append(f"dc vg 0 {VGS_STOP:g} {VGS_STEP:g}")
    control.append("set wr_singlescale")
    control.append("set wr_vecnames")
    for (device, length), group in zip(sizes(), vectors):
        control.append(f"wrdata {data_name(corner, device, length)} " + " ".join(group))
    control.append("quit")
    template = (BENCHES / "gmid.sp").read_text()
    return fill(template, {
        "MODELS": models_line(corner),
        "TEMP": temperature,
        "VDS": f"{VDS:g}",
        "DEVICES": "\n".join(devices),
        "CONTROL": "\n".join(control),
    })


def read_data(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty output")
    header, rows = lines[0], lines[1:]
    if header[:1] != ["v-sweep"] or header[1:] != list(names):
        raise TableError(f"{path}: columns {header[1:]} are not {list(names)}")
    if len(rows) < 2:
        raise TableError(f"{path}: {len(rows)} data rows")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header) or not all(NUMBER.match(field) for field in row):
            raise TableError(f"{path}: line {number} is garbled")
    values = np.array(rows, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: values that are not finite")
    return {name: values[:, column] for column, name in enumerate(header)}


def gm_over_id(gm, current):
    current = np.abs(np.asarray(current, dtype=float))
    if np.any(current <= 0):
        raise TableError("drain current at or below zero")
    return np.abs(np.asarray(gm, dtype=float)) / current


def slope(x, y):
    """dy/dx, exact for a quadratic on an even grid."""
    return np.gradient(np.asarray(y, dtype=float), np.asarray(x, dtype=float), edge_order=2)


def device_table(path, index, device, width=WIDTH):
    """Rows of one gm/ID table from one wrdata file, in amps, siemens and farads per um of width."""
    names = [vector(index, device, quantity) for quantity in QUANTITIES]
    data = read_data(path, names)
    vgs = data["v-sweep"]
    values = {quantity: data[name] for quantity, name in zip(QUANTITIES, names)}
    if not np.allclose(np.diff(vgs), VGS_STEP, rtol=1e-3):
        raise TableError(f"{path}: the sweep is not in {VGS_STEP * 1e3:g} mV steps")
    current = np.abs(values["id"]) / width
    gm = np.abs(values["gm"]) / width
    if np.all(gm == 0):
        raise TableError(f"{path}: gm is zero over the whole sweep")

    # overlaps added, because the model's cgg is the intrinsic part only
    cgg = (values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]) / width
    if np.any(cgg <= 0):
        raise TableError(f"{path}: gate capacitance at or below zero")

    # The model's gm is taken at the internal gate-source voltage. The slope of the swept
    # current is kept beside it because it includes the source resistance that a circuit sees.
    return {
        "vgs": np.abs(vgs),
        "id": current,
        "gm": gm,
        "gds": np.abs(values["gds"]) / width,
        "gm_id": gm_over_id(gm, current),
        "ft_hz": gm / (2 * math.pi * cgg),
        "vdsat": np.abs(values["vdsat"]),
        "vth": np.abs(values["vth"]),
        "cgg": cgg,
        "gm_terminal": slope(vgs, current),
    }


def crossing(x, y, level):
    """x where y last falls through level, by linear interpolation, or nan.

    Short pMOS curves have a second hump in weak inversion, so the search runs down from
    the strong-inversion end.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    for index in reversed(range(len(y) - 1)):
        if y[index] >= level > y[index + 1]:
            share = (y[index] - level) / (y[index] - y[index + 1])
            return float(x[index] + share * (x[index + 1] - x[index]))
    return math.nan


def interpolate(x, y, point):
    if math.isnan(point):
        return math.nan
    return float(np.interp(point, x, y))


def gmid_points(table):
    """VGS, current, ft and vdsat where gm/ID falls through each target."""
    points = []
    for target in GMID_TARGETS:
        vgs = crossing(table["vgs"], table["gm_id"], target)
        points.append({
            "gm_id": target,
            "vgs": vgs,
            "id": interpolate(table["vgs"], table["id"], vgs),
            "ft_hz": interpolate(table["vgs"], table["ft_hz"], vgs),
            "vdsat": interpolate(table["vgs"], table["vdsat"], vgs),
        })
    return points


# delay deck

def chain_name(edge, current, load):
    return f"{edge}_i{current * 1e6:g}_c{load * 1e15:g}"


def delay_deck(corner):
    temperature, supply = CORNERS[corner]
    chains, measures = [], []
    middle = supply / 2
    for current in CURRENTS:
        bias = f"i{current * 1e6:g}"
        chains.append(f"ib_{bias} vdd nb_{bias} {current:g}")
        chains.append(f"xb_{bias} vdd 0 nb_{bias} pb_{bias} starved_bias")
        for load in LOADS:
            for edge in ("rise", "fall"):
                name = chain_name(edge, current, load)

                # the middle stage input moves against its output
                input_rises = edge == "fall"
                source = "up" if input_rises == ((MIDDLE - 1) % 2 == 0) else "down"

                nodes = [source] + [f"{name}_{stage}" for stage in range(1, STAGES + 1)]
                for stage in range(1, STAGES + 1):
                    chains.append(
                        f"xs_{name}_{stage} vdd 0 {nodes[stage - 1]} {nodes[stage]} nb_{bias} pb_{bias} starved_stage"
                    )
                    chains.append(f"cl_{name}_{stage} {nodes[stage]} 0 {load:g}")
                before, after = nodes[MIDDLE - 1], nodes[MIDDLE]
                trigger = "rise" if input_rises else "fall"
                measures.append(
                    f".meas tran {name} trig v({before}) val={middle:g} {trigger}=1 targ v({after}) val={middle:g} {edge}=1"
                )
        chains.append("")
    template = (BENCHES / "delay.sp").read_text()
    return fill(template, {
        "MODELS": models_line(corner),
        "TEMP": temperature,
        "STAGE": BENCHES / "starved.sp",
        "VDD": f"{supply:g}",
        "STOP": f"{STOP:g}",
        "CHAINS": "\n".join(chains),
        "MEASURES": "\n".join(measures),
    })


def read_measures(path, names):
    """Values of the named .meas results from an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise TableError(f"{path}: no result for {name}")
        if not NUMBER.match(found[name]):
            raise TableError(f"{path}: {name} = {found[name]}")
        value = float(found[name])
        if not 0 < value < STOP:
            raise TableError(f"{path}: {name} = {value:g} s is out of range")
        values[name] = value
    return values


def delay_rows(path, corner):
    names = [chain_name(edge, current, load) for current in CURRENTS for load in LOADS for edge in ("rise", "fall")]
    values = read_measures(path, names)
    rows = []
    for current in CURRENTS:
        for load in LOADS:
            rise = values[chain_name("rise", current, load)] * 1e12
            fall = values[chain_name("fall", current, load)] * 1e12
            rows.append([corner, f"{current * 1e6:g}", f"{load * 1e15:g}", f"{rise:.1f}", f"{fall:.1f}", f"{(rise + fall) / 2:.1f}"])
    return rows


# running

def run(deck_path, outputs):
    """Run one deck in its own folder after removing stale outputs."""
    folder = deck_path.parent
    log = deck_path.with_suffix(".log")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    with open(log, "w") as stream:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, timeout=600,
        )
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode}, see {log}")
    return log


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(rows)


def number(value, digits=4):
    return "" if math.isnan(value) else f"{value:.{digits}g}"


def gmid_corner(corner, folder, out):
    deck = folder / f"gmid_{corner}.sp"
    deck.write_text(gmid_deck(corner))
    outputs = [data_name(corner, device, length) for device, length in sizes()]
    run(deck, outputs)
    tables = {}
    for index, (device, length) in enumerate(sizes()):
        table = device_table(folder / data_name(corner, device, length), index, device)
        tables[device, length] = table
        rows = [[f"{value:.6g}" for value in values] for values in zip(*(table[column] for column in GMID_COLUMNS))]
        write_csv(out / f"gmid_{corner}_{device}_l{length:g}.csv", GMID_COLUMNS, rows)
    return tables


def delay_corner(corner, folder):
    deck = folder / f"delay_{corner}.sp"
    deck.write_text(delay_deck(corner))
    log = run(deck, [])
    return delay_rows(log, corner)


def summary(tables, delays):
    lines = [f"gm/ID at |VDS| = {VDS:g} V, W = {WIDTH:g} um, tt 27 C (VGS in V, ft in GHz at each gm/ID)"]
    lines.append(f"{'device':<15}{'L':>6}{'vth':>7}" + "".join(f"{f'vgs@{t}':>9}{f'ft@{t}':>8}" for t in GMID_TARGETS))
    for device in DEVICES:
        for length in (0.15, 1):
            if not allowed(device, length):
                continue
            table = tables["tt"][device, length]
            vth = float(np.median(table["vth"]))
            cells = "".join(
                f"{number(point['vgs'], 3):>9}{number(point['ft_hz'] / 1e9, 3):>8}" for point in gmid_points(table)
            )
            lines.append(f"{device:<15}{length:>6g}{vth:>7.3f}{cells}")
    lines.append("")
    lines.append("starved stage delay, middle of five, mean of rise and fall in ps")
    loads = [f"{load * 1e15:g}" for load in LOADS]
    for corner in delays:
        lines.append(f"{corner:<4}{'uA':>6}" + "".join(f"{load + ' fF':>9}" for load in loads))
        for current in CURRENTS:
            row = {entry[2]: entry[5] for entry in delays[corner] if entry[1] == f"{current * 1e6:g}"}
            lines.append(f"{'':<4}{current * 1e6:>6g}" + "".join(f"{row[load]:>9}" for load in loads))
    return "\n".join(lines)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m bulwark.tables OUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(arguments[0]).resolve()
    folder = out / "run"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    start = time.monotonic()
    try:
        models_line("tt")
        tables, delays, points = {}, {}, []
        for corner in CORNERS:
            tables[corner] = gmid_corner(corner, folder, out)
            for (device, length), table in tables[corner].items():
                for point in gmid_points(table):
                    points.append([corner, device, f"{length:g}", point["gm_id"], number(point["vgs"]),
                                   number(point["id"]), number(point["ft_hz"]), number(point["vdsat"])])
        write_csv(out / "gmid_points.csv", ("corner", "device", "l", "gm_id", "vgs", "id", "ft_hz", "vdsat"), points)
        for corner in CORNERS:
            delays[corner] = delay_corner(corner, folder)
        write_csv(out / "delay.csv", DELAY_COLUMNS, [row for corner in delays for row in delays[corner]])
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(summary(tables, delays))
    print(f"\n{time.monotonic() - start:.0f} s, tables in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
