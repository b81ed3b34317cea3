# Pending-list guard: no accuracy gate may stand on signoff/pending
"""Read `signoff/pending` and find the rows that name an accuracy gate.

A row is `KEY  reason...`; the key is the first whitespace-separated word and
has the form NAME:CHECK or NAME:CHECK:ITEM, where `*` may stand for any text.
Accuracy gates are the kit median (check `reference`, or any key holding
`median` or `reference`), delay and slew against ngspice (check `arcs` with a
delay or slew item, or with no item), unseen points (`unseen`) and timed paths
(`timed_path`, `timed-path`, `path_error`). A key with a `*` that could cover
such an item names it too.

    python3 -m fivmin.pending [PATH]     exit 0: none, 1: an accuracy row, 2: unreadable
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = "signoff/pending"

# Words that make any key an accuracy gate wherever they stand.
ACCURACY_WORDS = ("median", "reference", "unseen", "timed_path", "timed-path", "path_error")
# Checks that are accuracy gates whatever their item.
ACCURACY_CHECKS = ACCURACY_WORDS
# In check `arcs`, items holding one of these name a delay or slew table.
DELAY_SLEW_WORDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "delay", "slew", "transition")
# In check `arcs`, an item segment equal to one of these names a part that is not a delay or slew.
OTHER_ARC_KINDS = (
    "setup", "hold", "recovery", "removal", "pulse", "pulse_width", "min_pulse_width",
    "capacitance", "energy", "leakage", "power",
)
TOOL_PREFIX = "tool:"


class PendingError(Exception):
    """The pending list can't be read: a missing file, or a row that is not `NAME:CHECK[:ITEM]  reason`."""


@dataclass
class Row:
    key: str
    reason: str
    line: int


def read_pending(path):
    """The rows of the pending list at `path`, in file order. An empty file has none."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: can't be read: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        key = parts[0]
        reason = parts[1].strip() if len(parts) > 1 else ""
        where = f"{path}:{number}"
        if ":" not in key:
            raise PendingError(f"{where}: the key {key!r} has no ':'; keys are NAME:CHECK or NAME:CHECK:ITEM")
        name, check = key.split(":", 2)[:2]
        if not name or not check:
            raise PendingError(f"{where}: the key {key!r} lacks its NAME or CHECK; keys are NAME:CHECK or NAME:CHECK:ITEM")
        if not reason:
            raise PendingError(f"{where}: the row {key} has no reason")
        if reason.lower().startswith(TOOL_PREFIX) and not reason[len(TOOL_PREFIX):].strip():
            raise PendingError(f"{where}: the row {key} says 'tool:' but not what was seen")
        rows.append(Row(key, reason, number))
    return rows


def _could_be(pattern, name):
    """Whether `pattern`, where only * is special and stands for any text, can be exactly `name`."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def _arcs_item_is_accuracy(item):
    """Whether an item of check `arcs` names, or with * could cover, a delay or slew table."""
    if not item:
        return True  # a bare NAME:arcs row covers every delay and slew table
    if any(word in item for word in DELAY_SLEW_WORDS):
        return True
    if "*" not in item:
        return False
    # A wildcard covers delay and slew items unless a literal segment pins the item
    # to another kind of arc part, as in CELL/*/setup/*.
    return not any(segment in OTHER_ARC_KINDS for segment in item.split("/"))


def is_accuracy_key(key):
    """Whether the key names an accuracy gate, or could cover one through `*`. Case-insensitive."""
    key = key.lower()
    if any(word in key for word in ACCURACY_WORDS):
        return True
    parts = key.split(":", 2)
    if len(parts) < 2:
        return False
    check = parts[1]
    item = parts[2] if len(parts) > 2 else ""
    if any(_could_be(check, name) for name in ACCURACY_CHECKS):
        return True
    return _could_be(check, "arcs") and _arcs_item_is_accuracy(item)


def accuracy_rows(rows):
    """The rows that name an accuracy gate, in their order."""
    return [row for row in rows if is_accuracy_key(row.key)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) > 1:
        print("usage: python3 -m fivmin.pending [PATH]", file=sys.stderr)
        return 2
    path = argv[0] if argv else DEFAULT_PATH
    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    print(f"{len(rows)} row{'s' * (len(rows) != 1)} on the pending list {path}")
    found = accuracy_rows(rows)
    for row in found:
        print(f"accuracy gate on the pending list: {row.key}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
