"""The macro's deck and an ngspice session that runs it, for the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
EDGE = 100e-12
SOURCE_OHMS = 1000
LOAD = "5f"

INPUTS = ("pd", "settle", "t0", "t1", "t2", "t3", "t4", "clr", "start", "stop")
OUTPUTS = [f"ph{k}" for k in range(15)] + [f"ca{k}" for k in range(10)] + [f"cb{k}" for k in range(10)] + ["ovf", "done"]
NODES = [f"n{k}" for k in range(15)]
SAMPLER_CLOCK = "xs0.clock"
# hsa reads the kit's model library in seconds instead of over a minute
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                      r"^\s*(meas|measure).*failed|doAnalyses: |^Error", re.I | re.M)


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


def pwl(events, vdd):
    """A logic level as a piecewise-linear vector: events are (time, level) with 100 ps edges."""
    level = events[0][1] if events and events[0][0] <= 0 else 0
    points = [(0.0, level * vdd)]
    for time, new in events:
        if new != level:
            points += [(time, level * vdd), (time + EDGE, new * vdd)]
            level = new
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def code_events(code):
    """TRIM bits of a code, held from time zero."""
    return {f"t{bit}": [(0, code >> bit & 1)] for bit in range(5)}


def reference_current(on_at=None):
    return "0 10u 1 10u" if on_at is None else f"0 0 {on_at:.6g} 0 {on_at + EDGE:.6g} 10u"


def macro_body(path=ROOT / "spice" / "tdc.spice"):
    """The macro's connections, laid out at the top level so that benches reach its inner nets
    (n0 to n14, sck) by name; the port names become the top-level nets."""
    inside, body = False, []
    for line in Path(path).read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt" and line.split()[1].lower() == "tdc":
            inside = True
        elif word == ".ends" and inside:
            return "\n".join(body)
        elif inside and word != "+":
            body.append(line)
    raise SimulationError(f"{path} holds no complete subcircuit tdc")


def macro_deck(setting, title, extra="", body=None):
    """The macro with its drivers and loads. Every bench builds its instances in this order, so a
    mismatch sample draws the same devices in each of its runs. Sources are set per run by Session."""
    lines = [f"{title} at {setting.corner}",
             f".include {setting.header}", f".include {setting.netlist}",
             "vdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"iref_source mirror 0 pwl({reference_current()})",
             "vmirror mirror_supply 0 {vdd}",
             "xmirror_diode mirror mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xmirror_out mirror_out mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "vsense_iref mirror_out iref 0"]
    for name in INPUTS:
        lines += [f"v{name} {name}_drive 0 pwl(0 0 1 0)", f"r{name} {name}_drive {name} {SOURCE_OHMS}"]
    lines.append(macro_body() if body is None else body)
    lines += [f"cload_{name} {name} 0 {LOAD}" for name in OUTPUTS]
    lines += [extra, ".option klu", ".end"]
    return "\n".join(lines) + "\n"


def check(name, text):
    problem = FAILURES.search(text)
    if problem:
        raise SimulationError(f"{name}: ngspice said '{problem.group(0).strip()}'")


class Session:
    """One ngspice process in pipe mode on one deck; each run alters the sources and starts a
    transient from the operating point, so a mismatch sample keeps its draws from run to run."""

    def __init__(self, setting, name, deck):
        self.setting = setting
        self.name = name
        self.folder = setting.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0
        check(name, self.command("set num_threads=1"))

    def command(self, text):
        """Send commands; return what ngspice printed for them."""
        self.marks += 1
        mark = f"end_of_command_{self.marks}"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                self.log.flush()
                return "".join(lines)
            lines.append(line)
        self.log.flush()
        raise SimulationError(f"{self.name}: ngspice ended early (exit {self.process.wait()}); see {self.folder}/run.log")

    def _set_sources(self, events, reference_on):
        unknown = set(events) - set(INPUTS)
        if unknown:
            raise SimulationError(f"{self.name}: no input named {', '.join(sorted(unknown))}")
        lines = [f"alter @iref_source[pwl] = [ {reference_current(reference_on)} ]"]
        for name in INPUTS:
            lines.append(f"alter @v{name}[pwl] = [ {pwl(events.get(name, [(0, 0)]), self.setting.vdd)} ]")
        check(f"{self.name}, sources", self.command("\n".join(lines)))

    def transient(self, label, events, stop, saves, step="20p", most="20p", reference_on=None):
        """Set every input from events (name -> [(time, level)]), run a transient, return (time, values)."""
        self._set_sources(events, reference_on)
        out = self.folder / f"{label}.txt"
        out.unlink(missing_ok=True)
        lines = ["delete all", f"save {' '.join(saves)}", f"tran {step} {stop:.6g} 0 {most}", f"wrdata {out} {' '.join(saves)}"]
        text = self.command("\n".join(lines))
        check(f"{self.name}, {label}", text)
        time, values = read(out)
        if values.shape[1] != len(saves):
            raise SimulationError(f"{self.name}, {label}: {values.shape[1]} vectors written, {len(saves)} saved")
        return time, values

    def operating_point(self, events, nodes, reference_on=None):
        """Node voltages at the operating point that the inputs give at time zero."""
        self._set_sources(events, reference_on)
        probes = " ".join(f"v({node})" for node in nodes)
        text = self.command(f"delete all\nsave {probes}\nop\n" + "\n".join(f"print v({node})" for node in nodes))
        check(f"{self.name}, operating point", text)
        voltages = {}
        for node in nodes:
            found = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", text, re.M | re.I)
            if not found:
                raise SimulationError(f"{self.name}: the operating point printed no v({node})")
            voltages[node] = float(found.group(1))
        return voltages

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            for line in self.process.stdout:
                self.log.write(line)
        self.log.close()
        if self.process.wait():
            raise SimulationError(f"{self.name}: ngspice exit {self.process.returncode}; see {self.folder}/run.log")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()


def run_deck(setting, name, deck):
    """Run one batch deck in its own folder; return its log. The deck writes {out}."""
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.replace("{out}", str(folder / "wave.txt")))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}; see {folder}/run.log")
    check(name, done.stdout + done.stderr)
    return done.stdout


def read(path):
    """wrdata columns: time and value pairs; returns (time, values with one column a vector)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} was not written")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if table.shape[1] < 2 or table.shape[1] % 2 or not numpy.all(numpy.isfinite(table)):
        raise SimulationError(f"{path} has {table.shape[1]} columns or a non-number, not time and value pairs")
    return table[:, 0], table[:, 1::2]
