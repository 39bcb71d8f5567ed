import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import fingers, solve, spectrum

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["circuit/tripler_path.sp", "circuit/tripler.sp"]

LO_AMPLITUDE = 0.316        # V open-circuit per pin, 0 dBm available from 50 ohm per axis
LO_SOURCE_OHMS = 25         # per pin
LOAD_FARADS = 100e-15       # mixer LO port, per side
CODE_EDGE = 100e-12         # code pin rise and fall
LO_RAMP_PERIODS = 3         # LO amplitude rise, raised cosine
PERIODS = 4                 # FFT window, whole LO periods; its two halves give the settling drift
FIRST_SETTLE_PERIODS = 12   # after the LO starts, while the tuner's reference follows the LO's arrival
STEP_SETTLE_PERIODS = 6     # after a code step
RESUME_SETTLE_PERIODS = 8   # after the code step that starts a run from a saved state
LEAP_PERIODS = 2            # more after a step that deselects LEAP_UNITS unit cells or more on an axis
LEAP_UNITS = 16
STEPS_PER_PERIOD = 64       # largest transient step

# PROBES
# Differential waveforms written for the FFT, as (name, expression).
PROBES = [
    ("out_i", "v(outip)-v(outin)"),
    ("out_q", "v(outqp)-v(outqn)"),
    ("lo_i", "v(loip)-v(loin)"),
    ("lo_q", "v(loqp)-v(loqn)"),
    ("sum_i", "v(xdut.xpi.s_p)-v(xdut.xpi.s_n)"),
    ("sum_q", "v(xdut.xpq.s_p)-v(xdut.xpq.s_n)"),
    ("supply", "-i(vdd)"),
]
SAVED = ["outip", "outin", "outqp", "outqn", "loip", "loin", "loqp", "loqn",
         "xdut.xpi.s_p", "xdut.xpi.s_n", "xdut.xpq.s_p", "xdut.xpq.s_n"]

# Code pins of the tripler by (path, axis); each path's main axis is its own switching LO.
AXES = {("i", "i"): "cii", ("i", "q"): "ciq", ("q", "i"): "cqi", ("q", "q"): "cqq"}
MAIN = {"i": ("i", "i"), "q": ("q", "q")}
SECOND = {"i": ("i", "q"), "q": ("q", "i")}

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice stopped, or left an error in its log."""


@dataclass
class Corner:
    """What a run is simulated at: the kit's model cards, supply and temperature."""
    header: str
    netlist: Path
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        header, netlist, folder = (Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]),
                                   Path(os.environ["SIGNOFF_DIR"]))
        netlist = fingers.write(netlist, folder)
        return cls(header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))

    def at(self, vdd, temp):
        """The same process and passives at another supply and temperature."""
        header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", self.header)
        header, found = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", header)
        if count != 1 or found != 1:
            raise SimulationError("the corner header has no single .temp and .param vdd line to move")
        return Corner(header, self.netlist, self.folder, vdd, temp)


@dataclass
class Segment:
    """One code setting held for a settling time and an FFT window."""
    codes: dict
    settle_periods: int
    end: float = 0.0


@dataclass
class Start:
    """A settled state to start a run from: every node's voltage at a whole LO period, and the codes it was written at."""
    state: Path
    codes: dict


@dataclass
class Run:
    frequency: float
    segments: list
    name: str
    amplitude: float = LO_AMPLITUDE   # V open-circuit per pin
    start: Start = None
    stop: float = field(init=False)

    def __post_init__(self):
        period = 1.0 / self.frequency
        time = 0.0
        for segment in self.segments:
            time += (segment.settle_periods + PERIODS) * period
            segment.end = time
        self.stop = time


def settle_periods(periods, saved, codes):
    """Settling after a step from the codes saved to codes, which takes periods if it is small.

    A deselected leg's floating tail keeps its charge and kicks the cascode bias line, which then
    recovers over a few LO periods, so a step that drops many unit cells on one axis settles longer."""
    dropped = max(abs(saved.get(key, 0)) & ~abs(codes.get(key, 0)) for key in AXES)
    return periods + LEAP_PERIODS if dropped >= LEAP_UNITS else periods


def code_pins(codes):
    """{pin: level} for every code pin, from {(path, axis): signed code}; absent axes are zero."""
    levels = {}
    for key, prefix in AXES.items():
        for bit, level in zip(range(6, -1, -1), solve.bits(codes.get(key, 0))):
            levels[f"{prefix}{bit}"] = level
    return levels


