import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import deck, figures, model, records, spectrum, sweep
from .bench import BAND, TRIM_FREQUENCY

ROOT = Path(__file__).resolve().parent.parent
MAIN_CONFIG = "tripler"
CONFIGS = ["tripler", "tripler_bcs", "core_path"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEP_COLUMNS = ["corner", "pin_dbm", "hrr1_db", "hrr2_db", "gain_db", "phase_err_deg", "extrapolated"]
NOISE_COLUMNS = ["corner", "carrier_v_peak", "noise_v2_per_hz", "added_floor_dbc_hz"]
LO_RISE_DB = 20 * math.log10(3)
EXTRACTED_CORE = "extracted core, bias and output stage schematic"
PLOT_SIZE = (6, 4)  # inches, at PLOT_DPI
PLOT_DPI = 100
DIGITS = {"dB": 1, "deg": 2, "mW": 2, "ns": 1, "mV": 1, "LSB": 3}

# Rows of the per-corner results table, by row name, with the label shown
CORNER_ROWS = {
    "function": "H3 over every other tone after trim",
    "hrr1_trim": "HRR1 after trim, worst of the band",
    "hrr1_held": "HRR1 with the code held from 27 C and 1.2 V",
    "gain": "Conversion gain, 3fo out over fo in",
    "hrr2": "HRR2",
    "power": "Power, whole tripler",
    "startup": "Bias start-up at -40 and 85 C",
}


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing, garbled or inconsistent."""


# CONFIGURATION ROWS

@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def limits(self):
        """The limit as signoff writes it in its report."""
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None) or "no limit"

    def margin(self, value):
        bars = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(bars) if bars else value


def load_configuration(path, seen=None):
    """Rows and corners of a configuration, those of its included files first."""
    seen = set() if seen is None else seen
    path = Path(path)
    rows, corners = {}, []
    if path in seen:
        return rows, corners
    seen.add(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration file")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = settings.get("include", [])
    for entry in [included] if isinstance(included, str) else included:
        more_rows, more_corners = load_configuration(ROOT / entry, seen)
        rows |= more_rows
        corners += [corner for corner in more_corners if corner["name"] not in [known["name"] for known in corners]]
    for entry in settings.get("spec", []):
        rows[entry["name"]] = Row(entry["name"], entry.get("figure", ""), entry.get("unit", ""), entry.get("about", ""),
                                  entry.get("min"), entry.get("max"), entry.get("stretch", False), tuple(entry.get("corners", ())),
                                  entry.get("samples", 0))
    corners += [entry for entry in settings.get("corner", []) if entry["name"] not in [known["name"] for known in corners]]
    return rows, corners


# RUN RECORDS

@dataclass
class Point:
    corner: str
    conditions: dict = field(default_factory=dict)
    sample: int = None
    text: str = ""

    @property
    def folder(self):
        """The run folder that signoff names after the point."""
        return re.sub(r"[^\w.+-]", "_", self.text)

    def label(self):
        words = [self.corner] + [f"{value:g} V" if name == "vdd" else f"{value:g} C" if name == "temp" else f"{name}={value:g}"
                                 for name, value in self.conditions.items()]
        return " ".join(words) + (f" sample {self.sample}" if self.sample else "")


def parse_where(text):
    words = text.split()
    if not words:
        raise DatasheetError("values.csv holds a row with no place")
    point = Point(words[0], text=text)
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample":
        try:
            point.sample = int(rest[-1])
        except ValueError:
            raise DatasheetError(f"values.csv: unparsed sample in {text!r}") from None
        rest = rest[:-2]
    for word in rest:
        name, equals, value = word.partition("=")
        try:
            point.conditions[name] = float(value)
        except ValueError:
            equals = ""
        if not equals:
            raise DatasheetError(f"values.csv: unparsed condition {word!r} in {text!r}")
    return point


@dataclass
class Value:
    value: float
    point: Point
    netlist: str


def read_values(path, rows):
    """{row name: [Value]} from a values.csv that signoff wrote."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run make signoff first")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(line)} fields where the header has {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = line
        if name not in rows:
            raise DatasheetError(f"{path}:{line_number}: row {name!r} is in no [[spec]] of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: unparsed value {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: {name} is {text}")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}:{line_number}: {name} is in {unit!r} where the configuration says {rows[name].unit!r}")
        found.setdefault(name, []).append(Value(value, parse_where(where), netlist))
    return found


def printed(run_folder):
    """{name: value} of the 'name = number' lines that a run printed."""
    found = {}
    for log in ("command.log", "run.log", "post.log"):
        path = run_folder / log
        for name, text in records.printed(path).items():
            try:
                found[name] = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: unparsed figure {name} = {text}") from None
    return found


def printed_figure(folder, bench, point, name):
    run = folder / "spec" / bench / point.folder
    found = printed(run)
    if name not in found:
        raise DatasheetError(f"{run}: the run printed no {name}")
    return found[name]


