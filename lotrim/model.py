import cmath
import json
import math
import resource
import subprocess
import sys

import numpy as np

from . import deck, figures, solve, spectrum
from .bench import PATHS, REFINEMENTS, TRIM_FREQUENCY, Trim, say
from .deck import MAIN, SECOND, Run, Segment

SOURCE = deck.ROOT / "model" / "tripler.va"

LEVELS_DBM = (-6.0, 0.0, 6.0)          # LO available power of the fit runs
DRIVE_SCALES = (0.1, 0.3, 0.6, 1.0, 2.0)  # summing-node waveform against its trimmed size at 0 dBm
TONE_SHARE = 0.05                      # fundamental test tone against the summing node's 3fo
EXTRA_LOAD = 50e-15                    # second output load of the stage runs, beside the bench's own
STAGE_FIRST_SETTLE = 8                 # LO periods
STAGE_STEP_SETTLE = 4
STAGE_HARMONICS = (2, 3, 4, 5)
STAGE_COMMON_HARMONICS = (2, 4)
STAGE_COMMON_MODE = 0.5                # V on the summing node; the stage is AC-coupled
PHASORS = ("feed", "main1", "second1", "core3", "main3", "second3", "core2", "common2")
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
    """Piecewise linear through (points, values), continued along the end segments (tripler.va's line3 and line5)."""
    points, values = list(points), list(values)
    if len(points) != len(values) or len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise FitError("interpolation points must rise and match their values")
    segment = next((index for index in range(1, len(points) - 1) if x < points[index]), len(points) - 1)
    x0, x1, y0, y1 = points[segment - 1], points[segment], values[segment - 1], values[segment]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def summing_phasors(segments, path):
    """{name: phasor} at one path's summing node from a basis run's three segments, against the LO
    phase. All are differential but common2, the common mode at 2fo."""
    lo = segments[0]["lo_i"][1]
    zero, main, second = (segment[f"sum_{path}"] for segment in segments)
    fundamental = solve.basis(*(referred(found[1], lo, 1) for found in (zero, main, second)))
    third = solve.basis(*(referred(found[3], lo, 3) for found in (zero, main, second)))
    common = referred(segments[0][f"common_{path}"][2], lo, 2)
    return dict(zip(PHASORS, (*fundamental, *third, referred(zero[2], lo, 2), common)))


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


def stage_point(plus, minus, drive, common, tone):
    """Gains at fo, 2fo and 3fo and the made fundamental from the two tone signs at one drive.

    plus and minus are the output phasors with the tone at +tone and -tone, drive the summing
    node's differential phasors (fo unused) and common its common mode at 2fo. The stage makes
    its own fundamental mostly from 3fo and the common-mode 2fo, so the made term is per volt of
    that common mode and referred to the angle of S3 conj(S2 common).
    """
    if not abs(tone) or not abs(drive[2]) or not abs(drive[3]) or not abs(common):
        raise FitError("a stage drive has no tone, 2fo or 3fo")
    mix = drive[3] * np.conj(common)
    made = (plus[1] + minus[1]) / 2 / (mix / abs(drive[3]))
    return {"gain1": (plus[1] - minus[1]) / (2 * tone), "gain2": (plus[2] + minus[2]) / 2 / drive[2],
            "gain3": (plus[3] + minus[3]) / 2 / drive[3], "made": made}


# MODEL EQUATIONS
# The same arithmetic as tripler.va, for the tests and for a check of the fitted parameters.

def evaluate(parameters, path, main_code, second_code, amplitude):
    """Differential output phasors [0, fo, 2fo, 3fo] of one path at a code and LO amplitude per pin."""
    level = min(max(20 * math.log10(amplitude), parameters["level0"] - 20), parameters["level2"] + 10)
    levels = [parameters[f"level{index}"] for index in range(3)]

    def phasor(name):
        decibels = line(level, levels, [parameters[f"{path}_{name}_db{index}"] for index in range(3)])
        degrees = line(level, levels, [parameters[f"{path}_{name}_deg{index}"] for index in range(3)])
        return 10 ** (decibels / 20) * cmath.exp(1j * math.radians(degrees))

    values = {name: phasor(name) for name in PHASORS}
    s1 = values["feed"] + main_code * values["main1"] + second_code * values["second1"]
    s3 = values["core3"] + main_code * values["main3"] + second_code * values["second3"]
    s2 = values["core2"]
    drive = max(20 * math.log10(abs(s3)), parameters["drive0"])
    drives = [parameters[f"drive{index}"] for index in range(5)]

    def gain(name):
        decibels = line(drive, drives, [parameters[f"{name}_db{index}"] for index in range(5)])
        degrees = line(drive, drives, [parameters[f"{name}_deg{index}"] for index in range(5)])
        return 10 ** (decibels / 20) * cmath.exp(1j * math.radians(degrees))

    mix = s3 * np.conj(values["common2"]) / abs(s3)
    return [0j, gain("gain1") * s1 + gain("made") * mix, gain("gain2") * s2, gain("gain3") * s3]


