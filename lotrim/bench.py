import fcntl
import hashlib
import math
import pickle
import sys
import time
from pathlib import Path

import numpy as np

from . import deck, figures, solve, spectrum
from .deck import MAIN, SECOND, Run, Segment

TRIM_FREQUENCY = 813.5e6
BAND = [800e6, 813.5e6, 827e6]
REFINEMENTS = 2
SPLIT_STEP = 4  # main-axis LSB between the two runs that split the held fundamental
PATHS = ("i", "q")
TRIMS = deck.ROOT / "build" / "trims"  # trims made once for the held points of a process
KEPT = ("codes", "clamped", "solved", "raw", "basis", "drift", "transients", "seconds")
FIGURES = ("hrr1_db", "hrr2_db", "gain_db", "phase_err_deg", "h3_over_others_db")


def say(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


class Trim:
    """The trim procedure at one corner: basis, solve, verify and refinements, two unless told."""

    def __init__(self, corner, refinements=REFINEMENTS):
        self.corner = corner
        self.refinements = refinements
        self.transients = 0
        self.seconds = 0.0
        self.drift = 0.0
        self.start = None

    def simulate(self, run):
        began = time.monotonic()
        table = deck.simulate(run, self.corner)
        self.seconds += time.monotonic() - began
        self.transients += 1
        self.drift = max(self.drift, deck.drift(run, table))
        self.start = deck.Start(self.corner.folder / deck.state_file(run), run.segments[-1].codes)
        return deck.phasors(run, table)

    def settle_lsb(self):
        """Worst settling drift of every run so far, in the smaller main-axis LSB of the two paths."""
        return self.drift / min(abs(self.basis[path][1]) for path in PATHS)

    def measure(self, codes, frequency, name):
        """Figures of the tripler at one code and frequency, with each path's fundamental at the
        summing node (residual), which the refinements null, and at the output (output).

        After the first run, each run starts from the state that the last one left, settled at
        a whole LO period, so it needs only the settling of a code step."""
        if self.start:
            settle = deck.settle_periods(deck.RESUME_SETTLE_PERIODS, self.start.codes, codes)
        else:
            settle = deck.FIRST_SETTLE_PERIODS
        run = Run(frequency, [Segment(codes, settle)], name, start=self.start)
        found = self.simulate(run)[0]
        result = figures.tripler_figures(found["out_i"], found["out_q"], found["lo_i"], found["lo_q"])
        result["power_mw"] = found["supply"][0].real * self.corner.vdd * 1e3
        result["paths"] = {path: figures.path_figures(found[f"out_{path}"], found[f"lo_{path}"]) for path in PATHS}
        result["residual"] = {path: found[f"sum_{path}"][1] for path in PATHS}
        result["output"] = {path: found[f"out_{path}"][1] for path in PATHS}
        result["third"] = {path: found[f"out_{path}"][3] for path in PATHS}
        return result

    def basis_run(self, name):
        """Phasors at code zero, then a step on each path's main axis, then on its second axis.
        Keeps each path's (feedthrough, main-axis, second-axis) vectors as self.basis and returns
        the segments' phasors."""
        zero = {}
        main = {MAIN[path]: solve.BASIS_STEP for path in PATHS}
        second = {SECOND[path]: solve.BASIS_STEP for path in PATHS}
        segments = [Segment(zero, deck.FIRST_SETTLE_PERIODS),
                    Segment(main, deck.settle_periods(deck.STEP_SETTLE_PERIODS, zero, main)),
                    Segment(second, deck.settle_periods(deck.STEP_SETTLE_PERIODS, main, second))]
        found = self.simulate(Run(TRIM_FREQUENCY, segments, name))
        self.basis = {path: solve.basis(*(segment[f"sum_{path}"][1] for segment in found)) for path in PATHS}
        return found

    def run(self):
        """Codes trimmed at TRIM_FREQUENCY, and the measurement at that code and frequency."""
        found = self.basis_run("trim_basis")

        # Solve per path, at the summing node where the sum is linear
        self.clamped, self.solved, self.raw = 0, True, {}
        codes = {}
        for path in PATHS:
            vectors = self.basis[path]
            self.raw[path] = figures.path_figures(found[0][f"out_{path}"], found[0][f"lo_{path}"])
            self.raw[path]["sum_hrr1_db"] = figures.db(abs(found[0][f"sum_{path}"][3]) / abs(found[0][f"sum_{path}"][1]))
            try:
                values = solve.solve(*vectors)
            except ValueError:
                self.solved, values = False, (0.0, 0.0)
            (main_code, main_clamped), (second_code, second_clamped) = solve.quantise(values[0]), solve.quantise(values[1])
            self.clamped += main_clamped + second_clamped
            codes[MAIN[path]], codes[SECOND[path]] = main_code, second_code

        # Verify, then solve again around the verified code while that moves it. Each refinement
        # nulls the summing node. The output stages are coupled across the paths, so a path's
        # output does not follow its own summing node alone, and the code is kept whole from the
        # run whose worse path has the best HRR1 at the output.
        tried = [(dict(codes), self.measure(codes, TRIM_FREQUENCY, "trim_verify"))]
        for step in range(self.refinements):
            latest_codes, latest = tried[-1]
            codes = dict(latest_codes)
            for path in PATHS:
                _, main_vector, second_vector = self.basis[path]
                code = (latest_codes[MAIN[path]], latest_codes[SECOND[path]])
                better = solve.refine(code, latest["residual"][path], main_vector, second_vector) if self.solved else None
                if better:
                    codes[MAIN[path]], codes[SECOND[path]] = better
            if codes == latest_codes or any(codes == earlier for earlier, _ in tried):
                break
            tried.append((dict(codes), self.measure(codes, TRIM_FREQUENCY, f"trim_refine{step + 1}")))

        self.codes, chosen = max(tried, key=lambda entry: entry[1]["hrr1_db"])
        return dict(self.codes), chosen

    def report(self):
        for (path, axis), prefix in deck.AXES.items():
            say(f"code_{prefix[1:]}", self.codes[(path, axis)])
        say("codes_clamped", self.clamped)
        say("trim_solved", int(self.solved))
        for path in PATHS:
            say(f"raw_hrr1_{path}_db", self.raw[path]["hrr1_db"])
            say(f"raw_sum_hrr1_{path}_db", self.raw[path]["sum_hrr1_db"])
            feedthrough, main_vector, second_vector = self.basis[path]
            say(f"feedthrough_{path}_lsb", abs(feedthrough) / abs(main_vector) if abs(main_vector) else float("inf"))


def print_figures(result, suffix=""):
    for name in FIGURES:
        say(name.replace("_d", f"{suffix}_d", 1) if suffix else name, result[name])


def tripler(corner):
    """Trim at the band centre, then measure across the band."""
    trim = Trim(corner)
    codes, centre = trim.run()
    trim.report()
    results = []
    for frequency in BAND:
        result = centre if frequency == TRIM_FREQUENCY else trim.measure(codes, frequency, f"band_{frequency / 1e6:.1f}")
        print_figures(result, f"_{frequency / 1e6:.0f}")
        results.append(result)
    print_figures(figures.worst_of([{name: result[name] for name in FIGURES} for result in results]))
    say("power_mw", centre["power_mw"])
    say("settle_lsb", trim.settle_lsb())
    say("transients", trim.transients)
    say("sim_seconds", trim.seconds)


def feedthrough(vectors):
    """Feedthrough in main-axis LSB, and its angle against the main-axis vector in degrees."""
    zero, main, _ = vectors
    if not abs(main):
        return float("inf"), 0.0
    return abs(zero) / abs(main), float(np.degrees(np.angle(zero / main)))


def split(measurement, codes, result):
    """{path: (carried, made)}: the output's fundamental in a measured result, as what the summing
    nodes carry through the output stages and what the stages make themselves from 2fo and 3fo.

    The output stages are coupled across the paths, so each output is gain_i x sum_i + gain_q x
    sum_q + made. Two more runs at the same frequency each step one path's main-axis code by
    SPLIT_STEP towards zero, and the three runs give the gains and the made term of each output."""
    runs = [result]
    for stepped_path in PATHS:
        stepped = dict(codes)
        code = codes[MAIN[stepped_path]]
        stepped[MAIN[stepped_path]] = code - SPLIT_STEP if code > 0 else code + SPLIT_STEP
        runs.append(measurement.measure(stepped, TRIM_FREQUENCY, f"held_split_{stepped_path}"))
    sums = [[run["residual"][path] for path in PATHS] for run in runs]
    parts = {}
    for path in PATHS:
        gains, made = solve.stage(sums, [run["output"][path] for run in runs])
        parts[path] = (sum(gain * value for gain, value in zip(gains, sums[0])), made)
    return parts


def shared_trim(corner):
    """The trim at this corner, made once for all the runs that ask for the same one.

    The four held points of a process trim at the same 27 C and 1.2 V with the same netlist, so
    the first of them to take the lock trims and keeps the result, and the others read it. The
    key is a hash of all that the trim reads: the model cards at the trim point (not the header's
    title, which names the held point), the netlist and the source of the lotrim package. A trim
    that fails keeps nothing, and the next run tries it again."""
    cards = "\n".join(line for line in corner.header.splitlines() if not line.startswith("*"))
    key = hashlib.sha256()
    for text in (cards, corner.netlist.read_text(),
                 *(source.read_text() for source in sorted(Path(deck.__file__).parent.glob("*.py")))):
        key.update(text.encode())
        key.update(b"\0")
    TRIMS.mkdir(parents=True, exist_ok=True)
    kept = TRIMS / f"{key.hexdigest()}.pickle"
    with open(TRIMS / f"{key.hexdigest()}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        trim = Trim(corner)
        if kept.exists():
            trim.__dict__.update(pickle.loads(kept.read_bytes()))
            return trim, True
        trim.run()
        written = kept.with_suffix(".part")
        written.write_bytes(pickle.dumps({name: getattr(trim, name) for name in KEPT}))
        written.rename(kept)
        return trim, False


def held(corner):
    """Trim at 27 C and 1.2 V with this process and passives, then measure across the band at this supply and temperature."""
    trim, reused = shared_trim(corner.at(1.2, 27))
    codes = dict(trim.codes)
    trim.report()
    say("trim_reused", int(reused))

    # Feedthrough drift against the trim point
    measurement = Trim(corner)
    measurement.basis_run("held_basis")
    for path in PATHS:
        for point, found in (("trim", trim.basis[path]), ("held", measurement.basis[path])):
            size, angle = feedthrough(found)
            say(f"feedthrough_{point}_{path}_lsb", size)
            say(f"feedthrough_{point}_{path}_deg", angle)

    results = []
    for frequency in BAND:
        result = measurement.measure(codes, frequency, f"held_{frequency / 1e6:.1f}")
        print_figures(result, f"_{frequency / 1e6:.0f}")
        results.append(result)
    print_figures(figures.worst_of([{name: result[name] for name in FIGURES} for result in results]))

    # Where the held fundamental comes from, against the output's 3fo at the band centre
    centre = results[BAND.index(TRIM_FREQUENCY)]
    for path, (carried, made) in split(measurement, codes, centre).items():
        third = abs(centre["third"][path])
        say(f"hrr1_carried_{path}_db", figures.db(third / abs(carried)) if abs(carried) else math.inf)
        say(f"hrr1_made_{path}_db", figures.db(third / abs(made)) if abs(made) else math.inf)
    say("settle_lsb", max(trim.settle_lsb(), measurement.settle_lsb()))
    say("transients", (0 if reused else trim.transients) + measurement.transients)


def mismatch(corner):
    """One mismatch sample: trim and measure at the band centre."""
    trim = Trim(corner)
    codes, centre = trim.run()
    trim.report()
    print_figures(centre)
    say("power_mw", centre["power_mw"])
    say("settle_lsb", trim.settle_lsb())
    say("transients", trim.transients)


BENCHES = {"tripler": tripler, "held": held, "mismatch": mismatch}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m lotrim.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](deck.Corner.from_environment())
    except (deck.SimulationError, spectrum.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
