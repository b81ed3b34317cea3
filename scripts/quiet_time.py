# Constraint entry against quiet time and watch time
import argparse
import sys
from pathlib import Path

from fivmin.liberty import characterise, constraint
from fivmin.sim import deck, kit as kitmod
from fivmin.cells import WIDTH, get_cell
from fivmin.cli import parse_supply
from fivmin.sim.jobs import Pool

GAPS = (10.0, 20.0, 40.0, 80.0, 160.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="One constraint entry searched again with longer quiet times after "
                                                 "the prelude, longer watch times after the test, or a longer high "
                                                 "time of a returning clock")
    parser.add_argument("--cell", default="sg13g2_dfrbp_1")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--supply", type=parse_supply, default=0.5)
    parser.add_argument("--table", default="D/hold_rising/rise_constraint")
    parser.add_argument("--row", type=int, default=4)
    parser.add_argument("--column", type=int, default=6)
    parser.add_argument("--vary", choices=("gap", "tail", "high"), default="gap",
                        help="the prelude gap, the tail after the test edges, or the high time of a clock that "
                             "returns (default: gap)")
    parser.add_argument("--gap", type=float, action="append",
                        help="gap, tail or high time in calibration delays (repeatable)")
    parser.add_argument("--build", type=Path, default=Path("build/probe"))
    args = parser.parse_args(argv)
    if args.j < 1:
        parser.error("-j must be at least 1")
    gaps = tuple(args.gap or GAPS)
    if any(not gap > 0 for gap in gaps):
        parser.error("every --gap must be positive")

    kit = kitmod.load_kit()
    try:
        cell = get_cell(args.cell)
    except KeyError as error:
        parser.error(str(error))
    item = next((item for item in cell.constraints if item.name == args.table), None)
    if item is None:
        parser.error(f"{cell.name} has no constraint table {args.table}")
    if args.vary == "high" and not item.returns:
        parser.error(f"{cell.name} {item.name}: its related pin does not return, so it has no high time")
    pool = Pool(args.build, workers=args.j, kit=kit)
    corner = deck.Corner(args.supply, kit.header.nom_temperature)
    base = characterise.timebase(pool, kit, corner)
    aux = characterise.corner_grid(kit, base).slews[0]
    slews = constraint.constraint_slews(kit, base, constraint.ADDED_SLEWS.get(corner.name, ()))
    constrained = slews[args.row]
    related = None if item.placement == WIDTH else slews[args.column]
    reference_slew = constraint.reference_slew(item, constrained, related)
    print(f"{cell.name} {item.name} at {corner.name}, constrained {constrained * 1e9:.4g} ns, related "
          f"{'none' if related is None else f'{related * 1e9:.4g} ns'}, calibration delay {base.delay * 1e9:.4g} ns",
          flush=True)

    rows, start = [], 0.0
    for gap in gaps:
        # Set the tables' prelude gap, tails or high time for this run
        if args.vary == "gap":
            constraint.PRELUDE_GAP_DELAYS = gap
        elif args.vary == "tail":
            constraint.CAPTURE_TAIL_DELAYS = constraint.STEADY_TAIL_DELAYS = gap
        else:
            constraint.RETURN_HIGH_DELAYS = gap
        figures, misses = constraint.references(pool, kit, cell, corner, base, item, [reference_slew], aux)
        if misses:
            print(f"{args.vary} {gap:g}: {misses[0]}", flush=True)
            return 1
        reference = figures.get(reference_slew)
        search = constraint.Search((item.name, gap), item, constrained, related, reference, centre=start,
                                   half_width=constraint.COLD_DELAYS * base.delay,
                                   floor=constraint.STOP_WIDTH if item.placement == WIDTH else None)
        constraint.run_searches(pool, [search], constraint.job_maker(kit, cell, corner, base, aux),
                                f"{args.vary} {gap:g} delays")
        if search.error:
            print(f"{args.vary} {gap:g}: {search.error}", flush=True)
            return 1
        start = search.value
        delay = None if reference is None else reference["delay"]
        rows.append((gap, gap * base.delay, delay, search.value))
        shown = "none" if delay is None else f"{delay * 1e9:.4f} ns"
        print(f"{args.vary} {gap:g} delays ({gap * base.delay * 1e9:.4g} ns): long-skew delay {shown}, "
              f"entry {search.value * 1e12:.1f} ps", flush=True)

    print(f"| {args.vary.capitalize()} (calibration delays) | {args.vary.capitalize()} (ns) | Long-skew delay (ns) | Entry (ps) |")
    print("|---|---|---|---|")
    for gap, seconds, delay, value in rows:
        shown = "none" if delay is None else f"{delay * 1e9:.4f}"
        print(f"| {gap:g} | {seconds * 1e9:.4g} | {shown} | {value * 1e12:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
