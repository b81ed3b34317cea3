# Hold entry after a late move
"""Searches one hold entry of a Liberty file again in the late history: the data pin moves to its held level at
the library's own setup entry of the same grid point, and the hold edge must not push the capture out by more
than the setup table's rule allows against that setup trial.  Prints the library's entry, the late one and their
difference against the specification's bound."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from hold_window import WindowError, constraint_tables  # noqa: E402

from fivmin.cells import get_cell  # noqa: E402
from fivmin.cli import parse_supply  # noqa: E402
from fivmin.liberty import characterise, constraint, survey  # noqa: E402
from fivmin.sim import deck, kit as kitmod  # noqa: E402
from fivmin.sim.jobs import Pool  # noqa: E402


def entries(text, cell, item, row, column):
    """The library's setup entry that places the move and its hold entry at one grid point, in seconds."""
    if not re.search(r'time_unit : "1ns";', text):
        raise WindowError('the library\'s time_unit is not "1ns"')
    tables = constraint_tables(text)
    pin, timing, table = item.table_name.split("/")
    kind, edge = timing.split("_", 1)
    lead_pin, lead_timing, lead_table = item.lead.split("/")
    found = []
    for name, key, wanted in ((item.table_name, (cell.name, pin, item.related, kind), table),
                              (item.lead, (cell.name, lead_pin, item.related, lead_timing.split("_", 1)[0]),
                               lead_table)):
        values = tables.get(key, {}).get(wanted)
        if values is None:
            raise WindowError(f"{cell.name} has no {name} table in the library")
        if not (0 <= row < values.shape[0] and 0 <= column < values.shape[1]):
            raise WindowError(f"grid point {row},{column} lies outside the {values.shape[0]} x {values.shape[1]} "
                              f"table {name}")
        found.append(float(values[row, column]) * 1e-9)
    hold, lead = found
    return lead, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description="One hold entry of a Liberty file searched again after a move of "
                                                 "its pin at the setup entry")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--table", required=True, help="hold table, for example D/hold_rising/fall_constraint")
    parser.add_argument("--supply", type=parse_supply, required=True, help="the library's supply in V")
    parser.add_argument("--row", type=int, required=True)
    parser.add_argument("--column", type=int, required=True)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build/probe"))
    args = parser.parse_args(argv)
    if args.j < 1:
        parser.error("-j must be at least 1")
    try:
        cell = get_cell(args.cell)
    except KeyError as error:
        parser.error(str(error))
    item = next((item for item in cell.constraints if item.table_name == args.table and item.lead), None)
    if item is None:
        parser.error(f"{cell.name} has no hold table {args.table} with a late history")
    try:
        lead, entry = entries(args.liberty.read_text(), cell, item, args.row, args.column)
    except (OSError, WindowError) as error:
        print(f"late_hold: {args.liberty}: {error}", file=sys.stderr)
        return 1

    # Corner, index and the reference setup trial
    kit = kitmod.load_kit()
    pool = Pool(args.build, workers=args.j, kit=kit)
    corner = deck.Corner(args.supply, kit.header.nom_temperature)
    base = characterise.timebase(pool, kit, corner)
    aux = characterise.corner_grid(kit, base).slews[0]
    slews = constraint.constraint_slews(kit, base, constraint.ADDED_SLEWS.get(corner.name, ()))
    constrained, related = slews[args.row], slews[args.column]
    print(f"{cell.name} {item.name} at {corner.name}, point {args.row},{args.column} (constrained "
          f"{constrained * 1e9:.4g} ns, related {related * 1e9:.4g} ns): move at the setup entry {lead * 1e12:.1f} ps, "
          f"library hold {entry * 1e12:.1f} ps", flush=True)
    figures, reasons = constraint.lead_references(pool, kit, cell, corner, base, item,
                                                  [("point", constrained, related, lead)], aux)
    if reasons:
        print(f"late_hold: {reasons['point']}", file=sys.stderr)
        return 1

    # Search from the library's entry
    search = constraint.late_search((item.name, (args.row, args.column)), item, constrained, related,
                                     figures["point"], lead, base)
    search.centre = max(entry, search.floor)
    search.half_width = max(constraint.FIRST_HALF_WIDTH * constraint.STOP_WIDTH, search.cold)
    constraint.run_searches(pool, [search], constraint.job_maker(kit, cell, corner, base, aux),
                            f"{cell.name} late hold {corner.name}")
    if search.error:
        print(f"late_hold: the search failed: {search.error}", file=sys.stderr)
        return 1
    bound = constraint.bound(search.value, survey.read_limits())
    error = entry - search.value
    # Only a library entry short of the late one misses; a greater one comes from another history
    verdict = "short by more than the bound" if error < -bound else "covers the late history"
    print(f"  late hold {search.value * 1e12:.1f} ps after {len(search.trials)} trials; library less late "
          f"{error * 1e12:+.1f} ps against a bound of {bound * 1e12:.2f} ps: the library's entry {verdict}",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
