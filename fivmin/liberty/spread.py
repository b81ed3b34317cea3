# Push-out spread
import csv

from ..cells import WIDTH
from ..sim import rules
from . import constraint
from .constraint import FIRST_HALF_WIDTH, STOP_WIDTH, Search, SearchError, bound

# The entries are found again with the push-out limit moved this far either side of the tables' 10 %
PUSH_OUTS = (0.09, 0.11)
# A class whose entries move by more than this many bounds between the two limits is a miss
SPREAD_BOUNDS = 2.0
COLUMNS = ["corner", "table", "class", "row", "column", "constrained_ns", "related_ns", "table_ps", "low_ps",
           "high_ps", "spread_ps", "bound_ps", "of_bound", "trials", "error"]


def spread_places(constraint_item, slews):
    """Grid points of the first, middle and last rows; every entry of a pulse width table."""
    if constraint_item.placement == WIDTH:
        return [((row,), slews[row], None) for row in range(len(slews))]
    rows = sorted({0, len(slews) // 2, len(slews) - 1})
    return [((row, column), slews[row], slews[column]) for row in rows for column in range(len(slews))]


def _row(corner, name, item, place, constrained, related, error=""):
    """A spread row of one grid point, with no figures yet."""
    return {"corner": corner.name, "table": name, "class": item.kind, "row": place[0],
            "column": place[1] if len(place) > 1 else 0, "constrained_ns": constrained * 1e9,
            "related_ns": None if related is None else related * 1e9, "table_ps": None, "low_ps": None,
            "high_ps": None, "spread_ps": None, "bound_ps": None, "of_bound": None, "trials": 0, "error": error}


def spread_rows(pool, kit, cell, corner, base, slews, values, aux_slew, limits, push_outs=PUSH_OUTS):
    """Each grid point of spread_places found again at both push-out limits.

    values maps a table name to its entries.  Each search starts at the
    table's entry with a half-width of the bound there.  A table under the
    no-change rule has no push-out and gives no rows.
    """
    low, high = push_outs
    if not 0 < low < rules.PUSH_OUT < high < 1:
        raise SearchError(f"push-out limits {push_outs!r} must lie either side of {rules.PUSH_OUT:g}")
    by_name = {item.name: item for item in cell.constraints}
    searches, places, rows = [], [], []
    for name, table in values.items():
        item = by_name.get(name)
        if item is None:
            raise SearchError(f"{cell.name} has no constraint table {name}")
        if item.rule == rules.NO_CHANGE:
            continue
        chosen = spread_places(item, slews)
        # A late history's move sits at a setup entry of the one push-out limit, so the spread has no deck for it
        if item.lead:
            rows += [_row(corner, name, item, place, constrained, related,
                          "a late history is not searched at other push-out limits")
                     for place, constrained, related in chosen]
            continue
        reference_slews = sorted({constraint.reference_slew(item, constrained, related)
                                  for _, constrained, related in chosen})
        figures, misses = constraint.references(pool, kit, cell, corner, base, item, reference_slews, aux_slew)
        for place, constrained, related in chosen:
            row = _row(corner, name, item, place, constrained, related)
            rows.append(row)
            entry = table[place[0]][place[1]] if len(place) > 1 else table[place[0]]
            reference = figures.get(constraint.reference_slew(item, constrained, related))
            if entry is None or entry != entry:
                row["error"] = "the table has no entry here"
                continue
            if reference is None:
                row["error"] = f"no long-skew figures: {misses[0] if misses else 'not run'}"
                continue
            row["table_ps"] = entry * 1e12
            pair = [Search((name, place, push_out), item, constrained, related, reference, push_out=push_out,
                           centre=entry, half_width=max(FIRST_HALF_WIDTH * STOP_WIDTH, bound(entry, limits)),
                           floor=STOP_WIDTH if item.placement == WIDTH else None)
                    for push_out in push_outs]
            searches += pair
            places.append((row, pair))

    # Search both limits of every point together
    make = constraint.job_maker(kit, cell, corner, base, aux_slew)
    constraint.run_searches(pool, searches, make, f"{cell.name} push-out spread {corner.name}")
    for row, (at_low, at_high) in places:
        row["trials"] = len(at_low.trials) + len(at_high.trials)
        failed = [search for search in (at_low, at_high) if search.error]
        if failed:
            row["error"] = f"push-out {failed[0].push_out:g}: {failed[0].error}"
            continue
        row["low_ps"], row["high_ps"] = at_low.value * 1e12, at_high.value * 1e12
        row["spread_ps"] = abs(row["low_ps"] - row["high_ps"])
        row["bound_ps"] = bound(row["table_ps"] * 1e-12, limits) * 1e12
        row["of_bound"] = row["spread_ps"] / row["bound_ps"]
    return rows


def class_spreads(rows, kinds, limits, bounds=SPREAD_BOUNDS):
    """Greatest spread of each class against its bound; a class over `bounds` bounds at any point is a miss.

    The bound of each point is taken from its table entry here.  A class
    with a failed point, a garbled row or no row fails.
    """
    for row in rows:
        missing = [key for key in ("class", "table", "table_ps", "low_ps", "high_ps", "error") if key not in row]
        if missing:
            raise SearchError(f"spread row {row!r} lacks {', '.join(missing)}")
    verdicts = {}
    for kind in sorted({row["class"] for row in rows} | set(kinds)):
        chosen = [row for row in rows if row["class"] == kind]
        verdict = {"class": kind, "points": len(chosen), "spread_ps": None, "bound_ps": None, "of_bound": None,
                   "table": "", "place": None, "passed": False, "reason": ""}
        verdicts[kind] = verdict
        if not chosen:
            verdict["reason"] = "no point was searched at both push-out limits"
            continue
        failed = [row for row in chosen if row["error"] or None in (row["table_ps"], row["low_ps"], row["high_ps"])]
        if failed:
            verdict["reason"] = f"{failed[0]['table']}: {failed[0]['error'] or 'no value'}"
            continue
        judged = []
        for row in chosen:
            spread = abs(row["low_ps"] - row["high_ps"])
            judged.append((row, spread, bound(row["table_ps"] * 1e-12, limits) * 1e12))
        worst, spread, limit = max(judged, key=lambda item: item[1] / item[2])
        verdict.update(spread_ps=spread, bound_ps=limit, of_bound=spread / limit, table=worst["table"],
                       place=[worst.get("row"), worst.get("column")])
        over = [row for row, value, point_bound in judged if value > bounds * point_bound]
        if over:
            verdict["reason"] = (f"{len(over)} of {len(chosen)} points move more than {bounds:g} bounds, worst "
                                 f"{worst['table']} {worst.get('row')},{worst.get('column')}: {spread:.3f} ps "
                                 f"against {limit:.3f} ps")
        else:
            verdict["passed"] = True
    return verdicts


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path
