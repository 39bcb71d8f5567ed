import cmath
import json
import math
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import deck, figures, solve, spectrum
from .bench import PATHS, TRIM_FREQUENCY, Trim, say
from .deck import MAIN, SECOND, Run, Segment

SOURCE = deck.ROOT / "model" / "tripler.va"

LEVELS_DBM = (-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0)  # LO available power of the fit runs
STEPPED_DBM = (-6.0, 0.0, 6.0)         # fit runs that also step the code
COMPARED_DBM = (-6.0, -3.0, 0.0, 3.0, 6.0)  # levels at which the model meets the transistors at the held code
LEVEL_WORKERS = 4  # transistor runs at the held code that run side by side, one ngspice of one thread each
TONE_SHARE = 0.1                       # fundamental test tone against the drive's 3fo
EXTRA_LOAD = 50e-15                    # second output load of the stage runs, beside the bench's own
MODEL_REFINEMENTS = 4                  # the model's runs take seconds
MODEL_STEPS_PER_PERIOD = 512           # largest transient step of the model's runs
TRANSISTOR_REFINEMENTS = 5             # the product's trim stops after two
STAGE_FIRST_SETTLE = 8                 # LO periods
STAGE_STEP_SETTLE = 4
STAGE_HARMONICS = tuple(range(1, 10))
STAGE_COMMON_HARMONICS = (2, 4)
STAGE_COMMON_MODE = 0.5                # V on the summing node; the stage is AC-coupled
COUPLING_WIRE = "10f"                  # route of each coupled node to the twin stage, as in the tripler
ORDERS = (1, 3, 5)                     # summing-node harmonics that move with the code
TUNER_AXES = ("main", "second")
SIDES = {"above": 1, "below": -1}      # code steps of the tuner's vectors about the held code, LSB
VECTORS = tuple(f"{axis}{order}_{side}" for axis in TUNER_AXES for order in ORDERS for side in SIDES)
PHASORS = ("sum1", "sum2", "sum3", "sum5") + VECTORS
STAGE_NAMES = ("gain1", "gain2", "gain3", "made")
LEVEL_POINTS = len(LEVELS_DBM)
PINS = ("VDD VSS EN LOIP LOIN LOQP LOQN OUTIP OUTIN OUTQP OUTQN "
        + " ".join(f"{prefix}{bit}" for prefix in ("CII", "CIQ", "CQI", "CQQ") for bit in range(6, -1, -1)))
MODEL_PROBES = [("out_i", "v(outip)-v(outin)"), ("out_q", "v(outqp)-v(outqn)"),
                ("lo_i", "v(loip)-v(loin)"), ("lo_q", "v(loqp)-v(loqn)"), ("supply", "-i(vdd)")]
STAGE_PROBES = [("out_a", "v(outa_p)-v(outa_n)"), ("out_b", "v(outb_p)-v(outb_n)"), ("side_a", "v(outa_p)"),
                ("drive", "v(s_p)-v(s_n)")]
COMMON_PROBES = [("common_i", "(v(xdut.xpi.s_p)+v(xdut.xpi.s_n))/2"), ("common_q", "(v(xdut.xpq.s_p)+v(xdut.xpq.s_n))/2")]
FLOOR_DB = -300.0
DEAD_ERROR_DB = 100.0


class FitError(ValueError):
    """Block runs that give no usable model."""


# PHASOR ARITHMETIC

def referred(phasor, lo, order):
    """A harmonic phasor against the LO's own phase at the pins, as the model's theta sees it."""
    if not abs(lo):
        raise FitError("the LO phasor at the pins is zero")
    return phasor * (abs(lo) / lo) ** order


def polar(value):
    """(dB re 1, degrees) of a complex value; a zero is FLOOR_DB."""
    return (20 * math.log10(abs(value)) if abs(value) else FLOOR_DB), math.degrees(cmath.phase(value))


def polar_series(values):
    """(dB list, degree list) of phasors at rising levels, with the angle unwrapped along them."""
    values = list(values)
    decibels = [polar(value)[0] for value in values]
    degrees = np.degrees(np.unwrap([cmath.phase(value) for value in values]))
    return decibels, [float(angle) for angle in degrees]


