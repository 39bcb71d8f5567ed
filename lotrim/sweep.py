"""The LO-level sweep on the Verilog-A model (make sweep-pin).

At each corner the transistors are trimmed and the model is fitted from block runs about their
code as in the model bench. The model trims itself at 0 dBm, and then runs at every LO level
from -10 to +6 dBm available in 1 dB steps with that code held. Levels outside those that the
model was fitted at are extrapolated along the fit's end segments and are marked so in the record.
"""
import math
import resource
import sys
import tomllib
from pathlib import Path

from . import deck, figures, model, records, spectrum
from .bench import PATHS, TRIM_FREQUENCY, say
from .deck import Run, Segment
from .model import label

LEVELS_DBM = range(-10, 7)     # LO available power per axis, 1 dB steps
TRIM_DBM = 0                   # the bench LO level at which the model trims itself; printed with the sweep
FIGURES = ("hrr1_db", "hrr2_db", "gain_db", "phase_err_deg")
CORNERS = ["tt", "ss_cold", "ff_hot"]
COMMAND = "make sweep-pin"
RUN = "signoff sim benches/sweep_pin.toml sweep_pin -j 3 --out {folder}"
LIMITS = deck.ROOT / "signoff" / "tripler.limits.toml"
LIMIT_ROWS = {"hrr1_db": "hrr1_trim", "gain_db": "gain", "phase_err_deg": "phase_error"}
CSV_HEADER = "corner,pin_dbm,hrr1_db,hrr2_db,gain_db,phase_err_deg,extrapolated"


class SweepError(ValueError):
    """A sweep run that printed no usable figures."""


def extrapolated(dbm):
    return not min(model.LEVELS_DBM) <= dbm <= max(model.LEVELS_DBM)


def dead(point):
    """Whether a point printed the tripler bench's failing values, as where 3fo is not the strongest tone."""
    return point["hrr1_db"] == figures.FAIL_HRR_DB and point["gain_db"] == figures.FAIL_GAIN_DB


# BENCH

def sweep(corner):
    bench = model.ModelBench(corner)
    held, _ = bench.transistor.run()
    bench.write_model(bench.fit(held))
    codes, trimmed = bench.model_trim()
    for (path, axis), prefix in deck.AXES.items():
        say(f"code_{prefix[1:]}", codes[(path, axis)])
    say("trim_dbm", TRIM_DBM)
    say("hrr1_trim_db", trimmed["hrr1_db"])
    for dbm in LEVELS_DBM:
        amplitude = deck.LO_AMPLITUDE * 10 ** (dbm / 20)
        run = Run(TRIM_FREQUENCY, [Segment(codes, deck.FIRST_SETTLE_PERIODS)], f"sweep_{label(dbm)}", amplitude)
        found = bench.model_run(run)[0]
        result = figures.tripler_figures(found["out_i"], found["out_q"], found["lo_i"], found["lo_q"])
        for name in FIGURES:
            say(f"{name}_{label(dbm)}", result[name])
    bench.transients["transistor"] += bench.transistor.transients
    for kind, count in bench.transients.items():
        say(f"{kind}_transients", count)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say("cpu_seconds", usage.ru_utime + usage.ru_stime)