# FITTING

def fit_levels(bases):
    """Parameters of both paths' summing nodes from {pin amplitude: {path: phasors}} at rising levels."""
    amplitudes = sorted(bases)
    if len(amplitudes) != 3:
        raise FitError(f"the model takes three LO levels, got {len(amplitudes)}")
    parameters = {f"level{index}": 20 * math.log10(amplitude) for index, amplitude in enumerate(amplitudes)}
    if any(parameters[f"level{index + 1}"] - parameters[f"level{index}"] < 0.5 for index in range(2)):
        raise FitError("the LO levels at the pins are less than 0.5 dB apart")
    for path in PATHS:
        for name in PHASORS:
            decibels, degrees = polar_series(bases[amplitude][path][name] for amplitude in amplitudes)
            for index in range(3):
                parameters[f"{path}_{name}_db{index}"] = decibels[index]
                parameters[f"{path}_{name}_deg{index}"] = degrees[index]
    return parameters


def fit_stage(points):
    """Parameters of the output stage from [(summing-node 3fo in volts, stage_point)] at rising drive."""
    points = sorted(points, key=lambda point: point[0])
    if len(points) != 5:
        raise FitError(f"the model takes five stage drives, got {len(points)}")
    parameters = {f"drive{index}": 20 * math.log10(size) for index, (size, _) in enumerate(points)}
    for name in ("gain1", "gain2", "gain3", "made"):
        decibels, degrees = polar_series(point[name] for _, point in points)
        for index in range(5):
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


# DECKS

def control(run, probes, table, saved, osdi=None):
    period = 1.0 / run.frequency
    step = period / deck.STEPS_PER_PERIOD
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
    lines = [f"tripler model {run.name}", corner.header.rstrip(), f'.include "{include}"', deck.instance()]
    lines += deck.sources(run, corner.vdd)
    saved = [f"v({node})" for node in ("outip", "outin", "outqp", "outqn", "loip", "loin", "loqp", "loqn")] + ["i(vdd)"]
    return "\n".join(lines + control(run, MODEL_PROBES, table, saved, osdi)) + "\n"


def stage_text(run, corner, drives, table):
    """The output stage and its bias, driven on the summing node with (scale, tone) per segment.

    drives holds the differential and common-mode phasors by harmonic order, which the scale
    multiplies, and the fundamental tone of each segment.
    """
    frequency = run.frequency
    lines = [f"tripler model {run.name}", corner.header.rstrip(), f'.include "{corner.netlist}"',
             f"Vdd vdd 0 {corner.vdd:g}", f"Ven en 0 {corner.vdd:g}"]

    # Bias, with the core's and buffer's branches held at mid-supply
    lines.append("Xbias vdd 0 en isw_i isw_q iout_a iout_b ifold_i ifold_q icas_i icas_q bias_cgm")
    lines += [f"V{node} {node} 0 {corner.vdd / 2:g}" for node in ("isw_i", "isw_q", "ifold_i", "ifold_q", "icas_i", "icas_q")]

    # Two stages on one summing node, one with the extra load
    for name, extra in (("a", 0.0), ("b", EXTRA_LOAD)):
        lines.append(f"Xout{name} s_p s_n out{name}_p out{name}_n iout_{name} vdd 0 out_stage")
        for side in ("p", "n"):
            lines.append(f"Xw{name}{side} out{name}_{side} 0 cparasitic c=10f")
            lines.append(f"C{name}{side} out{name}_{side} 0 {deck.LOAD_FARADS + extra:g}")

    # Summing-node drive
    # The scale and the tone step with real edges at each segment's start.
    starts = [0.0] + [segment.end for segment in run.segments[:-1]]
    controls = {"scale": [scale for scale, _ in drives["segments"]],
                "tone_re": [tone.real for _, tone in drives["segments"]],
                "tone_im": [tone.imag for _, tone in drives["segments"]]}
    for node, values in controls.items():
        points = [f"0 {values[0]:.6g}"]
        for start, before, after in zip(starts[1:], values, values[1:]):
            points += [f"{start:.6g} {before:.6g}", f"{start + deck.CODE_EDGE:.6g} {after:.6g}"]
        lines.append(f"V{node} {node} 0 PWL({' '.join(points)})")
    def wave(phasors):
        return " + ".join(f"{abs(value):.6g} * cos({order} * 2 * pi * {frequency:.9g} * time + {cmath.phase(value):.6g})"
                          for order, value in phasors.items())

    lines.append(f"Bdrive drive 0 V = v(scale) * ({wave(drives['differential'])})"
                 f" + v(tone_re) * cos(2 * pi * {frequency:.9g} * time) - v(tone_im) * sin(2 * pi * {frequency:.9g} * time)")
    lines.append(f"Bcommon common 0 V = v(scale) * ({wave(drives['common'])})")
    lines.append(f"Bs_p s_p 0 V = {STAGE_COMMON_MODE:g} + v(common) + 0.5 * v(drive)")
    lines.append(f"Bs_n s_n 0 V = {STAGE_COMMON_MODE:g} + v(common) - 0.5 * v(drive)")

    saved = [f"v({node})" for node in ("outa_p", "outa_n", "outb_p", "outb_n", "s_p", "s_n")]
    return "\n".join(lines + control(run, STAGE_PROBES, table, saved)) + "\n"