def line(x, points, values):
    """Piecewise linear through (points, values), continued along the end segments (tripler.va's line7)."""
    points, values = list(points), list(values)
    if len(points) != len(values) or len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise FitError("interpolation points must rise and match their values")
    segment = next((index for index in range(1, len(points) - 1) if x < points[index]), len(points) - 1)
    x0, x1, y0, y1 = points[segment - 1], points[segment], values[segment - 1], values[segment]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def held_phasors(segment, path):
    """{name: phasor} of the differential harmonics sum1, sum2, sum3 and sum5 at one path's summing
    node, against the LO phase."""
    lo = segment["lo_i"][1]
    return {f"sum{order}": referred(segment[f"sum_{path}"][order], lo, order) for order in (1, 2, 3, 5)}


def fit_steps(codes):
    """[(axis, side, {path: step})] of a fit run's stepped segments; a step that would pass full
    scale is None."""
    found = []
    for axis, keys in zip(TUNER_AXES, (MAIN, SECOND)):
        for side, step in SIDES.items():
            found.append((axis, side, {path: step if abs(codes[keys[path]] + step) <= solve.FULL_SCALE else None
                                       for path in PATHS}))
    return found


def summing_phasors(segments, path, steps):
    """{name: phasor} at one path's summing node from a fit run: the held code, then one segment per
    entry of steps = [(axis, side, step)], each with the code stepped by step LSB on that axis.

    Beside held_phasors, each vector is the change of fo, 3fo or 5fo per LSB from the held code
    toward higher codes (above) or lower ones (below). A side whose step is None takes the other
    side's vector.
    """
    if len(segments) != len(steps) + 1:
        raise FitError(f"a fit run of {len(steps)} steps has {len(segments)} segments")
    found = held_phasors(segments[0], path)
    for segment, (axis, side, step) in zip(segments[1:], steps):
        if step is None:
            continue
        if step * SIDES[side] <= 0:
            raise FitError(f"a step of {step} LSB does not go {side} the held code")
        stepped = held_phasors(segment, path)
        for order in ORDERS:
            found[f"{axis}{order}_{side}"] = (stepped[f"sum{order}"] - found[f"sum{order}"]) / step
    for axis in TUNER_AXES:
        for order in ORDERS:
            names = [f"{axis}{order}_{side}" for side in SIDES]
            known = [name for name in names if name in found]
            if not known:
                raise FitError(f"path {path} has no step on its {axis} axis")
            for name in names:
                found.setdefault(name, found[known[0]])
    return found


def pin_amplitude(segment):
    """LO amplitude per pin, from the differential I and Q phasors at the pins."""
    return math.sqrt((abs(segment["lo_i"][1]) ** 2 + abs(segment["lo_q"][1]) ** 2) / 2) / 2


def pin_admittance(lo, open_circuit, frequency, ohms=deck.LO_SOURCE_OHMS):
    """(G, C) of one LO pin to AC ground, from the differential phasor at the pins and the source's
    open-circuit amplitude per pin."""
    pin = lo / 2
    if not abs(pin):
        raise FitError("no LO at the pins")
    admittance = (open_circuit - pin) / (ohms * pin)
    return admittance.real, admittance.imag / (2 * math.pi * frequency)


def own_load(out_a, out_b, load_a, load_b, frequency, order=3):
    """(G, C) per side of the stage's own output load from one harmonic at two external loads.

    The stage is a Norton current into its own admittance and the load, so
    out_a (Y + j w load_a) = out_b (Y + j w load_b).
    """
    omega = 2 * math.pi * frequency * order
    if abs(out_a - out_b) < 1e-6 * abs(out_a):
        raise FitError("the two loads gave the same output; the stage's own load cannot be found")
    admittance = 1j * omega * (out_b * load_b - out_a * load_a) / (out_a - out_b)
    if admittance.real <= 0 or admittance.imag < 0:
        raise FitError(f"the stage's own load came out as {admittance:.4g} S, which no passive load gives")
    return admittance.real, admittance.imag / omega


def mix(third, fifth):
    """The phasor that the stage's own fundamental follows: 2 x 3fo - 5fo, per volt of 5fo."""
    if not abs(third):
        raise FitError("the summing node carries no 3fo")
    return (third / abs(third)) ** 2 * np.conj(fifth)