def worst(row, values):
    """The value with the least margin against the row's limit; the least where it has none."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    return min(values, key=lambda value: row.margin(value.value))


# STATUS

@dataclass
class Configuration:
    name: str
    folder: Path
    rows: dict
    corners: list
    values: dict
    report: dict = None
    command: str = ""

    def status(self, row):
        values = self.values.get(row.name, [])
        if row.stretch or self.report is None:
            if not values:
                return "not measured"
            word = "printed" if row.limits == "no limit" else "met" if row.margin(worst(row, values).value) >= 0 else "missed"
            return word + " (stretch)" * row.stretch
        items = [item for item in self.report["checks"].get("spec", {}).get("items", []) if item.get("name") == row.name]
        if len(items) != 1:
            raise DatasheetError(f"{self.folder / 'report.json'}: {len(items)} items for row {row.name}, where one was expected")
        item = items[0]
        if values and f"({row.limits})" not in item.get("text", ""):
            raise DatasheetError(f"{self.folder / 'report.json'}: row {row.name} was judged as {item.get('text')!r}, "
                                 f"not against {row.limits} as signoff/{self.name}.toml now says; run make signoff again")
        if item["status"] == "pass":
            return "met"
        word = "not measured" if item["status"] == "error" or not values else "unmet"
        return word + ", pending" * ("pending" in item)

    def source(self, row):
        """Model, schematic or extracted layout, for a row's values."""
        if row.figure.startswith("model."):
            return "model"
        netlists = {value.netlist for value in self.values.get(row.name, [])}
        if not netlists:
            return ""
        if netlists == {"layout"}:
            return "extracted layout"
        core = self.folder / "netlists" / "core_path.spice"
        if netlists <= {"schematic", "configured"} and core.is_file() and "extracted" in core.read_text().partition("\n")[0]:
            return EXTRACTED_CORE
        return "schematic"


def load_run(signoff, name, judged):
    folder = signoff / name
    rows, corners = load_configuration(ROOT / "signoff" / f"{name}.toml")
    values = read_values(folder / "spec" / "values.csv", rows)
    report, command = None, f"signoff sim signoff/{name}.toml"
    if not judged:
        # signoff sim --corner runs every row at the corners given, also a row that names its own
        for row in rows.values():
            outside = [value for value in values.get(row.name, []) if row.corners and value.point.corner not in row.corners]
            if outside:
                print(f"note: {len(outside)} values of {row.name} lie outside its corners ({', '.join(row.corners)}) and are left out")
                values[row.name] = [value for value in values[row.name] if value not in outside]
    if judged:
        path = folder / "report.json"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file; run make signoff first")
        try:
            report = json.loads(path.read_text())
            report["verdict"], report["checks"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{path}: not a signoff report ({error})") from None
        command = f"signoff run signoff/{name}.toml"
    return Configuration(name, folder, rows, corners, values, report, command)


def run_name(configuration):
    return f"{configuration.command}, {show(configuration.folder)}"


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# RECORDS IN DOC

def read_record(path, columns):
    """(generating line, rows) of a committed csv record, or None where the record is absent."""
    if not path.exists():
        return None
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    table = list(csv.reader(body))
    if not table or table[0] != columns:
        raise DatasheetError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for index, line in enumerate(table[1:], start=1):
        if len(line) != len(columns):
            raise DatasheetError(f"{path}: data row {index} has {len(line)} fields where the header has {len(columns)}")
        entry = {"corner": line[0]}
        for name, text in zip(columns[1:], line[1:]):
            if name == "extrapolated":
                if text.strip().lower() not in ("0", "1", "true", "false", "yes", "no"):
                    raise DatasheetError(f"{path}: data row {index}: extrapolated is {text!r}, not a yes or no")
                entry[name] = text.strip().lower() in ("1", "true", "yes")
                continue
            try:
                entry[name] = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: data row {index}: unparsed {name} {text!r}") from None
            if not math.isfinite(entry[name]):
                raise DatasheetError(f"{path}: data row {index}: {name} is {text}")
        rows.append(entry)
    if not rows:
        raise DatasheetError(f"{path}: the record holds no data row")
    return (comments[0].lstrip("# ").strip() if comments else ""), rows


# FORMATTING

def number(value, unit):
    """A figure at its unit's decimals, or at two significant digits where those decimals would round it to zero or one digit."""
    digits = DIGITS.get(unit)
    if digits is None:
        return f"{value:.4g}"
    if 0 < abs(value) < 10 ** -digits:
        return f"{value:.2g}"
    return f"{value:.{digits}f}"


def spread(values, unit):
    low, high = min(value.value for value in values), max(value.value for value in values)
    return number(low, unit) if number(low, unit) == number(high, unit) else f"{number(low, unit)} to {number(high, unit)}"


def limit_text(row):
    words = {"at least": ">=", "at most": "<="}
    if row.limits == "no limit":
        return ""
    text = row.limits
    for long, short in words.items():
        text = text.replace(long, short)
    return text


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def corner_names(configuration):
    return [corner["name"] for corner in configuration.corners]


def by_corner(values, corner):
    """Values at the corner itself and at the row's own conditions there, without those of other rows' crossings."""
    return [value for value in values if value.point.corner == corner]


# TABLES

def ports_section():
    lines = [
        ["VDD, VSS", "supply", "1.08 to 1.32 V"],
        ["EN", "input", "high runs the tripler, low turns every branch off"],
        ["LOIP, LOIN, LOQP, LOQN", "input", "quadrature LO, AC-coupled inside"],
        ["OUTIP, OUTIN, OUTQP, OUTQN", "output", "3fo, differential per axis"],
        ["CII6..CII0, CIQ6..CIQ0", "input", "path I tuner code on the I and Q axes"],
        ["CQI6..CQI0, CQQ6..CQQ0", "input", "path Q tuner code on the I and Q axes"],
    ]
    code = [["6", "sign, 1 is negative"], ["5..0", "magnitude, binary, 0 to 63 LSB"]]
    return "\n\n".join([
        "## Ports", table(["Port", "Direction", "Description"], lines),
        "The codes are static CMOS levels, and each path has its own pair of codes. "
        "Path I cancels mainly with CII and path Q with CQQ.",
        table(["Code bit", "Meaning"], code),
        "The output I/Q sequence is reversed against the input. "
        "The input's Q lags I by 90 deg, and at 3fo the output's Q leads I by 90 deg, "
        "as the third harmonic of a -90 deg phase implies.",
    ])


def conditions_section(configuration):
    corners = configuration.corners
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    nominal = next(corner for corner in corners if corner["name"] == "tt")
    available_dbm = round(10 * math.log10((2 * deck.LO_AMPLITUDE) ** 2 / (8 * 2 * deck.LO_SOURCE_OHMS) / 1e-3), 1) + 0.0
    lines = [
        ["Supply", f"{min(supplies):g} to {max(supplies):g} V, {nominal['vdd']:g} V nominal"],
        ["Temperature", f"{min(temperatures):g} to {max(temperatures):g} C"],
        ["LO frequency", f"{BAND[0] / 1e6:g} to {BAND[-1] / 1e6:g} MHz, trimmed at {TRIM_FREQUENCY / 1e6:g} MHz"],
        ["LO level and source", f"{available_dbm:.1f} dBm available per axis from {2 * deck.LO_SOURCE_OHMS:g} ohm differential "
                                f"({deck.LO_AMPLITUDE:g} V open-circuit per pin through {deck.LO_SOURCE_OHMS:g} ohm)"],
        ["Load", f"{deck.LOAD_FARADS * 1e15:g} fF per output pin (mixer LO port)"],
    ]
    passives = []
    for corner in corners:
        parts = {corner.get(name) for name in ("res", "cap", "hbt")} - {None}
        passives.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         ", ".join(sorted(parts)) if parts else "typical"])
    return "\n\n".join([
        "## Operating conditions", table(["Condition", "Value"], lines),
        "Every row is simulated at these corners, and some rows add their own supply and temperature points.",
        table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"], passives),
    ])


