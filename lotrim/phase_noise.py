import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import deck, records, spectrum
from .bench import TRIM_FREQUENCY, Trim, say

PHASES = 48                        # frozen instants over one LO period, 16 per 3fo period
NOISE_FREQUENCY = 3 * TRIM_FREQUENCY
PIN_HENRIES = 1.0                  # 15 Gohm at 3fo, a short at DC
LO_PHASES = {"loip": 0, "loin": 180, "loqp": -90, "loqn": 90}
OUTPUTS = {"i": ("outip", "outin"), "q": ("outqp", "outqn")}
PATHS = tuple(OUTPUTS)
PROBE = "noise_probe"
LO_RISE_DB = 20 * math.log10(3)
SUM_TOLERANCE = 0.02               # contributions against the total, as a share of the total

# Where each noise contribution comes from, by the instance path of its device
GROUPS = [
    ("out_stage", re.compile(r"^\w\.xdut\.xp[iq]\.xout\.")),
    ("core_path", re.compile(r"^\w\.xdut\.xp[iq]\.xcp\.")),
    ("bias", re.compile(r"^\w\.xdut\.xbias\.")),
    ("source", re.compile(r"^rlo[iq][pn]$")),
]

# Records in doc
CORNERS = ["tt", "ss_cold", "ff_hot"]
COMMAND = "make phase-noise"
CSV_HEADER = "corner,carrier_v_peak,noise_v2_per_hz,added_floor_dbc_hz"


class NoiseError(RuntimeError):
    """A noise run or record that gives no usable density."""


# ARITHMETIC

def floor_dbc_hz(density, peak):
    """Added floor in dBc/Hz of white noise of one-sided density (V^2/Hz) on a carrier of this peak (V).

    The carrier's power is peak^2 / 2, so each sideband sits 2 S / peak^2 below it, and half of
    that is phase: L = S / peak^2.
    """
    if not (math.isfinite(density) and math.isfinite(peak) and density > 0 and peak > 0):
        raise NoiseError(f"no floor from density {density!r} and carrier {peak!r}")
    return 10 * math.log10(density / peak ** 2)


