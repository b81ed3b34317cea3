# Tail walk probe without the checks
#
# A development probe: it runs the walk of fivmin vddmin --tail without the checks at the check supply (z = 0
# and the spread check), so that the searches can be exercised where a check stops the command. The z = 0 check
# at each walk supply still runs. Its figures are not an answer of fivmin, and it writes no file of build/yield.
import argparse
import sys
from pathlib import Path

from fivmin.cells import get_cell
from fivmin.montecarlo import distributions
from fivmin.sim import explicit, kit as kitmod
from fivmin.sim.jobs import Pool
from fivmin.vddmin import estimates, tail, yieldmodel


def main(argv=None):
    parser = argparse.ArgumentParser(description="The walk of fivmin vddmin --tail without the checks at the "
                                                 "check supply, on a build folder that fivmin vddmin filled")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--cell", default="sg13g2_dfrbp_1")
    parser.add_argument("--supplies", type=int, default=tail.DEFAULT_SUPPLIES)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    if args.j < 1:
        parser.error("-j must be at least 1")
    tail.check_supplies(args.supplies)

    kit = kitmod.load_kit()
    cell = get_cell(args.cell, kitmod.subckt_ports(kit.netlist, args.cell))
    unit = distributions.time_unit(kit.header)
    samples = distributions.read_samples(args.build / "mc" / "samples.csv", unit[0])
    records = estimates.read_estimates(args.build / "yield" / "estimates.csv")
    begin, _ = tail.starts(records, cell.name)
    need = yieldmodel.allowed_ratio(estimates.DEFAULT_TARGET, max(estimates.DEFAULT_FLOPS))
    pool = Pool(args.build, workers=args.j, kit=kit, stream=sys.stdout)
    # The command's default periods, so that the decks are those of fivmin vddmin --tail
    runner = tail.Runner(pool, kit, cell, explicit.write_copies(kit, args.build),
                         tail.deck_window(distributions.DEFAULT_PERIODS, unit))
    print(f"probe: the walk of {cell.name} without the checks at the check supply; starts "
          + ", ".join(f"T = {period:g} {unit[0]} at {supply:.2f} V" for period, supply in sorted(begin.items())),
          flush=True)

    rows, _, reason = tail.walk(runner, samples, cell.name, begin, sorted(begin), need, args.supplies, unit)
    names = explicit.variable_names(kit.netlist, cell.name)
    for row in rows:
        lead = "" if row["point"] is None else f"; leading {tail.leading_text(list(zip(names, row['point'])))}"
        print(f"{row['supply_v']:.2f} V, T = {row['period_ns']:g} {unit[0]}, {row['edge']}: {tail.describe(row)}{lead}")
    print("runs of each part: " + ", ".join(f"{part} {runs} runs {cpu:.0f} CPU s"
                                           for part, (runs, cpu) in tail.costs(runner).items()))
    if reason is not None:
        print(f"probe stopped: {reason}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
