# Clock-to-Q across low supplies
import argparse
import sys
from pathlib import Path

from fivmin.liberty import characterise
from fivmin.sim import deck, kit as kitmod
from fivmin.cells import get_cell
from fivmin.cli import parse_supply
from fivmin.sim.jobs import Pool

SUPPLIES = (0.50, 0.475, 0.45, 0.425, 0.40)
LOAD = 6e-15


def step_ratios(rows):
    """Slower edge at each supply over the slower edge at the supply before it."""
    ratios, previous = [], None
    for _, _, rise, fall in rows:
        if rise is None or fall is None or rise <= 0 or fall <= 0:
            raise ValueError(f"delays must be positive, got rise {rise} and fall {fall}")
        slowest = max(rise, fall)
        ratios.append(slowest / previous if previous else None)
        previous = slowest
    return ratios


def main(argv=None):
    parser = argparse.ArgumentParser(description="CLK->Q delay of sg13g2_dfrbp_1 at the low supplies")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--supply", type=parse_supply, action="append")
    parser.add_argument("--build", type=Path, default=Path("build/probe"))
    args = parser.parse_args(argv)
    if args.j < 1:
        parser.error("-j must be at least 1")

    kit = kitmod.load_kit()
    cell = get_cell("sg13g2_dfrbp_1")
    arc = next(arc for arc in cell.arcs if arc.name == "CLK->Q")
    pool = Pool(args.build, workers=args.j, kit=kit)

    # Measure each supply at the first slew point
    rows = []
    for vdd in args.supply or SUPPLIES:
        corner = deck.Corner(vdd, kit.header.nom_temperature)
        base = characterise.timebase(pool, kit, corner)
        slew = kit.slew_index[0] * base.slew_scale
        job = characterise.delay_job(kit, cell, (arc,), corner, base, slew, LOAD, slew)
        result = pool.run([job], title=f"CLK->Q {corner.name}")[0]
        if result["status"] != "ok":
            sys.exit(f"error: {job.name}: {result.get('message')}")
        delays = {}
        for out_dir in ("rise", "fall"):
            event, reason = characterise.worst_event(result["figures"]["arcs"][arc.name]["events"], out_dir)
            if event is None:
                sys.exit(f"error: {job.name}: {reason}")
            delays[out_dir] = event["delay"]
        rows.append((vdd, slew, delays["rise"], delays["fall"]))

    # Print delays and the ratio per step
    print(f"sg13g2_dfrbp_1 CLK->Q, load {LOAD * 1e15:.0f} fF, first slew point of each corner")
    print("| supply (V) | input slew (ns) | rise (ns) | fall (ns) | slowest over the previous supply |")
    print("|---|---|---|---|---|")
    for (vdd, slew, rise, fall), ratio in zip(rows, step_ratios(rows)):
        shown = f"{ratio:.2f}" if ratio else ""
        print(f"| {vdd:.3f} | {slew * 1e9:.3f} | {rise * 1e9:.3f} | {fall * 1e9:.3f} | {shown} |")

if __name__ == "__main__":
    main()