def results_section(configuration):
    corners = corner_names(configuration)
    rows, lines, sources = configuration.rows, [], set()
    for name, label in CORNER_ROWS.items():
        if name not in rows:
            raise DatasheetError(f"signoff/{configuration.name}.toml has no row {name}")
        row, values = rows[name], configuration.values.get(name, [])
        cells = []
        for corner in corners:
            here = by_corner(values, corner)
            cells.append(spread(here, row.unit) if here else "")
        lines.append([f"{label} ({row.unit})", limit_text(row), *cells, configuration.status(row)])
        sources.add(configuration.source(row))
        if name == "gain":
            lines.append(phase_line(configuration, corners))
    text = ["## Results", f"The figures below come from {run_name(configuration)}, on the "
            f"{' and '.join(sorted(sources - {''}))}. HRR, gain and phase error are the worst over the band "
            f"({', '.join(f'{frequency / 1e6:g}' for frequency in BAND)} MHz), and a range spans the row's own "
            "supply and temperature points at that corner."]
    if configuration.report is not None:
        text[-1] += " The status is the sign-off judgement over every point of the row, and pending marks a row on the pending list."
    text.append(table(["Row", "Limit", *corners, "Status"], lines))
    return "\n\n".join(text)


def phase_line(configuration, corners):
    """Output phase error per corner from the tripler runs, with the mismatch set's worst at the typical corner."""
    row = configuration.rows["phase_error"]
    trimmed = configuration.values.get("hrr1_trim", [])
    cells = []
    for corner in corners:
        points = [value.point for value in trimmed if value.point.corner == corner and not value.point.conditions]
        cell = number(printed_figure(configuration.folder, "tripler", points[0], "phase_err_deg"), "deg") if points else ""
        samples = [value for value in configuration.values.get(row.name, []) if value.point.corner == corner]
        if samples:
            cell += f" ({number(worst(row, samples).value, 'deg')} worst of {len(samples)} mismatch samples)"
        cells.append(cell.strip())
    return [f"Output I/Q phase error ({row.unit})", limit_text(row), *cells, configuration.status(row)]