def bench_main():
    try:
        sweep(deck.Corner.from_environment())
    except (deck.SimulationError, spectrum.RecordError, model.FitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# GENERATED RECORDS

def limits(path=LIMITS):
    """{figure: (bound, value)} of the specification's rows that the sweep's figures answer."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    found = {}
    for figure, name in LIMIT_ROWS.items():
        if name not in rows:
            raise SweepError(f"{path} holds no row {name}")
        bound = "min" if "min" in rows[name] else "max"
        found[figure] = (bound, float(rows[name][bound]))
    return found


def misses(point, bounds):
    """Names of the figures of one point that miss their limit."""
    return [name for name, (bound, value) in bounds.items()
            if (point[name] < value if bound == "min" else point[name] > value)]


def corner_points(folder, corner):
    """[(dbm, {figure: value})] of one corner's run, with its printed figures, or an error naming what is missing."""
    run = Path(folder) / "spec" / "sweep_pin" / corner
    log = run / "command.log"
    if not log.is_file():
        raise SweepError(f"no run at {corner} ({log} is missing)")
    found = records.printed(log)
    needed = [f"{name}_{label(dbm)}" for dbm in LEVELS_DBM for name in FIGURES] + ["hrr1_trim_db"]
    missing = [name for name in needed if name not in found]
    if len(missing) == len(needed):
        raise SweepError(f"the run at {corner} printed none of its figures (see {log})")
    if missing:
        raise SweepError(f"the run at {corner} printed no {', '.join(missing[:4])}"
                         f"{' and more' if len(missing) > 4 else ''} (see {log})")
    points = []
    for dbm in LEVELS_DBM:
        point = {}
        for name in FIGURES:
            text = found[f"{name}_{label(dbm)}"]
            try:
                point[name] = float(text)
            except ValueError:
                raise SweepError(f"the run at {corner} printed an unparsed {name}_{label(dbm)} {text!r}") from None
            if not math.isfinite(point[name]):
                raise SweepError(f"the run at {corner} printed {name}_{label(dbm)} = {text}")
        points.append((dbm, point))
    codes = [f"{name.upper()} {found[f'code_{name}']}" for name in ("ii", "iq", "qi", "qq") if f"code_{name}" in found]
    return points, {"codes": codes, "conditions": records.conditions(run / "header.spice"), "hrr1_trim_db": found["hrr1_trim_db"]}


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, grid = pyplot.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    titles = {"hrr1_db": "HRR1 (dB)", "hrr2_db": "HRR2 (dB)", "gain_db": "Gain (dB)", "phase_err_deg": "Phase error (deg)"}
    for axes, name in zip(grid.flat, FIGURES):
        for index, (corner, (points, _)) in enumerate(results.items()):
            points = [(dbm, point) for dbm, point in points if not dead(point)]
            levels = [dbm for dbm, _ in points]
            values = [point[name] for _, point in points]
            axes.plot(levels, values, color=f"C{index}", label=corner)
            outside = [(dbm, point[name]) for dbm, point in points if extrapolated(dbm)]
            axes.plot([dbm for dbm, _ in outside], [value for _, value in outside], "o", color=f"C{index}",
                      markerfacecolor="none")
        axes.axvspan(min(model.LEVELS_DBM), max(model.LEVELS_DBM), color="0.9", zorder=0)
        axes.set_ylabel(titles[name])
        axes.grid(alpha=0.3)
    for axes in grid[1]:
        axes.set_xlabel("LO level, available (dBm)")
    grid[0][0].plot([], [], "o", color="0.4", markerfacecolor="none", label="extrapolated")
    grid[0][0].legend(fontsize=7)
    figure.suptitle("Model, code trimmed at 0 dBm and held; shaded: fitted levels", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def write_records(folder, markdown=Path("doc/sweep-pin.md"), table=Path("doc/sweep-pin.csv"),
                  picture=Path("doc/sweep-pin.png"), limits_file=LIMITS):
    """doc/sweep-pin.md, .csv and .png from the runs in folder. Returns {corner: reason} of the corners that failed."""
    bounds = limits(limits_file)
    results, failed = {}, {}
    for corner in CORNERS:
        try:
            results[corner] = corner_points(folder, corner)
        except SweepError as error:
            failed[corner] = str(error)

    run = RUN.format(folder=folder)
    fitted = ", ".join(f"{level:+g}" if level else "0" for level in model.LEVELS_DBM)
    limit_text = ", ".join(f"{name} {'at least' if bound == 'min' else 'at most'} {value:g}"
                           for name, (bound, value) in bounds.items())
    text = [f"Generated by `{COMMAND}` (lotrim/sweep.py, which runs `{run}`). Do not edit by hand.", "",
            "# Input-level sweep", "",
            "Every figure here comes from the Verilog-A model, not from the transistors. At each corner the "
            "transistors are trimmed at 0 dBm, and the model is fitted from block runs of the tripler with both paths' "
            f"core_path extracted from its layout (capacitance only) about that code, at LO levels of {fitted} dBm "
            "available. The model then trims itself at 813.5 MHz and 0 dBm with the project's solver, and runs at "
            "each level from -10 to +6 dBm in 1 dB steps with that code held. Levels outside the fitted ones are "
            "extrapolated along the fit's end segments and marked so; they show the trend, not a measurement. The "
            "model bench (make model-check) measures the model's accuracy against the transistors at the held code, "
            "and the datasheet's level table names the levels that lie within it.", "",
            f"A point misses where a figure falls outside the specification's limit at the trim point ({limit_text}). "
            "The specification holds its rows at 0 dBm, so a miss elsewhere is a record of the trend and fails no row. "
            "Where the model's 3fo is not its strongest output tone, the point takes the tripler bench's failing "
            "values (-100 dB, 180 deg) and is left out of the plot.",
            "", "![Input-level sweep](sweep-pin.png)", ""]
    for corner in CORNERS:
        if corner not in results:
            text += [f"## {corner}", "", f"Failed: {failed[corner]}.", ""]
            continue
        points, about = results[corner]
        title = f"## {corner}" + (f" ({about['conditions']})" if about["conditions"] else "")
        text += [title, "",
                 (f"Codes {', '.join(about['codes'])}, trimmed on the model at 0 dBm "
                  f"(HRR1 {float(about['hrr1_trim_db']):.1f} dB there)." if about["codes"] else
                  f"The model's trim at 0 dBm gave HRR1 {float(about['hrr1_trim_db']):.1f} dB."), "",
                 "| LO (dBm) | HRR1 (dB) | HRR2 (dB) | Gain (dB) | Phase error (deg) | Extrapolated | Misses |",
                 "|---|---|---|---|---|---|---|"]
        for dbm, point in points:
            missed = misses(point, bounds)
            text.append(f"| {dbm:+d} | {point['hrr1_db']:.1f} | {point['hrr2_db']:.1f} | {point['gain_db']:.2f} | "
                        f"{point['phase_err_deg']:.2f} | {'yes' if extrapolated(dbm) else 'no'} | "
                        f"{', '.join(missed) if missed else 'none'} |")
        text.append("")

    rows = [f"# generated by {COMMAND} (lotrim/sweep.py): Verilog-A model fitted from the extracted core_path, "
            "code trimmed at 0 dBm and held", CSV_HEADER]
    for corner, (points, _) in results.items():
        for dbm, point in points:
            rows.append(f"{corner},{dbm}," + ",".join(f"{point[name]:.6g}" for name in FIGURES)
                        + f",{'yes' if extrapolated(dbm) else 'no'}")
    Path(markdown).write_text("\n".join(text).rstrip() + "\n")
    Path(table).write_text("\n".join(rows) + "\n")
    if results:
        plot(results, picture)
    return failed


def record(folder):
    return records.record(write_records, folder, "doc/sweep-pin.md, doc/sweep-pin.csv and doc/sweep-pin.png", CORNERS)


def main(argv):
    return records.main(argv, bench_main, record, "lotrim.sweep")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
