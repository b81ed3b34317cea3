# Monte Carlo sweep comparison
import argparse
import csv
import math
import sys
from pathlib import Path

TOLERANCE = 1e-3
FOOTER = "# rows"
KEY = ("cell", "supply_v", "sample", "edge")
FIGURES = ("delay", "transition")
STATISTICS = ("mean", "sigma_over_mean")


class SweepError(Exception):
    """A sweep file is missing, cut short or garbled."""


def _number(text, where):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: {text!r} is not a finite number")
    return value


def read_table(path, needed, footer=False):
    """Rows of a sweep CSV by column name; older files with other columns are read too."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file") from None
    # Statistics files gained their row count with their interval columns, so only those must end with it
    if footer is None:
        footer = bool(lines) and "mean_low" in lines[0]
    if footer:
        if not lines or not lines[-1].startswith(FOOTER):
            raise SweepError(f"{path}: the closing row count is missing, so the file is cut short")
        count, lines = lines[-1][len(FOOTER):].strip(), lines[:-1]
    if not lines:
        raise SweepError(f"{path}: empty")
    reader = csv.reader(lines)
    header = next(reader)
    names = {}
    for name in needed:
        # Take the column of that name, else the one with a unit after it, never mean_low_ns for mean
        found = [column for column in header if column == name] or [
            column for column in header if column.startswith(f"{name}_") and "_" not in column[len(name) + 1:]]
        if len(found) != 1:
            raise SweepError(f"{path}: no single column for {name} in the header")
        names[name] = header.index(found[0])
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        rows.append({name: fields[index] for name, index in names.items()} | {"where": f"{path}:{number}"})
    if footer and count != str(len(rows)):
        raise SweepError(f"{path}: {len(rows)} rows, but the closing count says {count!r}")
    return rows


def _supply(row):
    value = _number(row["supply_v"], row["where"])
    if value is None:
        raise SweepError(f"{row['where']}: supply missing")
    return f"{value:.4f}"


def _keyed(rows, key, path):
    table = {}
    for row in rows:
        entry = tuple(_supply(row) if name == "supply_v" else row[name] for name in key)
        if entry in table:
            raise SweepError(f"{row['where']}: a second row for {entry} in {path}")
        table[entry] = row
    return table


def relative(old, new):
    """New over old minus one; an exact zero on both sides is no change."""
    if old == new:
        return 0.0
    if old == 0:
        return math.inf
    return new / old - 1


def compare_samples(old_path, new_path, tolerance=TOLERANCE):
    """Differences between two samples.csv files: outcomes, delays and transitions, sample by sample."""
    needed = KEY + ("outcome",) + FIGURES
    old = _keyed(read_table(old_path, needed, footer=True), KEY, old_path)
    new = _keyed(read_table(new_path, needed, footer=True), KEY, new_path)
    misses, worst = [], {name: 0.0 for name in FIGURES}
    for entry in sorted(set(old) | set(new)):
        if entry not in new or entry not in old:
            misses.append(f"{'/'.join(entry)}: only in {'the old' if entry in old else 'the new'} sweep")
            continue
        before, after = old[entry], new[entry]
        if before["outcome"] != after["outcome"]:
            misses.append(f"{'/'.join(entry)}: outcome {before['outcome']} then {after['outcome']}")
        for name in FIGURES:
            first, second = _number(before[name], before["where"]), _number(after[name], after["where"])
            if first is None or second is None:
                if first != second:
                    misses.append(f"{'/'.join(entry)}: {name} {before[name]!r} then {after[name]!r}")
                continue
            change = relative(first, second)
            worst[name] = max(worst[name], abs(change))
            if not abs(change) <= tolerance:
                misses.append(f"{'/'.join(entry)}: {name} {first:.6g} then {second:.6g} ({100 * change:+.4f} %)")
    return len(set(old) & set(new)), worst, misses


def compare_statistics(old_path, new_path, tolerance=TOLERANCE):
    """Differences between two statistics.csv files in mean and sigma over mean."""
    key = ("cell", "supply_v", "edge")
    old = _keyed(read_table(old_path, key + STATISTICS, footer=None), key, old_path)
    new = _keyed(read_table(new_path, key + STATISTICS, footer=None), key, new_path)
    lines, misses = [], []
    for entry in sorted(set(old) | set(new), key=lambda item: (item[0], -float(item[1]), item[2])):
        if entry not in new or entry not in old:
            misses.append(f"{'/'.join(entry)}: only in {'the old' if entry in old else 'the new'} statistics")
            continue
        parts = []
        for name in STATISTICS:
            first = _number(old[entry][name], old[entry]["where"])
            second = _number(new[entry][name], new[entry]["where"])
            if first is None or second is None:
                raise SweepError(f"{'/'.join(entry)}: {name} missing")
            change = relative(first, second)
            parts.append(f"{name} {first:.6g} then {second:.6g} ({100 * change:+.4f} %)")
            if not abs(change) <= tolerance:
                misses.append(f"{'/'.join(entry)}: {parts[-1]}")
        lines.append(f"{'/'.join(entry)}: " + ", ".join(parts))
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two fivmin mc output folders sample by sample")
    parser.add_argument("old", type=Path, help="mc folder of the earlier sweep")
    parser.add_argument("new", type=Path, help="mc folder of the later sweep")
    args = parser.parse_args(argv)

    # Compare samples, then statistics
    try:
        count, worst, misses = compare_samples(args.old / "samples.csv", args.new / "samples.csv")
        print(f"samples: {count} sample edges in both sweeps")
        for name, value in worst.items():
            print(f"  largest {name} change {100 * value:.4f} % (bound {100 * TOLERANCE:g} %)")
        lines, statistic_misses = compare_statistics(args.old / "statistics.csv", args.new / "statistics.csv")
        print("statistics:")
        for line in lines:
            print(f"  {line}")
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Report every miss
    misses += statistic_misses
    for miss in misses:
        print(f"miss: {miss}")
    print(f"{len(misses)} misses" if misses else "every outcome the same, every figure within the bound")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