def mismatch_section(configuration):
    row = configuration.rows["phase_error"]
    values = sorted(configuration.values.get(row.name, []), key=lambda value: value.point.sample or 0)
    if not values:
        return "## Mismatch\n\nThe mismatch set was not measured in this run."
    lines = []
    for value in values:
        extra = [number(printed_figure(configuration.folder, row.bench, value.point, name), "dB") for name in ("hrr1_db", "gain_db")]
        lines.append([value.point.sample, number(value.value, row.unit), *extra])
    chosen = worst(row, values)
    count = f"{len(values)} samples" if len(values) == row.samples else f"{len(values)} of the {row.samples} samples that the row asks for"
    return "\n\n".join([
        "## Mismatch",
        f"Each sample draws its own device mismatch with a fixed seed at {values[0].point.corner}, trims itself and is measured "
        f"at {TRIM_FREQUENCY / 1e6:g} MHz ({run_name(configuration)}, {configuration.source(row)}). "
        f"The set holds {count}. Each device's identical parallel fingers are simulated as one instance with m, for "
        "which the kit's model draws the threshold spread of the fingers' mean and the width and length spread of one "
        "finger, so the set is wider than with every finger drawn apart.",
        table(["Sample", f"Phase error ({row.unit})", "HRR1 (dB)", "Gain (dB)"], lines),
        f"The worst phase error is {number(chosen.value, row.unit)} {row.unit} at sample {chosen.point.sample}, "
        f"against {row.limits} {row.unit} ({configuration.status(row)}). {set_spread(values, row.unit)}",
    ])


def set_spread(values, unit):
    """The mean of a set of figures, and their sample standard deviation where there are two or more."""
    figures = [value.value for value in values]
    text = f"Over the set the mean is {number(statistics.mean(figures), unit)} {unit}"
    if len(figures) < 2:
        return text + "."
    return text + f" with a standard deviation of {number(statistics.stdev(figures), unit)} {unit}."


def corner_table(configuration, rows):
    corners = corner_names(configuration)
    lines = []
    for row in rows:
        values = configuration.values.get(row.name, [])
        cells = [spread(here, row.unit) if (here := by_corner(values, corner)) else "" for corner in corners]
        lines.append([f"{row.about or row.name} ({row.unit})", limit_text(row), *cells, configuration.status(row)])
    return table(["Row", "Limit", *corners, "Status"], lines)


def model_section(configuration):
    rows = [row for row in configuration.rows.values() if row.bench == "model"]
    if not any(configuration.values.get(row.name) for row in rows):
        print(f"note: no model row was measured in {show(configuration.folder)}")
        return "## Model agreement\n\nThe model rows were not measured in this run."
    return "\n\n".join([
        "## Model agreement",
        "The Verilog-A model is fitted at each corner from block runs about the transistors' trimmed code, trims "
        f"itself, and is compared with the transistors at its own code ({run_name(configuration)}). The gain error "
        f"is the model's gain against that of the {EXTRACTED_CORE}.",
        corner_table(configuration, rows),
    ])


def rows_table(configuration, skip):
    lines = []
    for row in configuration.rows.values():
        if row.name in skip:
            continue
        values = configuration.values.get(row.name, [])
        chosen = worst(row, values) if values else None
        lines.append([f"{row.about or row.name} ({row.unit})", limit_text(row),
                      number(chosen.value, row.unit) if chosen else "", chosen.point.label() if chosen else "",
                      configuration.source(row), configuration.status(row)])
    return table(["Row", "Limit", "Worst", "Where", "Netlist", "Status"], lines) if lines else ""


def further_section(configuration, heading, skip):
    text = rows_table(configuration, skip)
    if not text:
        return ""
    return "\n\n".join([heading, f"From {run_name(configuration)}. Each value is the worst over the row's points.", text])


def made_by(generated, default):
    """The make target named on a record's generated line."""
    found = re.search(r"\bmake [\w-]+", generated)
    return found[0] if found else default


def noise_section(record):
    if record is None:
        return ("## Added phase noise (estimate)\n\nThe phase-noise estimate is not recorded yet (make phase-noise).")
    generated, rows = record
    lines = [[entry["corner"], f"{entry['carrier_v_peak']:.3g}", f"{entry['noise_v2_per_hz']:.3g}",
              f"{entry['added_floor_dbc_hz']:.1f}"] for entry in rows]
    return "\n\n".join([
        "## Added phase noise (estimate)",
        "ngspice has no periodic noise analysis, so the added noise floor is an estimate from .noise with the LO "
        f"frozen at instants of its cycle. It comes from {made_by(generated, 'make phase-noise')} "
        f"(doc/phase-noise.csv), on the {EXTRACTED_CORE}.",
        table(["Corner", "3fo carrier (V peak)", "Output noise (V^2/Hz)", "Added floor, estimate (dBc/Hz)"], lines),
        f"Beside the added floor, the LO's own phase noise rises by 20 log 3 = {LO_RISE_DB:.2f} dB through the tripler.",
    ])


