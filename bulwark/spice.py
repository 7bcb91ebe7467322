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


# the macro's blocks by subcircuit, in the order in which spice/tdc.spice creates them
BLOCKS = ("sampler", "ring", "bias", "dac", "schmitt", "control", "counter")


def macro_body(path=ROOT / "spice" / "tdc.spice", through=None):
    """The macro's connections, laid out at the top level so that benches reach its inner nets
    (n0 to n14, sck) by name; the port names become the top-level nets. With through, a block of
    BLOCKS, only the lines before the first block after it: a prefix of the macro's creation
    order, in which every device takes the macro's mismatch draw."""
    last = len(BLOCKS) if through is None else BLOCKS.index(through)
    inside, body, reached = False, [], 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt" and words[1].lower() == "tdc":
            inside = True
        elif word == ".ends" and inside:
            return "\n".join(body)
        elif inside and word != "+":
            if word.startswith("x"):
                block = words[-1].lower()
                if block not in BLOCKS or BLOCKS.index(block) < reached:
                    raise SimulationError(f"{path}: {words[0]} ({block}) is out of the creation order {', '.join(BLOCKS)}")
                reached = BLOCKS.index(block)
                if reached > last:
                    return "\n".join(body)
            body.append(line)
    raise SimulationError(f"{path} holds no complete subcircuit tdc")


# Stand-ins for the control in a deck without it: the control's own output gates, wired as in
# the control, with the bench setting their two inputs from the control's logic (stand_in_events),
# and the counters' clock inputs as capacitors.
STAND_IN_DELAY = 0.3e-9
STAND_IN_SOURCES = ("sckset", "startn")
STAND_IN_CLOCK = """vbench_sckset bench_sckset 0 pwl(0 0 1 0)
vbench_startn bench_startn 0 pwl(0 0 1 0)
xbench_k1 VDD VSS bench_sckset VSS bench_sckn control_nor
xbench_k2 VDD VSS bench_sckn sck control_clock
xbench_e1 cen sck VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the control's CEN inverter
xbench_e2 cen sck VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the control's CEN inverter
xbench_u1 VDD VSS bench_startn sck bench_running control_nor"""
STAND_IN_RING = """xbench_u2 VDD VSS bench_running run control_drive
xbench_u3 VDD VSS bench_startn rst control_drive
ccounter_a cka VSS 7f $ a counter's clock input: 0.73 um2 of gate
ccounter_b ckb VSS 7f $ a counter's clock input: 0.73 um2 of gate"""


def stand_in_events(events):
    """The control's latches on the macro's inputs (name -> [(time, level)]): the start latch set
    by START and the stop latch by STOP after START, both cleared while CLR or PD is high. Returns
    the stand-in gates' inputs: sckset (clear or stop, which SCK follows) and startn (the start
    latch's inverse, which RST follows), each edge STAND_IN_DELAY after the input edge."""
    def level(name, time):
        found = 0
        for when, value in events.get(name, [(0, 0)]):
            if when <= time:
                found = value
        return found

    times = sorted({0.0} | {when for name in ("clr", "pd", "start", "stop") for when, _ in events.get(name, [])})
    start = stop = 0
    out = {name: [] for name in STAND_IN_SOURCES}
    for time in times:
        clear = level("clr", time) or level("pd", time)
        start = 0 if clear else int(start or level("start", time))
        stop = 0 if clear else int(stop or (start and level("stop", time)))
        for name, value in (("sckset", int(stop or clear)), ("startn", 1 - start)):
            out[name].append((time + STAND_IN_DELAY if time > 0 else 0.0, value))
    return out


def macro_deck(setting, title, extra="", body=None):
    """The macro with its drivers and loads. Every deck of a bench builds the bench's own devices
    first and then the macro's in its creation order, so a mismatch sample draws the same devices
    in each of its decks. Sources are set per run by Session."""
    body = macro_body() if body is None else body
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
    lines.append(body)
    nets = {word.lower() for line in body.splitlines() for word in line.split()[1:]}
    lines += [f"cload_{name} {name} 0 {LOAD}" for name in OUTPUTS if name in nets]
    lines += [extra, ".option klu", ".end"]
    return "\n".join(lines) + "\n"


def prefix_deck(setting, title, through, extra="", body=None):
    """The first blocks of the macro, through the block named, with the control's stand-ins for
    what the deck leaves out, which Session sets on every run."""
    body = macro_body(through=through) if body is None else body
    stand_ins = [STAND_IN_CLOCK] + ([STAND_IN_RING] if BLOCKS.index(through) >= BLOCKS.index("ring") else [])
    if BLOCKS.index(through) >= BLOCKS.index("control"):
        raise SimulationError(f"a deck through {through} holds the control, which needs no stand-in")
    return macro_deck(setting, title, extra="\n".join(stand_ins + [extra]), body=body)


def analog_deck(setting, title, extra=""):
    """The samplers, ring, bias and DAC: what a trim search and a run of the ring measure."""
    return prefix_deck(setting, title, "dac", extra)


def check(name, text):
    problem = FAILURES.search(text)
    if problem:
        raise SimulationError(f"{name}: ngspice said '{problem.group(0).strip()}'")


class Session:
    """One ngspice process in pipe mode on one deck; each run alters the sources and starts a
    transient from the operating point, so a mismatch sample keeps its draws from run to run."""

    def __init__(self, setting, name, deck):
        self.setting = setting
        # the stand-ins that a prefix deck holds, set from the macro's inputs on every run
        self.stand_ins = [source for source in STAND_IN_SOURCES if f"\nvbench_{source} " in deck]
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
        if self.stand_ins:
            levels = stand_in_events(events)
            for source in self.stand_ins:
                lines.append(f"alter @vbench_{source}[pwl] = [ {pwl(levels[source], self.setting.vdd)} ]")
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
