# ngspice CPU time by group
import argparse
import csv
import sys
from pathlib import Path

from .jobs import CPU_FILE

COLUMNS = ["group", "title", "runs", "cpu_s"]


class CpuFileError(Exception):
    """A CPU file that is missing or cannot be read."""


def read(path):
    """Rows of one build folder's CPU file, with runs and CPU seconds as numbers."""
    path = Path(path)
    if not path.is_file():
        raise CpuFileError(f"{path} is missing: no fivmin command has run a simulation in that build folder")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise CpuFileError(f"{path}: header {reader.fieldnames} is not {COLUMNS}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                if None in row or any(row[key] in (None, "") for key in COLUMNS):
                    raise ValueError("wrong number of fields")
                rows.append({**row, "runs": int(row["runs"]), "cpu_s": float(row["cpu_s"])})
            except ValueError as error:
                raise CpuFileError(f"{path}, line {number}: {error}") from None
    return rows


def totals(rows):
    """Runs and CPU seconds of each group, in the order the groups first ran."""
    sums = {}
    for row in rows:
        runs, seconds = sums.get(row["group"], (0, 0.0))
        sums[row["group"]] = (runs + row["runs"], seconds + row["cpu_s"])
    return sums


def table(folders):
    """The lines of a table of every group of the build folders, with a total."""
    lines = ["| Build | Group | ngspice runs | ngspice CPU s |", "|---|---|---|---|"]
    runs, seconds = 0, 0.0
    for folder in folders:
        for group, (count, cpu) in totals(read(Path(folder) / CPU_FILE)).items():
            lines.append(f"| {folder} | {group} | {count} | {cpu:.0f} |")
            runs, seconds = runs + count, seconds + cpu
    lines.append(f"| all | total | {runs} | {seconds:.0f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fivmin.sim.cputime",
                                     description="ngspice CPU seconds of each group of runs in build folders")
    parser.add_argument("folder", nargs="+", help="build folder holding a cpu.csv")
    args = parser.parse_args(argv)
    try:
        lines = table(args.folder)
    except CpuFileError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