# BENCH

class ModelBench:
    def __init__(self, corner):
        self.corner = corner
        self.transistor = Trim(corner)
        self.transients = {"transistor": 0, "stage": 0, "model": 0}

    def run(self, kind, run, text, probes):
        table = self.corner.folder / f"{run.name}.txt"
        table.unlink(missing_ok=True)
        deck.ngspice(self.corner.folder, run.name, text(table.name))
        self.transients[kind] += 1
        found = spectrum.read_table(table, [name for name, _ in probes])
        names = [name for name, _ in probes]
        return [spectrum.measure(found, names, run.frequency, deck.PERIODS, segment.end) for segment in run.segments]

    # Transistor block runs

    def basis(self, dbm):
        """Both paths' summing-node phasors and the pin figures at one LO level, on the transistors."""
        zero = {}
        main = {MAIN[path]: solve.BASIS_STEP for path in PATHS}
        second = {SECOND[path]: solve.BASIS_STEP for path in PATHS}
        segments = [Segment(zero, deck.FIRST_SETTLE_PERIODS), Segment(main, deck.STEP_SETTLE_PERIODS),
                    Segment(second, deck.STEP_SETTLE_PERIODS)]
        amplitude = deck.LO_AMPLITUDE * 10 ** (dbm / 20)
        run = Run(TRIM_FREQUENCY, segments, f"fit_basis_{dbm:+.0f}dbm".replace("+", "p").replace("-", "m"), amplitude)
        found = self.run("transistor", run, lambda table: transistor_text(run, self.corner, table), deck.PROBES + COMMON_PROBES)
        return amplitude, found

    def stage(self, nominal):
        """Stage points at every drive scale, and its own output load, from the summing-node phasors of path I."""
        code = solve.solve(nominal["feed"], nominal["main1"], nominal["second1"])
        third = nominal["core3"] + code[0] * nominal["main3"] + code[1] * nominal["second3"]
        phasors = dict(nominal["harmonics"])
        phasors[3] = third
        tone_angle = cmath.exp(1j * cmath.phase(nominal["feed"]))
        drives = {"differential": phasors, "common": nominal["common"], "segments": []}
        segments = []
        for scale in DRIVE_SCALES:
            for sign in (1, -1):
                drives["segments"].append((scale, sign * TONE_SHARE * scale * abs(third) * tone_angle))
                segments.append(Segment({}, STAGE_STEP_SETTLE if segments else STAGE_FIRST_SETTLE))
        run = Run(TRIM_FREQUENCY, segments, "fit_stage")
        found = self.run("stage", run, lambda table: stage_text(run, self.corner, drives, table), STAGE_PROBES)

        points = []
        for index, scale in enumerate(DRIVE_SCALES):
            plus, minus = found[2 * index], found[2 * index + 1]
            drive = {order: scale * phasors[order] for order in (2, 3)}
            points.append((scale * abs(third), stage_point(plus["out_a"], minus["out_a"], drive,
                                                           scale * nominal["common"][2], drives["segments"][2 * index][1])))
            if scale == 1.0:
                nominal_found = plus
        g_out, c_out = own_load(nominal_found["out_a"][3], nominal_found["out_b"][3], deck.LOAD_FARADS,
                                deck.LOAD_FARADS + EXTRA_LOAD, TRIM_FREQUENCY)
        side_dc = nominal_found["side_a"][0].real
        parameters = fit_stage(points)
        parameters.update(g_out=g_out, c_out=c_out, c_fit=deck.LOAD_FARADS,
                          i_out=max(self.corner.vdd - side_dc, 0.0) * g_out)
        return parameters

    def fit(self):
        bases, nominal, supply = {}, None, 0.0
        for dbm in LEVELS_DBM:
            amplitude, found = self.basis(dbm)
            at_pins = pin_amplitude(found[0])
            bases[at_pins] = {path: summing_phasors(found, path) for path in PATHS}
            if dbm == 0.0:
                nominal = dict(bases[at_pins]["i"])
                lo = found[0]["lo_i"][1]
                nominal["harmonics"] = {order: referred(found[0]["sum_i"][order], lo, order) for order in STAGE_HARMONICS}
                nominal["common"] = {order: referred(found[0]["common_i"][order], lo, order) for order in STAGE_COMMON_HARMONICS}
                g_in, c_in = pin_admittance(lo, amplitude, TRIM_FREQUENCY)
                supply = found[0]["supply"][0].real
        parameters = {"f_fit": TRIM_FREQUENCY, **fit_levels(bases), **self.stage(nominal)}
        parameters.update(g_in=max(g_in, 0.0), c_in=max(c_in, 0.0),
                          i_rest=max(supply - 4 * parameters["i_out"], 0.0))
        return parameters

    # Model runs

    def write_model(self, parameters):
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

    def model_measure(self, codes, name):
        found = self.model_run(Run(TRIM_FREQUENCY, [Segment(codes, deck.FIRST_SETTLE_PERIODS)], name))[0]
        result = figures.tripler_figures(found["out_i"], found["out_q"], found["lo_i"], found["lo_q"])
        result["paths"] = {path: figures.path_figures(found[f"out_{path}"], found[f"lo_{path}"]) for path in PATHS}
        result["output"] = {path: found[f"out_{path}"][1] for path in PATHS}
        return result

    def model_trim(self):
        """The model's own code: basis, solve and quantise on its output's fundamental, then refinements."""
        main = {MAIN[path]: solve.BASIS_STEP for path in PATHS}
        second = {SECOND[path]: solve.BASIS_STEP for path in PATHS}
        segments = [Segment({}, deck.FIRST_SETTLE_PERIODS), Segment(main, deck.STEP_SETTLE_PERIODS),
                    Segment(second, deck.STEP_SETTLE_PERIODS)]
        found = self.model_run(Run(TRIM_FREQUENCY, segments, "model_basis"))
        vectors = {path: solve.basis(*(segment[f"out_{path}"][1] for segment in found)) for path in PATHS}
        codes, self.clamped = {}, 0
        for path in PATHS:
            solved = [solve.quantise(value) for value in solve.solve(*vectors[path])]
            codes[MAIN[path]], codes[SECOND[path]] = solved[0][0], solved[1][0]
            self.clamped += solved[0][1] + solved[1][1]

        tried = [(dict(codes), self.model_measure(codes, "model_verify"))]
        for step in range(REFINEMENTS):
            latest_codes, latest = tried[-1]
            codes = dict(latest_codes)
            for path in PATHS:
                _, main_vector, second_vector = vectors[path]
                better = solve.refine((codes[MAIN[path]], codes[SECOND[path]]), latest["output"][path],
                                      main_vector, second_vector)
                if better:
                    codes[MAIN[path]], codes[SECOND[path]] = better
            if any(codes == earlier for earlier, _ in tried):
                break
            tried.append((dict(codes), self.model_measure(codes, f"model_refine{step + 1}")))

        best = {path: max(tried, key=lambda entry: entry[1]["paths"][path]["hrr1_db"]) for path in PATHS}
        codes = {key: best[path][0][key] for path in PATHS for key in (MAIN[path], SECOND[path])}
        chosen = next((result for earlier, result in tried if earlier == codes), None)
        if chosen is None:
            chosen = self.model_measure(codes, "model_final")
        return codes, chosen


