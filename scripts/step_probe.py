# Delay deck step probe
"""Run one delay deck of sg13g2_dfrbp_1 with its maximum step scaled by several factors, and print each
deck's CPU seconds and every measured delay and transition.

    python3 scripts/step_probe.py --supply 0.5 --group 1 --load 300 --slew-row 0 [--build DIR]

The deck is the table's own (characterise.delay_job) with only its maximum step and print step changed.
"""
import argparse
import sys
from pathlib import Path

from fivmin import characterise, deck, jobs, kit as kitmod
from fivmin.cells import get_cell
from fivmin.cli import _supply
from fivmin.jobs import Pool

FACTORS = (0.5, 1.0, 2.0, 3.0, 4.0, 6.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--supply", type=_supply, required=True)
    parser.add_argument("--group", type=int, default=0, help="arc group: 0 CLK, 1 RESET_B")
    parser.add_argument("--load", type=float, required=True, help="output load in fF")
    parser.add_argument("--slew-row", type=int, default=0)
    parser.add_argument("--build", default="build/step_probe")
    args = parser.parse_args(argv)

    kit = kitmod.load_kit()
    cell = get_cell("sg13g2_dfrbp_1", kitmod.subckt_ports(kit.netlist, "sg13g2_dfrbp_1"))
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
    for factor in FACTORS:
        step = base.max_step * factor
        lines = job.deck.splitlines()
        row = next(number for number, line in enumerate(lines) if line.startswith("tran "))
        stop = lines[row].split()[2]
        lines[row] = f"tran {step / 10:.6g} {stop} 0 {step:.6g}"
        text = "\n".join(lines) + "\n"
        raw, cpu = jobs.simulate(text, folder, kit)
        figures = job.measure(raw, **job.args)
        values = [f"{event['delay'] * 1e12:.3f}/{event['transition'] * 1e12:.3f}"
                  for arc in figures["arcs"].values() for event in arc["events"]]
        print(f"  step x{factor:g} ({step * 1e12:.4g} ps): {cpu:.2f} CPU s, delay/transition ps: {' '.join(values)}",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
