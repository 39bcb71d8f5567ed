import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import records

CONFIG = "benches/crossings.toml"
BENCHES = ["tripler", "review", "startup"]
RECORD = Path("doc/crossings.md")
POINTS_AT_ONCE = 2   # crossings run side by side,
CORES_PER_POINT = 3  # each with this many ngspice runs of one thread
OUT = Path("build/crossings")

# Corner and supply or temperature of each crossing. The first is the slow corner
# itself, so that its cold and hot ends sit side by side in the record.
POINTS = [
    ("ss, 1.08 V, -40 C, wcs passives", "ss_cold", []),
    ("ss, 1.08 V, 85 C, wcs passives", "ss_cold", ["temp=85"]),
    ("ff, 1.08 V, -40 C, bcs passives", "ff_hot", ["vdd=1.08", "temp=-40"]),
    ("ff, 1.08 V, 85 C, bcs passives", "ff_hot", ["vdd=1.08"]),
    ("ss, 1.08 V, -40 C, bcs passives", "ss_bcs", []),
    ("ff, 1.32 V, 85 C, wcs passives", "ff_wcs", []),
]

# Operating figures printed beside the rows
FIGURES = {
    "tripler": ["hrr1_db", "gain_db", "power_mw", "feedthrough_i_lsb", "codes_clamped"],
    "review": ["margin_doubler_mv", "margin_switch_mv", "margin_tuner_pair_mv", "margin_tuner_tail_mv",
               "margin_tuner_cascode_mv", "margin_common_gate_mv", "margin_output_pair_mv", "margin_fold_mv",
               "margin_gain_tail_mv", "margin_output_tail_mv", "off_leg_share_pct", "common_gate_min_ma"],
    "startup": ["t_start_ns"],
}


def command(corner, at, folder):
    line = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "-j", str(CORES_PER_POINT), "--out", str(folder)]
    for setting in at:
        line += ["--at", setting]
    return line


def printed(folder, bench):
    """{run folder: figures} that one bench printed in each of its runs at a crossing."""
    runs = {}
    for run in sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir()):
        found = {}
        for log in ("command.log", "run.log", "post.log"):
            found.update(records.printed(run / log))
        runs[run.name] = found
    return runs


def restricted():
    """{row description: corners} of the rows that hold at named corners only."""
    found, files = {}, ["signoff/tripler.toml"]
    while files:
        config = tomllib.loads(Path(files.pop()).read_text())
        included = config.get("include", [])
        files += [included] if isinstance(included, str) else included
        for row in config.get("spec", []):
            if "corners" in row:
                found[row.get("about", row["name"])] = row["corners"]
    return found


def rows(folder):
    table = folder / "spec" / "table.md"
    if not table.exists():
        return None
    return [line for line in table.read_text().splitlines() if line.startswith("|")]


def simulate(index):
    """Run one crossing and keep its printout; the result and the command line."""
    label, corner, at = POINTS[index]
    line = command(corner, at, OUT / f"point{index}")
    sys.stdout.write(" ".join(line) + "\n")  # one write, so that lines of runs side by side stay whole
    sys.stdout.flush()
    result = subprocess.run(line, capture_output=True, text=True)
    (OUT / f"point{index}.log").parent.mkdir(parents=True, exist_ok=True)
    (OUT / f"point{index}.log").write_text(result.stdout + result.stderr)
    return result, line


def main():
    sections = []
    named = restricted()
    failed = 0
    with ThreadPoolExecutor(POINTS_AT_ONCE) as pool:
        results = list(pool.map(simulate, range(len(POINTS))))
    for index, ((label, corner, at), (result, line)) in enumerate(zip(POINTS, results)):
        folder = OUT / f"point{index}"

        text = [f"## {label}", "", f"`{' '.join(line)}` exited with {result.returncode}.", ""]
        table = rows(folder)
        if table is None:
            failed += 1
            text += ["No table was written, so every row of this crossing counts as failed.", ""]
        else:
            marked = []
            for row in table:
                about = row.split("|")[1].strip()
                if about in named and corner not in named[about]:
                    row = row.rstrip("|").rstrip() + f" held at {', '.join(named[about])} only |"
                marked.append(row)
            text += marked + [""]
            misses = [row for row in marked if "missed" in row and "(stretch)" not in row and " only |" not in row]
            unmeasured = [row for row in result.stdout.splitlines() if "not measured" in row]
            failed += bool(misses or unmeasured or result.returncode)
            text += [f"- not measured: {row}" for row in unmeasured]
        for bench, names in FIGURES.items():
            runs = printed(folder, bench)
            if not runs:
                text.append(f"- {bench}: no run folder")
            for run, found in runs.items():
                shown = [f"{name} {found[name]}" for name in names if name in found]
                absent = [name for name in names if name not in found]
                text.append(f"- {bench} ({run}): " + (", ".join(shown) if shown else "nothing printed"))
                if absent:
                    text.append(f"- {bench} ({run}), not printed: {', '.join(absent)}")
        sections.append("\n".join(text) + "\n")

    header = ("Generated by `make crossings` (lotrim/crossings.py) from runs of the tripler, review and "
              "start-up benches on the extracted core_path. signoff labels the figures 'on the schematic' "
              "because the bias and the output stage, which have no layout, are simulated as "
              "schematics. Do not edit by hand.\n\n"
              "# Range crossings\n\n"
              "Each crossing runs once outside CI. A row missed here is mended or kept as a row of the "
              "project's own configuration or in the pending list.\n\n")
    RECORD.write_text(header + "\n".join(sections))
    print(f"{failed} of {len(POINTS)} crossings have a miss or a failed run; see {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