def held_levels(rows, limit, trimmed=0.0):
    """{corner: (lowest, highest) dBm} of the unbroken run of levels about the trim level whose HRR1
    meets the limit, or None for a corner that misses it at the trim level itself."""
    found = {}
    for corner in dict.fromkeys(entry["corner"] for entry in rows):
        levels = {entry["pin_dbm"]: entry["hrr1_db"] for entry in rows if entry["corner"] == corner}
        if levels.get(trimmed, -math.inf) < limit:
            found[corner] = None
            continue
        ordered = sorted(levels)
        index = ordered.index(trimmed)
        low = high = index
        while low > 0 and levels[ordered[low - 1]] >= limit:
            low -= 1
        while high < len(ordered) - 1 and levels[ordered[high + 1]] >= limit:
            high += 1
        found[corner] = (ordered[low], ordered[high])
    return found


def signed(level):
    return f"{level:+g}" if level else "0"


def model_accuracy(configuration):
    """{corner: the model bench's worst fundamental error at the held code, dB re 3fo}, for each corner
    whose model runs were measured."""
    found = {}
    for value in configuration.values.get("model_gain", []):
        if not value.point.conditions and not value.point.sample:
            found[value.point.corner] = printed_figure(configuration.folder, "model", value.point, "level_fund_error_db")
    return found


def decided_levels(rows, limit, errors, span=(min(model.COMPARED_DBM), max(model.COMPARED_DBM))):
    """{corner: [dBm]} of the sweep's levels inside the compared span at which the model's HRR1 stays on
    the same side of the limit with its fundamental moved by the measured error, or None for a corner
    whose error was not measured."""
    bound = 10 ** (-limit / 20)
    found = {}
    for corner in dict.fromkeys(entry["corner"] for entry in rows):
        if corner not in errors:
            found[corner] = None
            continue
        error = 10 ** (errors[corner] / 20)
        found[corner] = []
        for entry in sorted((entry for entry in rows if entry["corner"] == corner), key=lambda entry: entry["pin_dbm"]):
            fundamental = 10 ** (-entry["hrr1_db"] / 20)
            inside = span[0] <= entry["pin_dbm"] <= span[1]
            if inside and (fundamental + error <= bound or fundamental - error > bound):
                found[corner].append(entry["pin_dbm"])
    return found


def level_ranges(levels, step=1.0):
    """Levels in dBm as runs of neighbours: -6 to -3, 0, +2 to +6."""
    runs = []
    for level in sorted(levels):
        if runs and level - runs[-1][1] <= step + 1e-9:
            runs[-1][1] = level
        else:
            runs.append([level, level])
    return ", ".join(signed(low) if low == high else f"{signed(low)} to {signed(high)}" for low, high in runs)


def held_levels_text(record, limit, errors, source):
    generated, rows = record
    span = f"{signed(min(model.COMPARED_DBM))} to {signed(max(model.COMPARED_DBM))} dBm"
    decided = decided_levels(rows, limit, errors)
    lines = []
    for corner, held in held_levels(rows, limit).items():
        levels = decided[corner]
        lines.append([corner, f"{signed(held[0])} to {signed(held[1])} dBm" if held else "none: missed at 0 dBm",
                      number(errors[corner], "dB") if corner in errors else "not measured",
                      "not measured" if levels is None else f"{level_ranges(levels)} dBm" if levels else "none"])
    header = ["Corner", f"LO levels with HRR1 >= {limit:g} dB, code held from 0 dBm",
              f"Model fundamental error, {span} (dB re 3fo)", "Levels within the model's measured accuracy"]
    return "\n\n".join([
        f"With the code trimmed at 0 dBm and held, the model keeps the HRR1 limit only over the levels of the second "
        f"column ({made_by(generated, 'make sweep-pin')}, doc/sweep-pin.csv; model).",
        f"The model bench holds the transistors' code trimmed at 0 dBm and compares the model's output fundamental with "
        f"the transistors' at {', '.join(signed(level) for level in model.COMPARED_DBM)} dBm ({source}, model against "
        f"{EXTRACTED_CORE}). The third column is the worst difference in dB against the transistors' 3fo. A level is "
        f"within the model's measured accuracy where it lies in {span} and the model's HRR1 stays on the same side of "
        f"{limit:g} dB with its fundamental moved by that difference. Levels under {signed(min(model.COMPARED_DBM))} dBm "
        f"are extrapolated and were not compared.",
        table(header, lines),
    ])


