"""Reading the runs of a command bench for the records that make targets write."""
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


def printed(log):
    """{name: text} of the "name = value" lines of a bench's log; none where the log is absent."""
    found = {}
    if Path(log).is_file():
        for line in Path(log).read_text(errors="replace").splitlines():
            match = FIGURE_LINE.fullmatch(line.strip())
            if match:
                found[match.group(1)] = match.group(2)
    return found


def conditions(header):
    """Process, supply, temperature and passives of a run, from its corner header."""
    text = Path(header).read_text(errors="replace") if Path(header).is_file() else ""
    process = re.search(r"(?m)^\.lib\s.*cornerMOSlv\.lib\s+mos_(\w+)", text)
    supply = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
    temperature = re.search(r"(?m)^\.temp\s+(\S+)", text)
    passives = re.search(r"(?m)^\.lib\s.*cornerRES\.lib\s+res_(\w+)", text)
    if not (process and supply and temperature and passives):
        return ""
    return (f"{process.group(1)}, {float(supply.group(1)):g} V, {float(temperature.group(1)):g} C, "
            f"{passives.group(1)} passives")


def record(write_records, folder, written, corners):
    """Writes a record from the runs in folder, names each failed corner and returns the exit status."""
    failed = write_records(Path(folder))
    for corner, reason in failed.items():
        print(f"{corner}: {reason}", file=sys.stderr)
    print(f"wrote {written}; {len(failed)} of {len(corners)} corners failed")
    return 1 if failed else 0


def main(argv, bench, record_folder, module):
    """A bench module's command line: no argument runs the bench, `record FOLDER` writes its record."""
    if len(argv) == 1:
        return bench()
    if len(argv) == 3 and argv[1] == "record":
        return record_folder(argv[2])
    print(f"usage: python -m {module} [record FOLDER]", file=sys.stderr)
    return 2