def phase_average(densities):
    """Mean density over the frozen phases, and the spread from the smallest to the largest in dB."""
    values = np.asarray(densities, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise NoiseError(f"phase densities are too few, not finite or not positive: {values}")
    return float(values.mean()), float(10 * np.log10(values.max() / values.min()))


def worst_path(floors):
    """The path with the highest added floor, from {path: dBc/Hz}."""
    if not floors:
        raise NoiseError("no path to choose from")
    return max(floors, key=lambda path: floors[path])


# NGSPICE RECORDS

def read_contributions(path):
    """(total output density in V^2/Hz, {group: V^2/Hz}) from a .noise point written by print all.

    ngspice prints each device's share as a root density, then its partial sources with the
    device's name and a suffix. A missing, garbled or non-finite line, a negative share, or
    shares that do not add up to the total all fail, since a device with negative thermal noise
    would read low here rather than stop.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise record")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\S[^=]*?) = (\S+)", line.strip())
        if not match:
            raise NoiseError(f"{path}: unparsed line {line[:60]!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}: unparsed value in {line[:60]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}: {match.group(1)} is {value}")
        values.setdefault(match.group(1), value)
    if "onoise_spectrum" not in values:
        raise NoiseError(f"{path}: no onoise_spectrum")
    total = values["onoise_spectrum"] ** 2
    if not total > 0:
        raise NoiseError(f"{path}: the output noise is zero")

    devices = [name[len("onoise_"):] for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    named = set(devices)
    shares = {group: 0.0 for group, _ in GROUPS + [("other", None)]}
    for device in devices:
        cuts = [index for index, letter in enumerate(device) if letter == "_"]
        if any(device[:cut] in named for cut in cuts):
            continue
        group = next((group for group, pattern in GROUPS if pattern.search(device)), "other")
        shares[group] += values[f"onoise_{device}"] ** 2
    if abs(sum(shares.values()) - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"{path}: the contributions add up to {sum(shares.values()):.4g} V^2/Hz against {total:.4g}")
    return total, shares


def read_raw(path):
    """Vectors of an ASCII rawfile with real values: {name: array}, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise spectrum.RecordError(f"{path}: no such rawfile")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise spectrum.RecordError(f"{path}: not an ASCII rawfile") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise spectrum.RecordError(f"{path}: unparsed variable line {line!r}")
        names.append(words[1].lower())
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise spectrum.RecordError(f"{path}: {len(words)} values where {points} points of {count} vectors need "
                                   f"{points * (count + 1)}; the file is truncated or garbled")
    try:
        table = np.array(words, float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise spectrum.RecordError(f"{path}: an unparsed value") from None
    if not np.all(np.isfinite(table)):
        raise spectrum.RecordError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


# FROZEN PHASES

def fixed_nets(codes):
    """Nets that the testbench drives from a voltage source, which a pin must leave alone."""
    return {"0", "vdd", "en", *deck.code_pins(codes), *(f"{pin}_open" for pin in LO_PHASES)}


def states(raw, times, fixed):
    """{net: voltage at each time} of every net of the probe record. Nodes inside a compact
    model (named with #) are left to follow their device."""
    time = raw["time"]
    found = {}
    for name, values in raw.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match.group(1) or match.group(1) in fixed:
            continue
        found[match.group(1)] = CubicSpline(time, values)(times)
    if not found:
        raise spectrum.RecordError("the probe record holds no net voltages")
    return found


def probe_deck(run, corner, raw_name):
    """The trimmed tripler's transient with every net saved over the last window."""
    period = 1.0 / run.frequency
    step = period / deck.STEPS_PER_PERIOD
    lines = [*deck.preamble(run.name, corner), *deck.sources(run, corner.vdd)]
    lines += [".options method=gear reltol=1e-4",
              f".tran {step:.4g} {run.stop + step:.9g} {run.stop - (deck.PERIODS + 0.5) * period:.9g} {step:.4g}",
              ".control", "set filetype=ascii", "run", f"write {raw_name}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lo_levels(time, frequency, vdd):
    """Open-circuit LO source voltages at one instant after the ramp."""
    return {pin: vdd / 2 + deck.LO_AMPLITUDE * math.cos(2 * math.pi * frequency * time + math.radians(phase))
            for pin, phase in LO_PHASES.items()}


def frozen_deck(corner, codes, state, lo, name):
    """.noise of both outputs at 3fo with every net held at its state at one instant of the LO.

    Each net is tied through PIN_HENRIES to a source at its voltage, so the operating point is the
    transient's instant, with the coupling capacitors charged as they were, while the inductors
    are open at 3fo. Without the pins the LO would not reach the gates at DC.
    """
    lines = [*deck.preamble(name, corner), f"Vdd vdd 0 {corner.vdd:g}", f"Ven en 0 {corner.vdd:g}"]

    # LO at the instant. .noise needs an input source with an AC value, so Vloip carries one,
    # and the input-referred density is not used.
    for pin, level in lo.items():
        lines += [f"V{pin} {pin}_open 0 {level:.9g}" + (" AC 1" if pin == "loip" else ""),
                  f"R{pin} {pin}_open {pin} {deck.LO_SOURCE_OHMS}"]
    lines += [f"V{pin} {pin} 0 {level * corner.vdd:g}" for pin, level in deck.code_pins(codes).items()]
    lines += deck.loads()

    # Pins
    for index, (net, voltage) in enumerate(sorted(state.items())):
        lines += [f"Lpin{index} {net} pin{index} {PIN_HENRIES:g}", f"Vpin{index} pin{index} 0 {voltage:.9g}"]

    lines += [".control"]
    for path, (positive, negative) in OUTPUTS.items():
        lines += [f"noise v({positive},{negative}) vloip lin 1 {NOISE_FREQUENCY:.9g} {NOISE_FREQUENCY:.9g} 1",
                  f"print all > {name}_{path}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def estimate(corner, codes):
    """{path: (carrier peak, [density per phase], {group: mean density})} at the trimmed codes."""
    run = deck.Run(TRIM_FREQUENCY, [deck.Segment(codes, deck.FIRST_SETTLE_PERIODS)], PROBE)
    raw_path = corner.folder / f"{PROBE}.raw"
    raw_path.unlink(missing_ok=True)
    deck.ngspice(corner.folder, PROBE, probe_deck(run, corner, raw_path.name))
    raw = read_raw(raw_path)

    # Carrier at 3fo
    table = {"time": raw["time"]}
    for path, (positive, negative) in OUTPUTS.items():
        table[f"out_{path}"] = raw[f"v({positive})"] - raw[f"v({negative})"]
    phasors = spectrum.measure(table, [f"out_{path}" for path in PATHS], run.frequency, deck.PERIODS, run.stop)

    # Frozen instants over the last LO period
    period = 1.0 / run.frequency
    times = run.stop - period + np.arange(PHASES) * period / PHASES
    held = states(raw, times, fixed_nets(codes))
    densities = {path: [] for path in PATHS}
    shares = {path: {} for path in PATHS}
    for index, moment in enumerate(times):
        name = f"noise_phase{index:02d}"
        state = {net: values[index] for net, values in held.items()}
        for path in PATHS:
            (corner.folder / f"{name}_{path}.txt").unlink(missing_ok=True)
        deck.ngspice(corner.folder, name, frozen_deck(corner, codes, state, lo_levels(moment, run.frequency, corner.vdd), name))
        for path in PATHS:
            written = corner.folder / f"{name}_{path}.txt"
            total, groups = read_contributions(written)
            if index:
                written.unlink()  # 0.5 MB a point; the first phase's stays for reference
            densities[path].append(total)
            for group, value in groups.items():
                shares[path][group] = shares[path].get(group, 0.0) + value / PHASES
    return {path: (abs(phasors[f"out_{path}"][3]), densities[path], shares[path]) for path in PATHS}


def report(found):
    floors = {}
    for path, (carrier, densities, shares) in found.items():
        density, spread = phase_average(densities)
        floors[path] = floor_dbc_hz(density, carrier)
        say(f"carrier_{path}_v_peak", carrier)
        say(f"noise_{path}_v2_per_hz", density)
        say(f"added_floor_{path}_dbc_hz", floors[path])
        say(f"phase_spread_{path}_db", spread)
        say(f"half_phases_{path}_db", floor_dbc_hz(phase_average(densities[::2])[0], carrier) - floors[path])
        for group, value in shares.items():
            say(f"share_{group}_{path}", value / density)
    worst = worst_path(floors)
    carrier, densities, _ = found[worst]
    say("worst_path", worst)
    say("carrier_v_peak", carrier)
    say("noise_v2_per_hz", phase_average(densities)[0])
    say("added_floor_dbc_hz", floors[worst])
    say("phases", PHASES)
    say("noise_frequency_ghz", NOISE_FREQUENCY / 1e9)


def bench():
    try:
        corner = deck.Corner.from_environment()
        trim = Trim(corner)
        codes, _ = trim.run()
        trim.report()
        report(estimate(corner, codes))
    except (deck.SimulationError, spectrum.RecordError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# GENERATED RECORDS

def corner_figures(folder, corner):
    """Printed figures of one corner's run, or an error naming what is missing."""
    run = Path(folder) / "spec" / "phase_noise" / corner
    log = run / "command.log"
    if not log.is_file():
        raise NoiseError(f"no run at {corner} ({log} is missing)")
    found = records.printed(log)
    needed = ["carrier_v_peak", "noise_v2_per_hz", "added_floor_dbc_hz", "worst_path", "phases"]
    needed += [f"{name}_{path}_{unit}" for path in PATHS for name, unit in
               (("carrier", "v_peak"), ("noise", "v2_per_hz"), ("added_floor", "dbc_hz"), ("phase_spread", "db"),
                ("half_phases", "db"))]
    missing = [name for name in needed if name not in found]
    if len(missing) == len(needed):
        raise NoiseError(f"the run at {corner} printed none of its figures (see {log})")
    if missing:
        raise NoiseError(f"the run at {corner} printed no {', '.join(missing)} (see {log})")
    for name in needed:
        if name != "worst_path":
            try:
                float(found[name])
            except ValueError:
                raise NoiseError(f"the run at {corner} printed an unparsed {name} {found[name]!r}") from None
    found["conditions"] = records.conditions(run / "header.spice")
    return found


def percent(share):
    if share is None:
        return "not printed"
    return f"{float(share):.1%}" if float(share) >= 1e-3 else "< 0.1%"


def corner_section(corner, found):
    title = f"### {corner}" + (f" ({found['conditions']})" if found["conditions"] else "")
    lines = [title, "",
             "| Path | Carrier (V peak) | Noise (V^2/Hz) | Floor (dBc/Hz) | Spread over phases (dB) | "
             "Output stage | core_path | Bias | LO source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for path in PATHS:
        shares = [percent(found.get(f"share_{group}_{path}")) for group in ("out_stage", "core_path", "bias", "source")]
        lines.append(f"| {path.upper()} | {float(found[f'carrier_{path}_v_peak']):.3f} | "
                     f"{float(found[f'noise_{path}_v2_per_hz']):.3g} | {float(found[f'added_floor_{path}_dbc_hz']):.1f} | "
                     f"{float(found[f'phase_spread_{path}_db']):.1f} | " + " | ".join(shares) + " |")
    codes = [f"{name.upper()} {found[f'code_{name}']}" for name in ("ii", "iq", "qi", "qq") if f"code_{name}" in found]
    change = max(abs(float(found[f"half_phases_{path}_db"])) for path in PATHS)
    lines += ["", (f"The trimmed codes are {', '.join(codes)}. " if codes else "") +
              f"Every other instant alone gives a floor within {change:.2f} dB of this one.", ""]
    return lines


def write_records(folder, markdown=Path("doc/phase-noise.md"), table=Path("doc/phase-noise.csv")):
    """doc/phase-noise.md and .csv from the runs in folder. Returns {corner: reason} of the corners that failed."""
    results, failed = {}, {}
    for corner in CORNERS:
        try:
            results[corner] = corner_figures(folder, corner)
        except NoiseError as error:
            failed[corner] = str(error)

    run = f"signoff sim benches/phase_noise.toml phase_noise -j 2 --out {folder}"
    text = [f"Generated by `{COMMAND}` (lotrim/phase_noise.py, which runs `{run}`). Do not edit by hand.", "",
            "# Added phase noise", "",
            "These figures are an estimate. ngspice has no periodic noise analysis and its devices are silent in "
            "transient, so the tripler's added noise is estimated from .noise of the whole tripler frozen at instants "
            "of the LO cycle. Every run simulates both paths' core_path extracted from its layout (capacitance "
            "only) with the bias and the output stage as schematics. The LO is at 813.5 MHz and 0 dBm, and the "
            "codes are trimmed at the corner first, as in the tripler bench.", "",
            f"The LO's own phase noise rises by 20 log10(3) = {LO_RISE_DB:.2f} dB through the tripler. The added "
            "floor below is the tripler's own white noise, which adds to that.", "",
            "## Method", "",
            "- One transient at the trimmed code saves every net over the last LO periods. The carrier V_peak is "
            "the peak of the third harmonic of each differential output over the last four periods.",
            f"- At {PHASES} instants spread evenly over the last LO period, every net is held at its transient "
            "voltage through a 1 H inductor to a source, and the LO pins sit at their instantaneous levels behind "
            "25 ohm. The operating point is then the transient's instant, with the coupling capacitors charged as "
            "they were, while the inductors are open at 3fo. Without them the LO, which is AC-coupled, would not "
            "reach the gates at DC.",
            f"- .noise gives the one-sided density S (V^2/Hz) of V(OUTIP,OUTIN) and V(OUTQP,OUTQN) at "
            f"{NOISE_FREQUENCY / 1e9:.4f} GHz at each instant, and S is averaged over the instants.",
            "- White noise of density S on a carrier of peak V_peak sits 2 S / V_peak^2 below the carrier in each "
            "sideband, and half of it is phase, so the added floor is L = 10 log10(S / V_peak^2) dBc/Hz.",
            f"- The {PHASES} instants give 16 per 3fo period. The density swings by about 20 dB over the cycle, and "
            "the floor from every other instant alone is given beside each corner as a measure of the sampling "
            "error.", "",
            "The estimate leaves out three effects:", "",
            "- noise that the switching folds onto 3fo from the other harmonics of the LO,",
            "- the cyclostationary shaping of the noise by the large signal, which can put more or less than half "
            "of it into phase,",
            "- flicker noise upconverted to close-in offsets, so the figure holds for the white floor only.", "",
            "The 25 ohm LO source resistors are part of the total, and their share is given with the blocks' own.", "",
            "## Results", "",
            "Each corner's row is its worse path.", "",
            "| Corner | Carrier (V peak) | Noise (V^2/Hz) | Added floor (dBc/Hz) | LO noise rise (dB) |",
            "|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner in results:
            found = results[corner]
            text.append(f"| {corner} | {float(found['carrier_v_peak']):.3f} | {float(found['noise_v2_per_hz']):.3g} | "
                        f"{float(found['added_floor_dbc_hz']):.1f} | {LO_RISE_DB:.2f} |")
        else:
            text.append(f"| {corner} | not measured | | | {LO_RISE_DB:.2f} |")
    text += ["", "The shares give the part of each output's noise that comes from each block, averaged over the "
             "instants.", ""]
    for corner in CORNERS:
        text += corner_section(corner, results[corner]) if corner in results else [f"### {corner}", "", f"Failed: {failed[corner]}.", ""]

    rows = [f"# generated by {COMMAND} (lotrim/phase_noise.py): added phase noise estimate from .noise at frozen "
            "LO instants, extracted core_path, worse path per corner", CSV_HEADER]
    for corner in CORNERS:
        if corner in results:
            found = results[corner]
            rows.append(f"{corner},{found['carrier_v_peak']},{found['noise_v2_per_hz']},{found['added_floor_dbc_hz']}")
    Path(markdown).write_text("\n".join(text).rstrip() + "\n")
    Path(table).write_text("\n".join(rows) + "\n")
    return failed


def record(folder):
    return records.record(write_records, folder, "doc/phase-noise.md and doc/phase-noise.csv", CORNERS)


def main(argv):
    return records.main(argv, bench, record, "lotrim.phase_noise")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