def gain_error(model_result, transistor_result):
    """|model gain - transistor gain| in dB, or a failing DEAD_ERROR_DB where either output is dead,
    since both then print the same failing gain."""
    if any(path["dead"] for result in (model_result, transistor_result) for path in result["paths"].values()):
        return DEAD_ERROR_DB
    return abs(model_result["gain_db"] - transistor_result["gain_db"])


def model(corner):
    bench = ModelBench(corner)
    parameters = bench.fit()
    bench.write_model(parameters)
    codes, result = bench.model_trim()
    check = bench.transistor.measure(codes, TRIM_FREQUENCY, "transistor_check")
    bench.transients["transistor"] += bench.transistor.transients

    for (path, axis), prefix in deck.AXES.items():
        say(f"code_{prefix[1:]}", codes[(path, axis)])
    say("codes_clamped", bench.clamped)
    say("gain_err_db", gain_error(result, check))
    say("hrr1_db", result["hrr1_db"])
    say("model_gain_db", result["gain_db"])
    say("transistor_gain_db", check["gain_db"])
    say("transistor_hrr1_db", check["hrr1_db"])
    say("model_phase_err_deg", result["phase_err_deg"])
    say("transistor_phase_err_deg", check["phase_err_deg"])
    say("model_hrr2_db", result["hrr2_db"])
    say("transistor_hrr2_db", check["hrr2_db"])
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