def stage_point(base, along, across, drive, tone):
    """Gains at fo, 2fo and 3fo and the made fundamental of the output stage at one drive.

    base, along and across are the output phasors with the drive alone, with a fundamental tone
    added, and with the tone turned by +90 deg. drive holds the summing node's phasors by order.
    The stage's fo response to a tone is g t + h conj(t), so the two tones separate the gain g
    from the part that follows the tone's conjugate. The fundamental that the stage makes itself
    comes mostly from 2 x 3fo - 5fo, so it is kept per volt of 5fo at the angle of mix().
    """
    if not abs(tone) or not abs(drive[2]) or not abs(drive[3]) or not abs(drive[5]):
        raise FitError("a stage drive has no tone, 2fo, 3fo or 5fo")
    gain1 = ((along[1] - base[1]) - 1j * (across[1] - base[1])) / (2 * tone)
    return {"gain1": gain1, "gain2": base[2] / drive[2], "gain3": base[3] / drive[3],
            "made": (base[1] - gain1 * drive[1]) / mix(drive[3], drive[5])}


# MODEL EQUATIONS
# The same arithmetic as tripler.va, for the tests and for a check of the fitted parameters.

def summing(parameters, path, main_code, second_code, amplitude):
    """The summing node's phasors of one path at a code and LO amplitude per pin: ({order: phasor}
    for fo, 3fo and 5fo, and the phasor of every fitted name at that level)."""
    last = LEVEL_POINTS - 1
    level = min(max(20 * math.log10(amplitude), parameters["level0"] - 20), parameters[f"level{last}"] + 10)
    levels = [parameters[f"level{index}"] for index in range(LEVEL_POINTS)]

    def phasor(name):
        decibels = line(level, levels, [parameters[f"{name}_db{index}"] for index in range(LEVEL_POINTS)])
        degrees = line(level, levels, [parameters[f"{name}_deg{index}"] for index in range(LEVEL_POINTS)])
        return 10 ** (decibels / 20) * cmath.exp(1j * math.radians(degrees))

    values = {name: phasor(f"{path}_{name}") for name in PHASORS}
    main = main_code - parameters[f"{path}_main_ref"]
    second = second_code - parameters[f"{path}_second_ref"]
    main_side, second_side = ("above" if offset >= 0 else "below" for offset in (main, second))
    node = {order: values[f"sum{order}"] + main * values[f"main{order}_{main_side}"]
            + second * values[f"second{order}_{second_side}"] for order in ORDERS}
    return node, values, {name: phasor(name) for name in STAGE_NAMES}


def evaluate(parameters, path, main_code, second_code, amplitude):
    """Differential output phasors [0, fo, 2fo, 3fo] of one path at a code and LO amplitude per pin."""
    node, values, gain = summing(parameters, path, main_code, second_code, amplitude)
    s1, s3, s5 = (node[order] for order in ORDERS)
    return [0j, gain["gain1"] * s1 + gain["made"] * mix(s3, s5), gain["gain2"] * values["sum2"], gain["gain3"] * s3]


# FITTING

def fit_levels(bases):
    """Parameters of both paths' summing nodes from {pin amplitude: {path: phasors}} at rising levels.

    Every level gives the held code's harmonics, and some also the tuner's vectors. At the others
    the vectors are interpolated in dB and degrees along the level.
    """
    amplitudes = sorted(bases)
    if len(amplitudes) != LEVEL_POINTS:
        raise FitError(f"the model takes {LEVEL_POINTS} LO levels, got {len(amplitudes)}")
    levels = [20 * math.log10(amplitude) for amplitude in amplitudes]
    parameters = {f"level{index}": level for index, level in enumerate(levels)}
    if any(later - earlier < 0.5 for earlier, later in zip(levels, levels[1:])):
        raise FitError("the LO levels at the pins are less than 0.5 dB apart")
    for path in PATHS:
        stepped = [index for index, amplitude in enumerate(amplitudes) if VECTORS[0] in bases[amplitude][path]]
        if len(stepped) < 2:
            raise FitError(f"path {path} has the tuner's vectors at {len(stepped)} levels, where two or more are needed")
        for name in PHASORS:
            if name.startswith("sum"):
                decibels, degrees = polar_series(bases[amplitude][path][name] for amplitude in amplitudes)
            else:
                known = [levels[index] for index in stepped]
                known_db, known_deg = polar_series(bases[amplitudes[index]][path][name] for index in stepped)
                decibels = [line(level, known, known_db) for level in levels]
                degrees = [line(level, known, known_deg) for level in levels]
            for index in range(LEVEL_POINTS):
                parameters[f"{path}_{name}_db{index}"] = decibels[index]
                parameters[f"{path}_{name}_deg{index}"] = degrees[index]
    return parameters