def trim_section():
    return "\n\n".join([
        "## Trim",
        f"Each path is trimmed at {TRIM_FREQUENCY / 1e6:g} MHz at the corner of use, and the code is then held. The trim runs as follows:",
        "\n".join([
            "- One transient steps the codes through zero, +32 on each path's main axis and +32 on its second axis.",
            "- The fundamental phasors at the summing node give the feedthrough and the two tuner vectors, and a "
            "2 x 2 solve gives the code, rounded and clamped to 63.",
            "- A verify transient measures the output at that code. Up to two more solves around it null the summing "
            "node again.",
            "- The code with the best HRR1 at the output is kept.",
        ]),
        f"The harmonics come from an FFT over {deck.PERIODS} whole LO periods after {deck.FIRST_SETTLE_PERIODS} "
        f"periods of settling ({deck.STEP_SETTLE_PERIODS} after a code step). Each run after a trim's first starts "
        f"from the node voltages that the previous run left at a whole LO period, steps its code just after the start "
        f"and settles {deck.RESUME_SETTLE_PERIODS} periods before its window. A step that deselects {deck.LEAP_UNITS} "
        f"unit cells or more on an axis settles {deck.LEAP_PERIODS} periods longer.",
        "A trimmed code holds HRR1 over a few dB of LO level only (input-level sweep above, model), so the trim "
        "runs at the LO level of use.",
    ])


def layout_section(out, core_path):
    image = os.path.relpath(ROOT / "doc" / "core_path.png", out)
    text = ["## Layout",
            "One path's core, tuner and buffer are drawn as the cell core_path, and both paths simulate its extraction.",
            f"![core_path layout]({image})",
            "The layout plot is written by make layout from build/layout/core_path.gds."]
    if core_path is not None:
        sources = sorted({core_path.source(row) for row in core_path.rows.values()} - {""})
        text += [f"The cell's own rows come from {run_name(core_path)}" + (f", on the {' and '.join(sources)}." if sources else "."),
                 corner_table(core_path, core_path.rows.values())]
    return "\n\n".join(text)


def verdict_section(configurations, judged):
    if not judged:
        return ("## Sign-off\n\nThese runs come from signoff sim, which judges no row, so every status above is "
                "computed from the values against the configuration's limits. This is not a sign-off.")
    lines = [[f"signoff/{configuration.name}.toml", show(configuration.folder), configuration.report["verdict"]]
             for configuration in configurations]
    return "\n\n".join(["## Sign-off", table(["Configuration", "Run folder", "Verdict"], lines)])


# PLOTS

def new_plot(rows=1):
    figure = Figure(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, 1, sharex=True)


def save(figure, path, caption):
    lines = textwrap.wrap(caption, 130)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.025 * len(lines) + 0.01, 1, 1))
    figure.savefig(path, dpi=PLOT_DPI)


def codes_of(deck_path):
    """{printed code name: signed code} that a single-segment tripler deck holds on its code pins
    at its end. A run resumed from a saved state steps to that code just after it starts."""
    text = deck_path.read_text()
    supply = re.search(r"(?m)^Vdd vdd 0 (\S+)", text)
    pins = [(prefix, bit, points.split()[-1])
            for prefix, bit, points in re.findall(r"(?mi)^V(c[iq][iq])(\d) \S+ 0 PWL\(0 ([^)]*)\)$", text)]
    if not supply or len(pins) != 4 * 7:
        return None
    levels = {(prefix.lower(), int(bit)): float(level) > float(supply[1]) / 2 for prefix, bit, level in pins}
    codes = {}
    for prefix in deck.AXES.values():
        magnitude = sum(levels[(prefix, bit)] << bit for bit in range(6))
        codes[f"code_{prefix[1:]}"] = -magnitude if levels[(prefix, 6)] else magnitude
    return codes


def trimmed_spectrum(run):
    """Output phasors at the trimmed code, from the transient at the band centre whose code the run printed."""
    found = printed(run)
    wanted = {name: found.get(name) for name in (f"code_{prefix[1:]}" for prefix in deck.AXES.values())}
    if None in wanted.values():
        raise DatasheetError(f"{run}: the run printed no trimmed code")
    for name in ("trim_verify", "trim_refine1", "trim_refine2"):
        if (run / f"{name}.sp").is_file() and codes_of(run / f"{name}.sp") == wanted:
            break
    else:
        raise DatasheetError(f"{run}: no transient at the band centre holds the printed code {wanted}")
    names = ["out_i", "out_q", "lo_i", "lo_q"]
    try:
        waveforms = spectrum.read_table(run / f"{name}.txt", names)
        phasors = spectrum.measure(waveforms, names, TRIM_FREQUENCY, deck.PERIODS, waveforms["time"][-1])
    except spectrum.RecordError as error:
        raise DatasheetError(str(error)) from None
    result = figures.tripler_figures(phasors["out_i"], phasors["out_q"], phasors["lo_i"], phasors["lo_q"])
    key = f"hrr1_{TRIM_FREQUENCY / 1e6:.0f}_db"
    if key not in found or abs(result["hrr1_db"] - found[key]) > 0.05:
        raise DatasheetError(f"{run}/{name}.txt gives HRR1 {result['hrr1_db']:.2f} dB where the run printed {found.get(key)}")
    return name, phasors


