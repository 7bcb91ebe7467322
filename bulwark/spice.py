"""Decks of the macro and its blocks for the command benches, run in ngspice."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
EDGE = 100e-12
SOURCE_OHMS = 1000
LOAD = "5f"
WORKERS = 2

PORTS = ("iref pd settle t0 t1 t2 t3 t4 clr start stop "
         + " ".join(f"ph{k}" for k in range(15)) + " "
         + " ".join(f"ca{k}" for k in range(10)) + " "
         + " ".join(f"cb{k}" for k in range(10)) + " ovf done")
OUTPUTS = [f"ph{k}" for k in range(15)] + [f"ca{k}" for k in range(10)] + [f"cb{k}" for k in range(10)] + ["ovf", "done"]
NODES = [f"xdut.n{k}" for k in range(15)]


class SimulationError(RuntimeError):
    """ngspice failed, or left out what the bench needs."""


class Setting:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.corner = environment["SIGNOFF_CORNER"]
        self.seed = environment.get("SIGNOFF_SEED", "")


def pwl(events, vdd, start=0.0):
    """A logic level as a piecewise-linear source: events are (time, level) with 100 ps edges."""
    level = events[0][1] if events and events[0][0] <= start else 0
    points = [(0.0, level * vdd)]
    for time, new in events:
        if new != level:
            points += [(time, level * vdd), (time + EDGE, new * vdd)]
            level = new
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def drive(name, events, vdd):
    """A bench input fed through its source resistance."""
    return f"v{name} {name}_drive 0 {pwl(events, vdd)}\nr{name} {name}_drive {name} {SOURCE_OHMS}\n"


def code_events(code):
    return {f"t{bit}": [(0, code >> bit & 1)] for bit in range(5)}


def reference(on_at=None):
    """10 uA into IREF from a pMOS mirror of kit devices, on from on_at (always on when None)."""
    current = "dc 10u" if on_at is None else f"pwl(0 0 {on_at:.6g} 0 {on_at + EDGE:.6g} 10u)"
    return (f"iref_source mirror 0 {current}\n"
            "vmirror mirror_supply 0 {vdd}\n"
            "xmirror_diode mirror mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            "xmirror_out iref mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n")


def macro(setting, events, stop_time, saves, step="20p", extra=""):
    """The whole macro: inputs from events (name -> [(time, level)]), outputs loaded, a transient."""
    lines = [f"bulwark-tdc macro at {setting.corner}",
             f".include {setting.header}", f".include {setting.netlist}", f".include {ROOT / 'spice' / 'tdc.spice'}",
             "vdd vdd 0 {vdd}", events.pop("reference", reference())]
    for name in ("pd", "settle", "clr", "start", "stop", "t0", "t1", "t2", "t3", "t4"):
        lines.append(drive(name, events.get(name, [(0, 0)]), setting.vdd))
    lines.append(f"xdut vdd 0 {PORTS} tdc")
    lines += [f"cload_{name} {name} 0 {LOAD}" for name in OUTPUTS]
    lines.append(extra)
    lines += [".option klu", ".control", f"save {' '.join(saves)}", f"tran {step} {stop_time:.6g}",
              f"wrdata {{out}} {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_text(setting, name, deck):
    """Run one deck in its own folder; return its log."""
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.replace("{out}", str(folder / "wave.txt")))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", line, re.I)]
    if done.returncode or problems:
        raise SimulationError(f"{name}: ngspice {'exit ' + str(done.returncode) if done.returncode else problems[0].strip()}; see {folder}/run.log")
    return done.stdout


def run(setting, name, deck):
    """Run one deck in its own folder; return the table that its wrdata wrote."""
    out = setting.folder / name / "wave.txt"
    out.unlink(missing_ok=True)
    run_text(setting, name, deck)
    return read(out)


def run_all(setting, decks):
    """Run several decks, a few at a time, one thread each."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda item: run(setting, *item), decks))


def read(path):
    """wrdata columns: time and value pairs; returns (time, values with one column a vector)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} was not written")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if table.shape[1] < 2 or table.shape[1] % 2:
        raise SimulationError(f"{path} has {table.shape[1]} columns, not time and value pairs")
    return table[:, 0], table[:, 1::2]