def fit_references(codes):
    """The held code of each path, about which its tuner vectors were fitted."""
    return {f"{path}_{axis}_ref": float(codes[key[path]]) for path in PATHS
            for axis, key in (("main", MAIN), ("second", SECOND))}


def fit_stage(points):
    """Parameters of the output stage from its stage_point at each LO level, in rising order."""
    if len(points) != LEVEL_POINTS:
        raise FitError(f"the model takes the stage at {LEVEL_POINTS} LO levels, got {len(points)}")
    parameters = {}
    for name in STAGE_NAMES:
        decibels, degrees = polar_series(point[name] for point in points)
        for index in range(LEVEL_POINTS):
            parameters[f"{name}_db{index}"] = decibels[index]
            parameters[f"{name}_deg{index}"] = degrees[index]
    return parameters


def include_text(parameters, command):
    """The generated model card and the tripler subcircuit that holds the compiled model."""
    words = [f"{name}={value:.10g}" for name, value in parameters.items()]
    lines = [f"* Generated by {command}: the tripler model fitted at this corner", ".model tripler_fit tripler"]
    lines += ["+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
    lines += [f".subckt tripler {PINS}", f"Nmodel {PINS} tripler_fit", ".ends tripler"]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    target = folder / "tripler.osdi"
    log = folder / "openvaf.log"
    with open(log, "w") as stream:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode or not target.is_file():
        raise deck.SimulationError(f"openvaf failed on {SOURCE.name} (exit {done.returncode}); see {log}")
    return target


# COMPARISON WITH THE TRANSISTORS

def code_error(model_codes, transistor_codes):
    """(main, second): the larger |model code - transistor code| of the two paths on each axis, in LSB."""
    try:
        return tuple(max(abs(model_codes[axes[path]] - transistor_codes[axes[path]]) for path in PATHS)
                     for axes in (MAIN, SECOND))
    except KeyError as missing:
        raise FitError(f"no code for axis {missing}") from None


def fundamental_error(model_found, transistor_found):
    """Worst of the two paths' |model fo - transistor fo| at the output, in dB re the transistors' 3fo.

    Both outputs are referred to their own LO phase at the pins, since the model's pin load is
    fitted, not drawn.
    """
    worst = -math.inf
    for path in PATHS:
        try:
            model_out, model_lo = model_found[f"out_{path}"], model_found["lo_i"][1]
            transistor_out, transistor_lo = transistor_found[f"out_{path}"], transistor_found["lo_i"][1]
        except (KeyError, IndexError, TypeError):
            raise FitError(f"a comparison run gives no output or LO phasor of path {path}") from None
        third = abs(transistor_out[3])
        values = [model_out[1], model_out[3], transistor_out[1], transistor_out[3], model_lo, transistor_lo]
        if not all(cmath.isfinite(value) for value in values) or not third:
            raise FitError(f"path {path} of a comparison run has no finite 3fo")
        difference = referred(model_out[1], model_lo, 1) - referred(transistor_out[1], transistor_lo, 1)
        worst = max(worst, 20 * math.log10(abs(difference) / third) if abs(difference) else FLOOR_DB)
    return worst


def label(dbm):
    """Printed name of a level: m10 for -10 dBm, p0 for 0 dBm, p6 for +6 dBm."""
    return f"{'m' if dbm < 0 else 'p'}{abs(dbm):g}"


# DECKS

def control(run, probes, table, saved, osdi=None, steps=deck.STEPS_PER_PERIOD):
    period = 1.0 / run.frequency
    step = period / steps
    lines = [".options method=gear reltol=1e-4",
             f".tran {step:.4g} {run.stop + step:.9g} 0 {step:.4g}",
             ".save " + " ".join(saved), ".control"]
    lines += [f"pre_osdi {osdi}"] if osdi else []
    lines += ["set wr_singlescale", "set wr_vecnames", "run"]
    lines += [f"let {name} = {expression}" for name, expression in probes]
    lines += [f"wrdata {table} " + " ".join(name for name, _ in probes), ".endc", ".end"]
    return lines


def transistor_text(run, corner, table):
    """The tripler bench of lotrim.deck, with the summing nodes' common mode written too."""
    lines = [*deck.preamble(run.name, corner), *deck.sources(run, corner.vdd)]
    saved = [f"v({node})" for node in deck.SAVED] + ["i(vdd)"]
    return "\n".join(lines + control(run, deck.PROBES + COMMON_PROBES, table, saved)) + "\n"


def model_text(run, corner, osdi, include, table):
    """The tripler bench around the compiled model. Its step is an eighth of the transistors' own: the
    model's smooth output lets ngspice take every largest step, and gear then loses 2% of 3fo on
    the output capacitance at 64 steps a period."""
    lines = [f"tripler model {run.name}", corner.header.rstrip(), f'.include "{include}"', deck.instance()]
    lines += deck.sources(run, corner.vdd)
    saved = [f"v({node})" for node in ("outip", "outin", "outqp", "outqn", "loip", "loin", "loqp", "loqn")] + ["i(vdd)"]
    return "\n".join(lines + control(run, MODEL_PROBES, table, saved, osdi, MODEL_STEPS_PER_PERIOD)) + "\n"


def stage_text(run, corner, waveforms, table):
    """The output stage and its bias, driven on the summing node with one waveform per segment.

    Each waveform holds the differential and common-mode phasors by harmonic order. Every
    harmonic's real and imaginary parts step with real edges at each segment's start.
    """
    frequency = run.frequency
    lines = [f"tripler model {run.name}", corner.header.rstrip(), f'.include "{corner.netlist}"',
             f"Vdd vdd 0 {corner.vdd:g}", f"Ven en 0 {corner.vdd:g}"]

    # Bias, with the core's and buffer's branches held at mid-supply
    lines.append("Xbias vdd 0 en isw_i isw_q iout_a iout_b ifold_i ifold_q icas_i icas_q bias_cgm")
    lines.append("Xbiasq vdd 0 en isw_iq isw_qq iout_aq iout_bq ifold_iq ifold_qq icas_iq icas_qq bias_cgm")
    lines += [f"V{node}{twin} {node}{twin} 0 {corner.vdd / 2:g}" for twin in ("", "q")
              for node in ("isw_i", "isw_q", "ifold_i", "ifold_q", "icas_i", "icas_q")]

    # Two stages on one summing node, one with the extra load. Each is coupled, as path I's
    # stage is in the tripler, to a twin whose summing node carries the same waveform a
    # quarter period later, as path Q's does.
    for name, extra in (("a", 0.0), ("b", EXTRA_LOAD)):
        own = [f"g{node}{side}_{name}" for node in (2, 3) for side in ("p", "n")]
        twin = [f"{net}q" for net in own]
        crossed = [f"g{node}{side}_{name}" for node in (2, 3) for side in ("n", "p")]
        lines.append(f"Xout{name} s_p s_n out{name}_p out{name}_n iout_{name} vdd 0 {' '.join(own + twin)} out_stage")
        lines.append(f"Xout{name}q sq_p sq_n out{name}q_p out{name}q_n iout_{name}q vdd 0 {' '.join(twin + crossed)} out_stage")
        lines += [f"Xw{net} {net} 0 cparasitic c={COUPLING_WIRE}" for net in own + twin]
        for output in (name, f"{name}q"):
            for side in ("p", "n"):
                lines.append(f"Xw{output}{side} out{output}_{side} 0 cparasitic c=10f")
                lines.append(f"C{output}{side} out{output}_{side} 0 {deck.LOAD_FARADS + extra:g}")

    # Summing-node drive
    starts = [0.0] + [segment.end for segment in run.segments[:-1]]
    terms = {}
    for kind, orders in (("differential", STAGE_HARMONICS), ("common", STAGE_COMMON_HARMONICS)):
        for order in orders:
            for part, value in (("re", lambda phasor: phasor.real), ("im", lambda phasor: phasor.imag)):
                node = f"{kind[0]}{order}_{part}"
                values = [value(complex(waveform[kind].get(order, 0j))) for waveform in waveforms]
                points = [f"0 {values[0]:.6g}"]
                for start, before, after in zip(starts[1:], values, values[1:]):
                    if before != after:
                        points += [f"{start:.6g} {before:.6g}", f"{start + deck.CODE_EDGE:.6g} {after:.6g}"]
                lines.append(f"V{node} {node} 0 PWL({' '.join(points)})")
            for twin, delay in (("", 0.0), ("q", 0.25 / frequency)):
                angle = f"{order} * 2 * pi * {frequency:.9g} * (time - {delay:.6g})"
                terms.setdefault((kind, twin), []).append(
                    f"v({kind[0]}{order}_re) * cos({angle}) - v({kind[0]}{order}_im) * sin({angle})")
    for twin in ("", "q"):
        lines.append(f"Bdrive{twin} drive{twin} 0 V = {' + '.join(terms[('differential', twin)])}")
        lines.append(f"Bcommon{twin} common{twin} 0 V = {' + '.join(terms[('common', twin)])}")
        lines.append(f"Bs{twin}_p s{twin}_p 0 V = {STAGE_COMMON_MODE:g} + v(common{twin}) + 0.5 * v(drive{twin})")
        lines.append(f"Bs{twin}_n s{twin}_n 0 V = {STAGE_COMMON_MODE:g} + v(common{twin}) - 0.5 * v(drive{twin})")

    saved = [f"v({node})" for node in ("outa_p", "outa_n", "outb_p", "outb_n", "s_p", "s_n")]
    return "\n".join(lines + control(run, STAGE_PROBES, table, saved)) + "\n"


# BENCH

class ModelBench:
    def __init__(self, corner):
        self.corner = corner
        self.transistor = Trim(corner, TRANSISTOR_REFINEMENTS)
        self.transients = {"transistor": 0, "stage": 0, "model": 0}
        self.counting = threading.Lock()
        self.held = {}

    def run(self, kind, run, text, probes):
        table = self.corner.folder / f"{run.name}.txt"
        table.unlink(missing_ok=True)
        deck.ngspice(self.corner.folder, run.name, text(table.name))
        with self.counting:
            self.transients[kind] += 1
        found = spectrum.read_table(table, [name for name, _ in probes])
        names = [name for name, _ in probes]
        return [spectrum.measure(found, names, run.frequency, deck.PERIODS, segment.end) for segment in run.segments]

    def transistor_run(self, segments, name, dbm):
        run = Run(TRIM_FREQUENCY, segments, name, deck.LO_AMPLITUDE * 10 ** (dbm / 20))
        return self.run("transistor", run, lambda table: transistor_text(run, self.corner, table), deck.PROBES + COMMON_PROBES)

    # Transistor block runs

    def fit_run(self, codes, steps, dbm):
        """The held code, then each step of fit_steps, at one LO level."""
        segments = [Segment(codes, deck.FIRST_SETTLE_PERIODS)]
        for axis, _, step in steps:
            stepped = dict(codes)
            for path in PATHS:
                key = (MAIN if axis == "main" else SECOND)[path]
                stepped[key] += step[path] or 0
            segments.append(Segment(stepped, deck.STEP_SETTLE_PERIODS))
        return self.transistor_run(segments, f"fit_{label(dbm)}dbm", dbm)

    def held_run(self, codes, dbm):
        """The transistors at the held code at one LO level."""
        return self.transistor_run([Segment(codes, deck.FIRST_SETTLE_PERIODS)], f"held_{label(dbm)}dbm", dbm)[0]

    def stage(self, waveforms):
        """Stage points at every LO level, and its own output load at 0 dBm, from path I's summing node.

        waveforms holds the held code's summing-node phasors by LO level. The stage is driven with
        each of them alone and with two tones.
        """
        levels = sorted(waveforms)
        segments, driven = [], []
        for dbm in levels:
            drive = waveforms[dbm]["differential"]
            heading = drive[1] / abs(drive[1]) if abs(drive[1]) else 1
            tone = TONE_SHARE * abs(drive[3]) * heading
            for added in (0j, tone, 1j * tone):
                driven.append({"differential": {**drive, 1: drive[1] + added}, "common": waveforms[dbm]["common"]})
                segments.append(Segment({}, STAGE_STEP_SETTLE if segments else STAGE_FIRST_SETTLE))
        run = Run(TRIM_FREQUENCY, segments, "fit_stage")
        found = self.run("stage", run, lambda table: stage_text(run, self.corner, driven, table), STAGE_PROBES)

        points = []
        for index, dbm in enumerate(levels):
            base, along, across = (found[3 * index + offset]["out_a"] for offset in range(3))
            drive = waveforms[dbm]["differential"]
            points.append(stage_point(base, along, across, drive, driven[3 * index + 1]["differential"][1] - drive[1]))
        nominal = found[3 * levels.index(0.0)]
        g_out, c_out = own_load(nominal["out_a"][3], nominal["out_b"][3], deck.LOAD_FARADS,
                                deck.LOAD_FARADS + EXTRA_LOAD, TRIM_FREQUENCY)
        parameters = fit_stage(points)
        parameters.update(g_out=g_out, c_out=c_out, c_fit=deck.LOAD_FARADS,
                          i_out=max(self.corner.vdd - nominal["side_a"][0].real, 0.0) * g_out)
        return parameters

    def level_runs(self, codes, steps):
        """{dbm: phasors} of every transistor run at the held code that the fit and the comparison
        need, the fit runs with their code steps. None depends on another, so they run side by side."""
        with ThreadPoolExecutor(LEVEL_WORKERS) as pool:
            started = {dbm: pool.submit(self.fit_run, codes, steps, dbm) if dbm in STEPPED_DBM
                       else pool.submit(self.held_run, codes, dbm)
                       for dbm in sorted(set(LEVELS_DBM) | set(COMPARED_DBM), key=lambda dbm: dbm not in STEPPED_DBM)}
            found = {dbm: run.result() for dbm, run in started.items()}
        for dbm, run in found.items():
            self.held[dbm] = run[0] if dbm in STEPPED_DBM else run
        return found

    def fit(self, codes):
        """Every parameter from block runs about the transistors' trimmed codes."""
        steps = fit_steps(codes)
        runs = self.level_runs(codes, steps)
        bases, waveforms = {}, {}
        for dbm in LEVELS_DBM:
            held = self.held[dbm]
            if dbm in STEPPED_DBM:
                phasors = {path: summing_phasors(runs[dbm], path, [(axis, side, step[path]) for axis, side, step in steps])
                           for path in PATHS}
            else:
                phasors = {path: held_phasors(held, path) for path in PATHS}
            bases[pin_amplitude(held)] = phasors
            lo = held["lo_i"][1]
            waveforms[dbm] = {"differential": {order: referred(held["sum_i"][order], lo, order) for order in STAGE_HARMONICS},
                              "common": {order: referred(held["common_i"][order], lo, order) for order in STAGE_COMMON_HARMONICS}}
            if dbm == 0.0:
                self.amplitude = pin_amplitude(held)
                g_in, c_in = pin_admittance(lo, deck.LO_AMPLITUDE, TRIM_FREQUENCY)
                supply = held["supply"][0].real
        parameters = {"f_fit": TRIM_FREQUENCY, **fit_levels(bases), **fit_references(codes), **self.stage(waveforms)}
        parameters.update(g_in=max(g_in, 0.0), c_in=max(c_in, 0.0),
                          i_rest=max(supply - 4 * parameters["i_out"], 0.0))
        return parameters

    # Model runs

    def write_model(self, parameters):
        self.parameters = parameters
        folder = self.corner.folder
        command = ".venv/bin/python -m lotrim.model"
        (folder / "model_params.json").write_text(json.dumps(
            {"generated_by": command, "vdd": self.corner.vdd, "temp": self.corner.temp, "parameters": parameters},
            indent=1) + "\n")
        self.include = folder / "tripler_model.sp"
        self.include.write_text(include_text(parameters, command))
        self.osdi = compile_model(folder)

    def model_run(self, run):
        return self.run("model", run, lambda table: model_text(run, self.corner, self.osdi, self.include, table), MODEL_PROBES)

    def model_held(self, codes, dbm):
        """The model's phasors at a code and LO level."""
        run = Run(TRIM_FREQUENCY, [Segment(codes, deck.FIRST_SETTLE_PERIODS)], f"model_{label(dbm)}dbm",
                  deck.LO_AMPLITUDE * 10 ** (dbm / 20))
        return self.model_run(run)[0]

    def model_measure(self, codes, name):
        found = self.model_run(Run(TRIM_FREQUENCY, [Segment(codes, deck.FIRST_SETTLE_PERIODS)], name))[0]
        result = figures.tripler_figures(found["out_i"], found["out_q"], found["lo_i"], found["lo_q"])
        result["paths"] = {path: figures.path_figures(found[f"out_{path}"], found[f"lo_{path}"]) for path in PATHS}
        result["output"] = {path: found[f"out_{path}"][1] for path in PATHS}
        return result

    def model_trim(self):
        """The model's own code by the product's procedure: the code that nulls the model's summing
        node, solved from its vectors at codes zero and +32 and refined while that moves it, and of
        the codes tried, the one whose worse path has the best HRR1 at the model's output."""
        def node(codes, path):
            found, _, _ = summing(self.parameters, path, codes.get(MAIN[path], 0), codes.get(SECOND[path], 0), self.amplitude)
            return found[1]

        vectors = {path: solve.basis(node({}, path), node({MAIN[path]: solve.BASIS_STEP}, path),
                                     node({SECOND[path]: solve.BASIS_STEP}, path)) for path in PATHS}
        codes, self.clamped = {}, 0
        for path in PATHS:
            solved = [solve.quantise(value) for value in solve.solve(*vectors[path])]
            codes[MAIN[path]], codes[SECOND[path]] = solved[0][0], solved[1][0]
            self.clamped += solved[0][1] + solved[1][1]

        tried = [(dict(codes), self.model_measure(codes, "model_verify"))]
        for step in range(MODEL_REFINEMENTS):
            latest_codes = tried[-1][0]
            codes = dict(latest_codes)
            for path in PATHS:
                _, main_vector, second_vector = vectors[path]
                better = solve.refine((codes[MAIN[path]], codes[SECOND[path]]), node(latest_codes, path),
                                      main_vector, second_vector)
                if better:
                    codes[MAIN[path]], codes[SECOND[path]] = better
            if codes == latest_codes or any(codes == earlier for earlier, _ in tried):
                break
            tried.append((dict(codes), self.model_measure(codes, f"model_refine{step + 1}")))

        codes, result = max(tried, key=lambda entry: entry[1]["hrr1_db"])
        return dict(codes), result


def gain_error(model_result, transistor_result):
    """|model gain - transistor gain| in dB, or a failing DEAD_ERROR_DB where either output is dead,
    since both then print the same failing gain."""
    if any(path["dead"] for result in (model_result, transistor_result) for path in result["paths"].values()):
        return DEAD_ERROR_DB
    return abs(model_result["gain_db"] - transistor_result["gain_db"])


def model(corner):
    bench = ModelBench(corner)
    trimmed, trimmed_result = bench.transistor.run()
    bench.write_model(bench.fit(trimmed))
    codes, result = bench.model_trim()
    if codes == trimmed:
        check = trimmed_result
    else:
        check = bench.transistor.measure(codes, TRIM_FREQUENCY, "transistor_check")
    errors = {dbm: fundamental_error(bench.model_held(trimmed, dbm), bench.held[dbm])
              for dbm in COMPARED_DBM}
    bench.transients["transistor"] += bench.transistor.transients

    for (path, axis), prefix in deck.AXES.items():
        say(f"code_{prefix[1:]}", codes[(path, axis)])
        say(f"transistor_code_{prefix[1:]}", trimmed[(path, axis)])
    main_error, second_error = code_error(codes, trimmed)
    say("code_error_main_lsb", main_error)
    say("code_error_second_lsb", second_error)
    say("codes_clamped", bench.clamped)
    say("gain_err_db", gain_error(result, check))
    say("hrr1_db", result["hrr1_db"])
    say("model_gain_db", result["gain_db"])
    say("transistor_gain_db", check["gain_db"])
    say("transistor_hrr1_db", check["hrr1_db"])
    say("transistor_trim_hrr1_db", trimmed_result["hrr1_db"])
    say("model_phase_err_deg", result["phase_err_deg"])
    say("transistor_phase_err_deg", check["phase_err_deg"])
    say("model_hrr2_db", result["hrr2_db"])
    say("transistor_hrr2_db", check["hrr2_db"])
    for dbm, error in errors.items():
        say(f"fund_error_{label(dbm)}_db", error)
    say("level_fund_error_db", max(errors.values()))
    for kind, count in bench.transients.items():
        say(f"{kind}_transients", count)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say("cpu_seconds", usage.ru_utime + usage.ru_stime)


def main(argv):
    if len(argv) != 1:
        print("usage: python -m lotrim.model", file=sys.stderr)
        return 2
    try:
        model(deck.Corner.from_environment())
    except (deck.SimulationError, spectrum.RecordError, FitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