def plot_spectrum(configuration, path, corner="tt"):
    run = configuration.folder / "spec" / "tripler" / corner
    name, phasors = trimmed_spectrum(run)
    orders = range(1, 11)
    figure, axes = new_plot()
    for offset, probe, label in ((-0.2, "out_i", "OUTI"), (0.2, "out_q", "OUTQ")):
        levels = [figures.db(abs(phasors[probe][order]) / abs(phasors[probe][3])) for order in orders]
        axes.bar([order + offset for order in orders], [max(level, -80) + 80 for level in levels], width=0.4,
                 bottom=-80, label=label)
    axes.set_xticks(list(orders))
    axes.set_xlabel("Harmonic of the LO")
    axes.set_ylabel("dBc of H3")
    axes.set_ylim(-80, 5)
    axes.set_title(f"Output spectrum at {corner}, {TRIM_FREQUENCY / 1e6:g} MHz, trimmed code")
    axes.grid(axis="y", alpha=0.3)
    axes.legend()
    caption = f"{run_name(configuration)} ({corner}, {name}); {configuration.source(configuration.rows['hrr1_trim'])}"
    save(figure, path, caption)
    return caption


def plot_band(configuration, path):
    values = configuration.values.get("hrr1_trim", [])
    if not values:
        raise DatasheetError(f"{configuration.folder}: row hrr1_trim has no value")
    figure, axes = new_plot()
    megahertz = [frequency / 1e6 for frequency in BAND]
    for value in values:
        found = printed(configuration.folder / "spec" / "tripler" / value.point.folder)
        keys = [f"hrr1_{frequency:.0f}_db" for frequency in megahertz]
        if any(key not in found for key in keys):
            raise DatasheetError(f"{configuration.folder / 'spec' / 'tripler' / value.point.folder}: the run printed no "
                                 f"{', '.join(key for key in keys if key not in found)}")
        axes.plot(megahertz, [found[key] for key in keys], marker="o", label=value.point.label())
    return finish_hrr1_plot(configuration, configuration.rows["hrr1_trim"], figure, axes, path, "LO frequency (MHz)",
                            "HRR1 (dB)", "HRR1 across the band, code trimmed at each corner")


def finish_hrr1_plot(configuration, row, figure, axes, path, xlabel, ylabel, title):
    """The limit line, labels and caption of an HRR1 plot of a sign-off row, saved to path."""
    axes.axhline(row.min, color="k", linestyle=":", label=f"limit {row.min:g} dB")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    caption = f"{run_name(configuration)}; {configuration.source(row)}"
    save(figure, path, caption)
    return caption


def plot_held(configuration, path):
    row = configuration.rows["hrr1_held"]
    values = configuration.values.get(row.name, [])
    if not values:
        raise DatasheetError(f"{configuration.folder}: row hrr1_held has no value")
    lines = {}
    for value in values:
        if "temp" not in value.point.conditions or "vdd" not in value.point.conditions:
            raise DatasheetError(f"hrr1_held at {value.point.text} names no supply and temperature")
        key = (value.point.corner, value.point.conditions["vdd"])
        lines.setdefault(key, []).append((value.point.conditions["temp"], value.value))
    figure, axes = new_plot()
    corners = corner_names(configuration)
    supplies = sorted({supply for _, supply in lines})
    for (corner, supply), points in sorted(lines.items(), key=lambda item: (corners.index(item[0][0]), item[0][1])):
        points.sort()
        axes.plot([point[0] for point in points], [point[1] for point in points], marker="o", color=f"C{corners.index(corner)}",
                  linestyle=["-", "--", ":"][supplies.index(supply) % 3], label=f"{corner}, {supply:g} V")
    return finish_hrr1_plot(configuration, row, figure, axes, path, "Temperature (C)", "HRR1, worst of the band (dB)",
                            "HRR1 with the code trimmed at 27 C and 1.2 V, then held")


def plot_sweep(record, path):
    generated, rows = record
    figure, (top, bottom) = new_plot(2)
    for corner in dict.fromkeys(entry["corner"] for entry in rows):
        points = sorted((entry for entry in rows if entry["corner"] == corner and not sweep.dead(entry)),
                        key=lambda entry: entry["pin_dbm"])
        for axes, name in ((top, "hrr1_db"), (bottom, "gain_db")):
            line, = axes.plot([entry["pin_dbm"] for entry in points], [entry[name] for entry in points], label=corner)
            outside = [entry for entry in points if entry["extrapolated"]]
            axes.plot([entry["pin_dbm"] for entry in outside], [entry[name] for entry in outside], "o",
                      markerfacecolor="none", color=line.get_color())
    top.set_ylabel("HRR1 (dB)")
    bottom.set_ylabel("Gain (dB)")
    bottom.set_xlabel("LO level, available per axis (dBm)")
    top.plot([], [], "o", markerfacecolor="none", color="0.4", label="extrapolated")
    top.set_title("Model against LO level, code trimmed at 0 dBm")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(fontsize=8)
    caption = f"{made_by(generated, 'make sweep-pin')}, doc/sweep-pin.csv; model"
    save(figure, path, caption)
    return caption


