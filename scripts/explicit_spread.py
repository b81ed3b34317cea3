# Explicit variables against agauss draws
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from fivmin.cells import get_cell
from fivmin.cli import parse_supply
from fivmin.montecarlo import distributions
from fivmin.sim import explicit, kit as kitmod
from fivmin.sim.jobs import Pool
from fivmin.vddmin import tail

# agauss seeds of this probe, a block that no sweep, deep or explicit sample uses
AGAUSS_SEED = 30_000_001
WINDOW = 200e-9


def spread(values):
    values = np.asarray(values)
    return values.mean(), values.std(ddof=1) / values.mean()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settle-time spread of explicit samples (the tail check's seed "
                                                 "block) against agauss samples of the sample deck, at one supply")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--supply", type=parse_supply, default=0.5)
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--cell", default="sg13g2_dfrbp_1")
    parser.add_argument("--build", type=Path, default=Path("build/probe"))
    args = parser.parse_args(argv)
    if args.j < 1 or args.samples < 2:
        parser.error("-j must be at least 1 and --samples at least 2")

    kit = kitmod.load_kit()
    cell = get_cell(args.cell, kitmod.subckt_ports(kit.netlist, args.cell))
    pool = Pool(args.build, workers=args.j, kit=kit, stream=sys.stdout)
    runner = tail.Runner(pool, kit, cell, explicit.write_copies(kit, args.build), WINDOW)
    size = len(explicit.variable_names(kit.netlist, cell.name))
    print(f"{cell.name} at {args.supply:.2f} V: {args.samples} explicit samples (NumPy seeds "
          f"{tail.explicit_seed(1, cell.name, 0)} on) and {args.samples} agauss samples (seeds {AGAUSS_SEED} on), "
          f"each watching {WINDOW * 1e9:g} ns", flush=True)

    # Explicit samples, as the tail check draws them
    seeds = [tail.explicit_seed(1, cell.name, k) for k in range(args.samples)]
    jobs = [runner.job(args.supply, explicit.draw(seed, size), f"check sample {k} seed {seed}")
            for k, seed in enumerate(seeds)]
    found = {"explicit": runner.run(jobs, f"{cell.name} probe explicit", [(args.supply, "checks")] * len(jobs))}

    # agauss samples of the sweep's deck
    corner, base = runner.corner(args.supply), runner.base(args.supply)
    jobs = [distributions.sample_job(kit, cell, corner, base, WINDOW,
                                     distributions.Sample(k, AGAUSS_SEED + k), WINDOW) for k in range(args.samples)]
    found["agauss"] = pool.run(jobs, title=f"{cell.name} probe agauss")

    for mode in tail.MODES:
        for name, results in found.items():
            # A sample without a settle time in the window is counted apart
            figures = [tail.figures(result)[mode] for result in results]
            settles = [math.exp(value) / 1e-9 for value in figures if value is not None and math.isfinite(value)]
            mean, ratio = spread(settles)
            first = spread(settles[:100])[1]
            print(f"{mode} {name}: {len(settles)} samples with a settle time, {len(figures) - len(settles)} without; "
                  f"settle mean {mean:.4f} ns, sigma over mean {ratio:.4f}; first 100 {first:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