def sources(run, vdd):
    """LO, supply, enable, code pins and loads of the tripler testbench."""
    lines = [f"Vdd vdd 0 {vdd:g}", f"Ven en 0 {vdd:g}"]

    # LO, 25 ohm per pin
    # The amplitude rises over a few periods from the operating point. A sine that starts at its
    # peak leaves its full amplitude as a DC error on the coupling capacitors, which then settles
    # with the gate-bias time constants.
    ramp = LO_RAMP_PERIODS / run.frequency
    envelope = f"(time < {ramp:.6g} ? 0.5 - 0.5 * cos(pi * time / {ramp:.6g}) : 1)"
    if run.start:
        envelope = "1"
    for pin, phase in (("loip", 0), ("loin", 180), ("loqp", -90), ("loqn", 90)):
        wave = f"cos(2 * pi * {run.frequency:.9g} * time + {phase} * pi / 180)"
        lines.append(f"B{pin} {pin}_open 0 V = {vdd / 2:g} + {run.amplitude:g} * {envelope} * {wave}")
        lines.append(f"R{pin} {pin}_open {pin} {LO_SOURCE_OHMS}")

    # Code pins with real edges
    # A run from a saved state steps from that state's code just after it starts.
    starts = [0.0] + [segment.end for segment in run.segments[:-1]]
    levels = [code_pins(segment.codes) for segment in run.segments]
    if run.start:
        starts = [0.0, CODE_EDGE] + starts[1:]
        levels = [code_pins(run.start.codes)] + levels
    for pin in levels[0]:
        points = [f"0 {levels[0][pin] * vdd:g}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            if before[pin] != after[pin]:
                points += [f"{start:.6g} {before[pin] * vdd:g}", f"{start + CODE_EDGE:.6g} {after[pin] * vdd:g}"]
        lines.append(f"V{pin} {pin} 0 PWL({' '.join(points)})")

    return lines + loads()


def loads():
    """The mixer LO port on each output."""
    return [f"C{pin} {pin} 0 {LOAD_FARADS:g}" for pin in ("outip", "outin", "outqp", "outqn")]


def instance():
    pins = ["vdd", "0", "en", "loip", "loin", "loqp", "loqn", "outip", "outin", "outqp", "outqn"]
    pins += [f"{prefix}{bit}" for prefix in ("cii", "ciq", "cqi", "cqq") for bit in range(6, -1, -1)]
    return "Xdut " + " ".join(pins) + " tripler"


def preamble(title, corner):
    """Title, corner header, the cells, the parents and the tripler instance of a testbench."""
    lines = [f"tripler {title}", corner.header.rstrip(), f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / parent}"' for parent in PARENTS]
    return lines + [instance()]


def text(run, corner, table):
    period = 1.0 / run.frequency
    lines = [*preamble(run.name, corner), *sources(run, corner.vdd)]
    if run.start:
        lines.append(f'.include "{run.start.state}"')
    lines += [".options method=gear reltol=1e-4",
              f".tran {period / STEPS_PER_PERIOD:.4g} {run.stop:.9g} 0 {period / STEPS_PER_PERIOD:.4g}",
              ".save " + " ".join(f"v({node})" for node in SAVED) + " i(vdd)",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrnodev {state_file(run).name}"]
    lines += [f"let {name} = {expression}" for name, expression in PROBES]
    lines += [f"wrdata {table} " + " ".join(name for name, _ in PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_file(run):
    """Where a run leaves every node's voltage at its last point, which is a whole LO period."""
    return Path(f"{run.name}.ic")


def ngspice(folder, name, deck):
    """Run a deck in batch mode in folder and return its log; any error in the log raises."""
    log = folder / f"{name}.log"
    (folder / f"{name}.sp").write_text(deck)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode or ERROR.search(output):
        raise SimulationError(f"ngspice failed in {name} (exit {done.returncode}); see {log}")
    return output


def simulate(run, corner):
    """Run one transient and return its waveform table."""
    table = corner.folder / f"{run.name}.txt"
    table.unlink(missing_ok=True)
    ngspice(corner.folder, run.name, text(run, corner, table.name))
    return spectrum.read_table(table, [name for name, _ in PROBES])


def phasors(run, table):
    """{probe: phasors} for every segment of a run, in order."""
    names = [name for name, _ in PROBES]
    return [spectrum.measure(table, names, run.frequency, PERIODS, segment.end) for segment in run.segments]


def drift(run, table, probes=("sum_i", "sum_q")):
    """Largest change of the summing nodes' fundamental between the two halves of any segment's
    window, in volts. A settled record changes by nothing."""
    half = PERIODS // 2
    worst = 0.0
    for segment in run.segments:
        late = spectrum.measure(table, probes, run.frequency, half, segment.end)
        early = spectrum.measure(table, probes, run.frequency, half, segment.end - half / run.frequency)
        worst = max([worst] + [abs(late[name][1] - early[name][1]) for name in probes])
    return worst