# DOCUMENT

def build(signoff, out, judged=True, doc=ROOT / "doc", names=CONFIGS, about=""):
    signoff, out = Path(signoff), Path(out)
    configurations = {}
    for name in names:
        if (signoff / name).is_dir():
            configurations[name] = load_run(signoff, name, judged)
        elif judged or name == MAIN_CONFIG:
            raise DatasheetError(f"{signoff / name}: no such run folder; run make signoff first")
        else:
            print(f"note: {signoff / name} is absent, so its rows are left out")
    main = configurations[MAIN_CONFIG]

    sweep = read_record(doc / "sweep-pin.csv", SWEEP_COLUMNS)
    noise = read_record(doc / "phase-noise.csv", NOISE_COLUMNS)
    for record, path in ((sweep, "sweep-pin.csv"), (noise, "phase-noise.csv")):
        if record is None:
            print(f"note: {doc / path} is absent, so the datasheet shows it as not recorded")

    out.mkdir(parents=True, exist_ok=True)
    plots = {
        "spectrum": plot_spectrum(main, out / "datasheet-spectrum.png"),
        "band": plot_band(main, out / "datasheet-hrr1-band.png"),
        "held": plot_held(main, out / "datasheet-hrr1-held.png"),
    }
    if sweep is not None:
        plots["sweep"] = plot_sweep(sweep, out / "datasheet-sweep-pin.png")

    if out.resolve() == (ROOT / "doc").resolve() and judged:
        command = "make datasheet"
    else:
        command = " ".join([".venv/bin/python -m lotrim.datasheet", "--signoff", show(signoff), "--out", show(out)]
                           + ["--sim"] * (not judged))
    skip = set(CORNER_ROWS) | {"phase_error"} | {row.name for row in main.rows.values() if row.bench == "model"}
    sections = [
        f"Generated by `{command}` (lotrim/datasheet.py) from the runs in {show(signoff)}"
        + (f" ({about})" if about else "") + ". Do not edit by hand.",
        "# Quadrature LO frequency tripler datasheet",
        "The tripler multiplies an 800 to 827 MHz quadrature LO by three to 2.40 to 2.48 GHz quadrature outputs. "
        "Each path is a single-balanced sub-harmonic tripler whose fundamental is cancelled by an I/Q vector tuner "
        "trimmed at the corner of use. It is built on IHP SG13G2 with sg13_lv MOS at 1.2 V. Every row except the "
        "model's is simulated with both paths' core_path extracted from its layout and the bias and output stage "
        "as schematics.",
        ports_section(),
        conditions_section(main),
        results_section(main),
        f"![Output spectrum](datasheet-spectrum.png)\n\n*Output spectrum at tt after trim, harmonics 1 to 10 in dBc of "
        f"H3. Run {plots['spectrum']}.*",
        f"![HRR1 across the band](datasheet-hrr1-band.png)\n\n*HRR1 against LO frequency at each corner. Run {plots['band']}.*",
        f"![Held HRR1](datasheet-hrr1-held.png)\n\n*HRR1 with the code held, against temperature, one line per corner "
        f"and supply. Run {plots['held']}.*",
        further_section(main, "## Further rows", skip),
        mismatch_section(main),
        model_section(main),
    ]
    if "tripler_bcs" in configurations:
        sections.append(further_section(configurations["tripler_bcs"], "## Range crossing, ss transistors with bcs passives", set()))
    sections.append("## Input-level sweep")
    if sweep is None:
        sections.append("The input-level sweep on the model is not recorded yet (make sweep-pin).")
    else:
        sections.append(f"![Input-level sweep](datasheet-sweep-pin.png)\n\n*HRR1 and gain of the model against the LO "
                        f"level, per corner, with extrapolated points open. Run {plots['sweep']}.*")
        sections.append(held_levels_text(sweep, main.rows["hrr1_trim"].min, model_accuracy(main), run_name(main)))
    sections += [noise_section(noise), trim_section(), layout_section(out, configurations.get("core_path")),
                 verdict_section(configurations.values(), judged)]
    path = out / "datasheet.md"
    path.write_text("\n\n".join(section for section in sections if section) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lotrim.datasheet")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off run's configuration folders")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--sim", action="store_true", help="the folders come from signoff sim and hold no report.json")
    parser.add_argument("--about", default="", help="which run the folders hold, for the first line")
    args = parser.parse_args(argv)
    if args.sim and Path(args.out).resolve() == (ROOT / "doc").resolve():
        print("error: a datasheet from signoff sim runs is no sign-off, so it must not go to doc/; give --out", file=sys.stderr)
        return 2
    try:
        path = build(args.signoff, args.out, judged=not args.sim, about=args.about)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {show(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
