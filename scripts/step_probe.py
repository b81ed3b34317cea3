# Delay deck step probe
"""Run one delay deck of a cell with its maximum step scaled by several factors, and print each deck's CPU
seconds and every measured delay and transition, with the largest change against the corner's own step.

    python3 scripts/step_probe.py --supply 0.5 --group 1 --load 300 --slew-row 0 [--cell NAME] [--build DIR]

The deck is the table's own (characterise.delay_job) with only its maximum step and print step changed.
"""
import argparse
import sys
from pathlib import Path

from fivmin.liberty import characterise
from fivmin.sim import deck, jobs, kit as kitmod
from fivmin.cells import get_cell
from fivmin.cli import parse_supply
from fivmin.sim.jobs import Pool

FACTORS = (0.5, 1.0, 2.0, 3.0, 4.0, 6.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--supply", type=parse_supply, required=True)
    parser.add_argument("--cell", default="sg13g2_dfrbp_1")
    parser.add_argument("--group", type=int, default=0, help="arc group, in the order of the cell's arcs")
    parser.add_argument("--load", type=float, required=True, help="output load in fF")
    parser.add_argument("--slew-row", type=int, default=0)
    parser.add_argument("--build", default="build/step_probe")
    args = parser.parse_args(argv)

    kit = kitmod.load_kit()
    cell = get_cell(args.cell, kitmod.subckt_ports(kit.netlist, args.cell))
    pool = Pool(Path(args.build), workers=1, kit=kit)
    corner = deck.Corner(args.supply, kit.header.nom_temperature)
    base = characterise.timebase(pool, kit, corner)
    grid = characterise.corner_grid(kit, base)
    group = characterise.arc_groups(cell)[args.group]
    load = args.load * 1e-15
    slew = grid.slews[args.slew_row]
    print(f"{cell.name} {' '.join(arc.name for arc in group)} at {corner.name}, slew {slew * 1e12:.4g} ps, "
          f"load {args.load:g} fF, calibration max step {base.max_step * 1e12:.4g} ps", flush=True)

    # Same deck, other steps
    job = characterise.delay_job(kit, cell, group, corner, base, slew, load, grid.slews[0])
    folder = Path(args.build) / "probe"
    own = None
    for factor in FACTORS:
        step = base.max_step * factor
        lines = job.deck.splitlines()
        row = next(number for number, line in enumerate(lines) if line.startswith("tran "))
        stop = lines[row].split()[2]
        lines[row] = f"tran {step / 10:.6g} {stop} 0 {step:.6g}"
        text = "\n".join(lines) + "\n"
        raw, cpu = jobs.simulate(text, folder, kit)
        figures = job.measure(raw, **job.args)
        events = [event for arc in figures["arcs"].values() for event in arc["events"]]
        values = [f"{event['delay'] * 1e12:.3f}/{event['transition'] * 1e12:.3f}" for event in events]
        if factor == 1.0:
            own = events
        change = ""
        if own is not None:
            delay = max(abs(new["delay"] / old["delay"] - 1) for new, old in zip(events, own))
            transition = max(abs(new["transition"] / old["transition"] - 1) for new, old in zip(events, own))
            change = f", largest change delay {100 * delay:.3f} %, transition {100 * transition:.3f} %"
        print(f"  step x{factor:g} ({step * 1e12:.4g} ps): {cpu:.2f} CPU s{change}, delay/transition ps: "
              f"{' '.join(values)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
