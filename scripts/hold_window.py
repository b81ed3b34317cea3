# Setup plus hold of each data pin
"""Reads a Liberty file and prints, for each pin with setup and hold tables against one related pin, the
window that STA lets the data pin hold its level: setup of the edge to that level plus hold of the edge
away from it, entry by entry.  A negative window passes a pulse that no cell captures."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

PAIRS = (("rise_constraint", "fall_constraint", "high"), ("fall_constraint", "rise_constraint", "low"))


class WindowError(Exception):
    """A Liberty file that cannot be read as this script needs."""


def bodies(text, header):
    """Text inside the braces of every group whose header matches."""
    found = []
    for match in re.finditer(header, text):
        start = text.find("{", match.end() - 1)
        if start < 0:
            raise WindowError(f"group {match.group(0)!r} has no body")
        depth, at = 1, start + 1
        while depth:
            if at >= len(text):
                raise WindowError(f"group {match.group(0)!r} never closes")
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        found.append((match, text[start + 1:at - 1]))
    return found


def values(table):
    """The values of a table group as a 2-D array."""
    match = re.search(r"values\s*\(([^;]*)\);", table)
    if not match:
        raise WindowError("a constraint table has no values")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    try:
        array = np.array([[float(value) for value in row.split(",")] for row in rows])
    except ValueError as error:
        raise WindowError(f"garbled values: {error}") from None
    if array.ndim != 2 or not array.size:
        raise WindowError("a constraint table is not two-dimensional")
    return array


def constraint_tables(text):
    """{(cell, pin, related, setup or hold): {rise_constraint or fall_constraint: array}} of a Liberty text."""
    tables = {}
    for cell_match, cell in bodies(text, r"\bcell \((\w+)\) \{"):
        for pin_match, pin in bodies(cell, r"\bpin \((\w+)\) \{"):
            for _, timing in bodies(pin, r"\btiming \(\) \{"):
                kind = re.search(r"timing_type : (setup|hold)_(rising|falling);", timing)
                related = re.search(r'related_pin : "(\w+)";', timing)
                if not kind:
                    continue
                if not related:
                    raise WindowError(f"{cell_match.group(1)} {pin_match.group(1)}: a {kind.group(0)} timing "
                                      f"names no related pin")
                key = (cell_match.group(1), pin_match.group(1), related.group(1), kind.group(1))
                for table_match, table in bodies(timing, r"\b(rise_constraint|fall_constraint) \(\w+\) \{"):
                    tables.setdefault(key, {})[table_match.group(1)] = values(table)
    return tables


def windows(tables):
    """Rows of (cell, pin, related, level, least window, its place, negative entries, entries)."""
    rows = []
    for (cell, pin, related, kind), setup in sorted(tables.items()):
        if kind != "setup" or (cell, pin, related, "hold") not in tables:
            continue
        hold = tables[(cell, pin, related, "hold")]
        for to_level, away, level in PAIRS:
            if to_level not in setup or away not in hold:
                continue
            if setup[to_level].shape != hold[away].shape:
                raise WindowError(f"{cell} {pin}: setup {to_level} and hold {away} differ in shape")
            window = setup[to_level] + hold[away]
            place = tuple(int(index) for index in np.unravel_index(np.argmin(window), window.shape))
            rows.append((cell, pin, related, level, float(window.min()), place, int((window < 0).sum()),
                         window.size))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Setup plus hold of each data pin of a Liberty file")
    parser.add_argument("liberty", type=Path, nargs="+")
    args = parser.parse_args(argv)
    for path in args.liberty:
        try:
            rows = windows(constraint_tables(path.read_text()))
        except (OSError, WindowError) as error:
            print(f"hold_window: {path}: {error}", file=sys.stderr)
            return 1
        print(f"{path}: {len(rows)} windows", flush=True)
        print("| Cell | Pin | Related | Level held | Least window (ns) | Place | Negative entries |")
        print("|---|---|---|---|---|---|---|")
        for cell, pin, related, level, least, place, negative, size in rows:
            print(f"| `{cell}` | {pin} | {related} | {level} | {least:.3f} | {place[0]},{place[1]} | "
                  f"{negative} of {size} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
