# fivmin command
import argparse
import dataclasses
import json
import os
import shlex
import sys
from pathlib import Path

import numpy as np

from . import report
from .cells import CELLS, CellError, get_cell
from .liberty import characterise, constraint, second, spread, survey, writer
from .montecarlo import distributions
from .sim import deck, kit as kitmod
from .sim.jobs import BuildBusyError, Pool
from .vddmin import deep, estimates, floor, tail, yieldmodel

LIBERTY_CORNERS = (1.20, 0.50)
DEFAULT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1",
                 "sg13g2_slgcp_1")


class UsageError(Exception):
    """A command-line value is out of range or unknown."""


def parse_supply(text, lowest=0.2):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"supply {text!r} is not a number") from None
    if not lowest <= value <= 1.5:
        raise argparse.ArgumentTypeError(f"supply {value} V is outside {lowest:g} to 1.5 V")
    return value


def _mc_supply(text):
    """A Monte Carlo supply, which may lie below the extended sweep to look for a floor under 0.20 V."""
    return parse_supply(text, lowest=0.1)


def _constraints_json(found, slews, added, rows, verdicts):
    searches = [search for table in found.values() for search in table.searches]
    return {
        "slews": list(slews),
        "added_slews": list(added),
        "trials_per_search": sum(len(search.trials) for search in searches) / len(searches) if searches else None,
        "tables": {name: {"values": table.values.tolist(), "misses": table.misses,
                          "references": [{"slew": slew, "skew": figures["reference_skew"], "delay": figures["delay"],
                                          "doubled_delay": figures["doubled_delay"],
                                          "change": figures["reference_change"]}
                                         for slew, figures in sorted(table.references.items()) if figures],
                          "searches": [{"place": list(search.key[1]), "bracket": search.bracket,
                                        "centre": search.centre, "half_width": search.half_width,
                                        "trials": len(search.trials), "error": search.error}
                                       for search in table.searches]}
                   for name, table in found.items()},
        "unseen": rows,
        "classes": verdicts,
    }


def characterise_constraints(pool, kit, cell, corner, base, grid, build, added=()):
    """Constraint tables by bisection, their unseen points and the tables each class may keep."""
    limits = survey.read_limits()
    added = tuple(sorted(set(constraint.ADDED_SLEWS.get(corner.name, ())) | set(added)))
    slews = constraint.constraint_slews(kit, base, added)
    if added:
        print(f"  constraint index {corner.name}: {', '.join(f'{slew * 1e9:.4g}' for slew in slews)} ns, "
              f"with {', '.join(f'{point * 1e9:.4g}' for point in added)} ns of the kit's scale added", flush=True)
    found = constraint.constraint_tables(pool, kit, cell, corner, base, slews, grid.slews[0])
    rows = constraint.unseen_points(pool, kit, cell, corner, base, slews, found, grid.slews[0], limits)
    verdicts = constraint.class_verdicts(rows, {table.constraint.kind for table in found.values()}, limits)
    # One file a cell, because every cell of the corner shares its library name
    constraint.write_points(build / "lib" / f"{writer.library_name(corner)}.{cell.name}.unseen.csv", rows)

    print(f"  unseen constraint points {corner.name}:", flush=True)
    for row in rows:
        direct = "failed" if row["direct_ps"] is None else f"{row['direct_ps']:10.2f} ps"
        error = (row["error"] if row["error_ps"] is None
                 else f"{row['error_ps']:+8.3f} ps of {row['bound_ps']:.2f}")
        print(f"    {row['table']:40s} cell {row['row']},{row['column']}  table {row['table_ps']:10.2f} ps  "
              f"direct {direct}  error {error}", flush=True)
    kept, misses, left_out = [], [], set()
    for name, table in found.items():
        verdict = verdicts.get(table.constraint.kind, {"passed": False, "reason": "no unseen point"})
        if table.misses:
            misses.append(f"{cell.name}/{corner.name}/{name}: left out, {len(table.misses)} points failed; "
                          f"first: {table.misses[0]}")
            left_out.add(table.constraint.table_name)
        elif not verdict["passed"]:
            misses.append(f"{cell.name}/{corner.name}/{name}: left out, unseen {table.constraint.kind} "
                          f"points: {verdict['reason']}")
            left_out.add(table.constraint.table_name)
        else:
            kept.append(table)
    kept, dropped = constraint.merge_states(kept, left_out)
    misses += [f"{cell.name}/{corner.name}/{name}: left out with another side state of its table" for name in dropped]
    return slews, added, kept, misses, _constraints_json(found, slews, added, rows, verdicts)


def _tables_json(models, capacitances, base, grid, misses):
    return {
        "timebase": {"delay": base.delay, "transition": base.transition,
                     "nominal_transition": base.nominal_transition, "slew_scale": base.slew_scale,
                     "max_step": base.max_step, "load_step_limit": deck.LOAD_STEP_LIMIT},
        "grid": {"slews": list(grid.slews), "loads": list(grid.loads)},
        "capacitance": capacitances,
        "arcs": {name: {"tables": {table: values.tolist() for table, values in model.tables.items()},
                        "states": {table: values.tolist() for table, values in model.states.items()},
                        "misses": model.misses}
                 for name, model in models.items()},
        "misses": misses,
    }


def chosen_tables(cells, names):
    """The constraint tables to search, by cell, from CELL:TABLE names; None where no name is given.

    TABLE is a table name such as D/setup_rising/rise_constraint, and takes
    every side state of that table.  A class is judged on every table it
    holds, so a class must be chosen whole.  A name that is garbled, names no
    --cell or no table of its cell, or leaves part of a class out is a
    UsageError.
    """
    if not names:
        return None
    tables = {cell.name: {item.table_name for item in cell.constraints} for cell in cells}
    chosen = {}
    for name in names:
        cell_name, colon, table = name.partition(":")
        if not colon or not cell_name or not table:
            raise UsageError(f"--constraint-table {name!r} is not CELL:TABLE (for example "
                             f"sg13g2_dfrbp_1:D/setup_rising/rise_constraint)")
        if cell_name not in tables:
            raise UsageError(f"--constraint-table {name}: {cell_name} is not one of the --cell names")
        if table not in tables[cell_name]:
            known = ", ".join(sorted(tables[cell_name])) or "none"
            raise UsageError(f"--constraint-table {name}: {cell_name} has no table {table}; its tables are {known}")
        chosen.setdefault(cell_name, set()).add(table)

    # Refuse part of a class, whose verdict would then rest on the tables named
    for cell in cells:
        names_chosen = chosen.get(cell.name, set())
        kinds = {item.kind for item in cell.constraints if item.table_name in names_chosen}
        missing = sorted({item.table_name for item in cell.constraints if item.kind in kinds} - names_chosen)
        if missing:
            raise UsageError(f"--constraint-table: a class of {cell.name} is judged on all of its tables, so name "
                             f"{', '.join(f'{cell.name}:{name}' for name in missing)} too")
        # A hold table's late history takes its move from a setup table
        leads = sorted({item.lead for item in cell.constraints if item.lead and item.table_name in names_chosen}
                       - names_chosen)
        if leads:
            raise UsageError(f"--constraint-table: the late history of a hold table of {cell.name} moves its pin at "
                             f"a setup entry, so name {', '.join(f'{cell.name}:{name}' for name in leads)} too")
    return chosen


def characterise_corner(pool, kit, cells, vdd, build, constraints=True, added=(), tables=None, command="",
                        why="not a --constraint-supply"):
    """Measure every table of the cells at one supply and write its library.

    tables gives, by cell, the constraint tables searched (chosen_tables); None is every table of every cell.
    command is the command line that the library's header names, and why says why constraints are left out
    where constraints is false.
    """
    corner = deck.Corner(vdd, kit.header.nom_temperature)
    print(f"corner {corner.name}", flush=True)
    base = characterise.timebase(pool, kit, corner)
    grid = characterise.corner_grid(kit, base)
    print(f"  calibration delay {base.delay * 1e12:.1f} ps, transition {base.transition * 1e12:.1f} ps, "
          f"slew scale {base.slew_scale:.2f}, max step {base.max_step * 1e12:.2f} ps", flush=True)

    written, misses, record, slews, added_slews = [], [], {}, (), ()
    for cell in cells:
        models = characterise.delay_tables(pool, kit, cell, corner, base, grid)
        capacitances, capacitance_misses = characterise.pin_capacitances(pool, kit, cell, corner, base, grid)
        misses += capacitance_misses
        kept_constraints, constraint_record = [], {}
        if cell.constraints and not constraints:
            print(f"  {cell.name}: constraints not characterised at {corner.name} ({why})", flush=True)
        elif cell.constraints and tables is not None and cell.name not in tables:
            print(f"  {cell.name}: constraints not characterised at {corner.name} (no --constraint-table)",
                  flush=True)
        elif cell.constraints:
            searched = cell
            if tables is not None:
                searched = dataclasses.replace(cell, constraints=tuple(item for item in cell.constraints
                                                                       if item.table_name in tables[cell.name]))
                left = sorted({item.table_name for item in cell.constraints} - tables[cell.name])
                print(f"  {cell.name}: constraint tables not characterised at {corner.name} (no --constraint-table): "
                      f"{', '.join(left) or 'none'}", flush=True)
            slews, added_slews, kept_constraints, constraint_misses, constraint_record = characterise_constraints(
                pool, kit, searched, corner, base, grid, build, added)
            misses += constraint_misses
        kept = []
        for name, model in models.items():
            if model.misses:
                misses.append(f"{cell.name}/{corner.name}/{name}: left out, {len(model.misses)} points failed; "
                              f"first: {model.misses[0]}")
            else:
                kept.append(model)
        record[cell.name] = _tables_json(models, capacitances, base, grid, capacitance_misses)
        record[cell.name]["constraints"] = constraint_record
        if capacitance_misses:
            misses.append(f"{cell.name}/{corner.name}: left out, a pin capacitance failed")
            continue
        written.append((cell, kept, capacitances, kept_constraints))

    path = build / "lib" / f"{writer.library_name(corner)}.lib"
    writer.write_library(path, kit, corner, grid, written, slews,
                          tuple(point * base.slew_scale for point in added_slews), command)
    (build / "lib" / f"{writer.library_name(corner)}.json").write_text(json.dumps(record, indent=1))
    print(f"  wrote {path}", flush=True)
    for miss in misses:
        print(f"  miss: {miss}", flush=True)
    return path, misses


def _cells(names, kit):
    """Cells by name, each checked against the kit's netlist."""
    return [get_cell(name, kitmod.subckt_ports(kit.netlist, name) if name in CELLS else None) for name in names]


def _pool(args, kit):
    """The run's one pool, which holds the build folder for the whole command."""
    if getattr(args, "pool", None) is None:
        args.pool = Pool(Path(args.build), workers=args.jobs, kit=kit, keep_raw=args.keep_raw)
    return args.pool


def command_liberty(args):
    kit = kitmod.load_kit(args.kit)
    cells = _cells(args.cell, kit)
    if args.no_constraints and (args.constraint_table or args.constraint_supply or args.constraint_slew):
        raise UsageError("--no-constraints searches no constraint, so it takes no --constraint-table, "
                         "--constraint-supply or --constraint-slew")
    tables = {} if args.no_constraints else chosen_tables(cells, args.constraint_table)
    if args.check:
        for cell in cells:
            names = sorted({item.table_name for item in cell.constraints
                            if tables is None or item.table_name in tables.get(cell.name, ())})
            print(f"{cell.name}: constraint tables to search: {', '.join(names) or 'none'}")
        print("cells and constraint tables checked, nothing simulated")
        return 0

    build = Path(args.build)
    pool = _pool(args, kit)
    all_misses = []
    chosen = args.supply if args.constraint_supply is None else args.constraint_supply
    for vdd in args.supply:
        with_constraints = not args.no_constraints and any(abs(vdd - other) < 1e-9 for other in chosen)
        _, misses = characterise_corner(pool, kit, cells, vdd, build, constraints=with_constraints,
                                        added=tuple(value * 1e-9 for value in args.constraint_slew or ()),
                                        tables=tables, command=getattr(args, "command_line", ""),
                                        why="--no-constraints" if args.no_constraints else "not a --constraint-supply")
        all_misses += misses
    misses_path = build / "lib" / "misses.txt"
    misses_path.write_text("".join(f"{miss}\n" for miss in all_misses))
    print(f"{len(all_misses)} misses, listed in {misses_path}")
    return 0


def command_survey(args):
    kit = kitmod.load_kit(args.kit)
    limits = survey.read_limits()
    build = Path(args.build)
    pool = _pool(args, kit)
    failed = 0
    for name in args.cell:
        cell, = _cells([name], kit)
        for vdd in args.supply:
            if args.part in ("all", "delay"):
                rows = survey.survey_corner(pool, kit, cell, vdd, build, limits)
                corner = rows[0]["corner"]
                table_path = survey.write_rows(build / "survey" / f"{cell.name}_{corner}.csv", rows)
                plot_path = survey.plot_rows(build / "survey" / f"{cell.name}_{corner}.png", rows)
                print(f"{cell.name} {corner}: {len(rows)} comparisons in {table_path}, map in {plot_path}")
                for row in survey.worst_rows(rows):
                    print(f"  {row['arc']:14s} {row['table']:16s} worst {row['error_pct']:+6.2f} % "
                          f"({row['of_bound']:.2f} of the bound) at slew {row['slew_ns']:.4g} ns, "
                          f"load {row['load_pf']:.4g} pF")
            if args.part in ("all", "constraint"):
                failed += survey_constraints(pool, kit, cell, vdd, build, limits)
            if args.part in ("all", "spread"):
                failed += survey_spread(pool, kit, cell, vdd, build, limits)
            if args.part in ("all", "second"):
                failed += survey_second(pool, kit, cell, vdd, build, limits)
    return 1 if failed else 0


def survey_second(pool, kit, cell, vdd, build, limits):
    """Second bisection at two grid points of every constraint table; returns the points that could not be compared."""
    rows = second.compare_corner(pool, kit, cell, vdd, build, limits)
    corner = deck.Corner(vdd, kit.header.nom_temperature).name
    path = second.write_rows(build / "survey" / f"{cell.name}_{corner}_second.csv", rows)
    missed = [row for row in rows if not row["agrees"]]
    print(f"{cell.name} {corner}: {len(rows)} grid points bisected again with the second method, in {path}, "
          f"{len(missed)} not within a tenth of the bound")
    print(second.summary(rows))
    return sum(1 for row in rows if row["error"])


def survey_spread(pool, kit, cell, vdd, build, limits):
    """Push-out spread of one cell at one supply; returns the number of points that could not be searched."""
    rows, verdicts = survey.spread_survey(pool, kit, cell, vdd, build, limits)
    corner = deck.Corner(vdd, kit.header.nom_temperature).name
    path = spread.write_rows(build / "survey" / f"{cell.name}_{corner}_spread.csv", rows)
    print(f"{cell.name} {corner}: {len(rows)} points searched at push-out limits "
          f"{' and '.join(f'{100 * value:g} %' for value in spread.PUSH_OUTS)}, in {path}")
    for verdict in verdicts.values():
        if verdict["spread_ps"] is None:
            print(f"  {verdict['class']:16s} not measured: {verdict['reason']}")
            continue
        state = "within" if verdict["passed"] else "MISS, over"
        print(f"  {verdict['class']:16s} worst spread {verdict['spread_ps']:10.2f} ps against a bound of "
              f"{verdict['bound_ps']:8.2f} ps ({verdict['of_bound']:.2f}), {state} {spread.SPREAD_BOUNDS:g} bounds, "
              f"{verdict['table']} {verdict['place'][0]},{verdict['place'][1]}")
    return sum(1 for row in rows if row["error"])


def survey_constraints(pool, kit, cell, vdd, build, limits):
    """Constraint survey of one cell at one supply; returns the number of places that could not be compared."""
    rows = survey.constraint_survey(pool, kit, cell, vdd, build, limits)
    corner = rows[0]["corner"]
    table_path = constraint.write_points(build / "survey" / f"{cell.name}_{corner}_constraints.csv", rows)
    measured = [row for row in rows if row["of_bound"] is not None]
    plot_path = None
    if measured:
        plot_path = survey.plot_rows(build / "survey" / f"{cell.name}_{corner}_constraints.png",
                                     [{**row, "arc": row["table"], "table": ""} for row in measured])
    over = [row for row in measured if row["of_bound"] > 1]
    print(f"{cell.name} {corner}: {len(rows)} constraint comparisons in {table_path}, map in {plot_path}, "
          f"{len(over)} over the bound")
    for row in survey.worst_constraint_rows(rows):
        if row["of_bound"] is None:
            print(f"  {row['table']:38s} cell {row['row']},{row['column']}: not compared, {row['error']}")
            continue
        print(f"  {row['table']:38s} worst {row['error_ps']:+10.2f} ps against {row['bound_ps']:8.2f} ps "
              f"({row['of_bound']:.2f} of the bound) in cell {row['row']},{row['column']}")
    return len(rows) - len(measured)


def _slew(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"slew {text!r} is not a number") from None
    if not 0 < value < 100:
        raise argparse.ArgumentTypeError(f"slew {value} ns is outside 0 to 100 ns")
    return value


def _samples(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"sample count {text!r} is not a whole number") from None
    try:
        return distributions.check_count(count)
    except distributions.MonteCarloError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _period(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"period {text!r} is not a number") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"period {value} ns is not positive")
    return value * 1e-9


def _seed(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"seed {text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"seed {value} is below 1")
    return value


def command_mc(args):
    kit = kitmod.load_kit(args.kit)
    cells = _cells(args.mc_cell or list(DEFAULT_CELLS), kit)
    supplies = args.mc_supply or list(distributions.SUPPLIES)
    if args.floor:
        supplies += [supply for supply in floor.SUPPLIES if all(abs(supply - other) > 1e-9 for other in supplies)]
    periods = args.period or list(distributions.DEFAULT_PERIODS)
    build = Path(args.build)
    pool = _pool(args, kit)
    out = build / "mc"
    _, table, checks = distributions.sweep(pool, kit, cells, supplies, args.samples, args.seed, periods, out)
    print(f"wrote {out / 'samples.csv'}, {out / 'statistics.csv'}, {out / 'nominal.csv'} and one histogram "
          f"per cell and supply in {out}")
    if args.floor:
        records, path = floor.run(pool, kit, cells, periods, out)
        for cell, found, added_supplies in records:
            added = ", ".join(f"{supply:.2f}" for supply in added_supplies) + " V" if added_supplies else "none"
            print(f"{cell}: functional floor (every sample captures both values) {floor.describe(found[floor.SAMPLES])}, "
                  f"nominal flop {floor.describe(found[floor.NOMINAL_FLOP])}; supplies the search added: {added}")
            for who, item in found.items():
                if item["failures"]:
                    print(f"  {who}: first failure at {item['first_failure_v']:.2f} V: "
                          f"{floor.failure_text(item['failures'])}")
                if item["clean_below"]:
                    print(f"  {who}: clean again below it at "
                          f"{', '.join(f'{supply:.2f}' for supply in item['clean_below'])} V")
        print(f"wrote {path}")
    unit = distributions.time_unit(kit.header)[0]
    if args.floor:
        # Read the checks again, because the floor search adds supplies of its own
        checks = distributions.read_nominal(out / "nominal.csv")
    misses = [check for check in checks if not check["passed"]]
    for check in misses:
        error = ("not measured" if check["error"] is None
                 else f"{check['error']:+.4g} {unit}, bound {check['bound']:.4g} {unit}")
        print(f"  miss: nominal sample of {check['cell']} at {check['corner']}, Q {check['edge']} {check['figure']}: {error}")
    print(f"nominal check: {len(checks) - len(misses)}/{len(checks)} within {distributions.NOMINAL_PCT:g} % "
          f"or {distributions.NOMINAL_PS:g} ps of the delay deck")
    return 0


def _deep_samples(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"deep sample count {text!r} is not a whole number") from None
    if not deep.MIN_SAMPLES <= value <= deep.MAX_SAMPLES:
        raise argparse.ArgumentTypeError(f"deep sample count {value} is outside {deep.MIN_SAMPLES} to "
                                         f"{deep.MAX_SAMPLES}")
    return value


def _tail_supplies(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"tail supply count {text!r} is not a whole number") from None
    if not 1 <= value <= tail.MAX_SUPPLIES:
        raise argparse.ArgumentTypeError(f"tail supply count {value} is outside 1 to {tail.MAX_SUPPLIES}")
    return value


def _flops(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"flop count {text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"flop count {value} is below 1")
    return value


def _target(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"target yield {text!r} is not a number") from None
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"target yield {value} is outside the open range 0 to 1")
    return value


def command_vddmin(args):
    kit = kitmod.load_kit(args.kit)
    cell, = _cells([args.yield_cell or DEFAULT_CELLS[0]], kit)
    if cell.state_group.get("kind") != "ff":
        raise CellError(f"{cell.name}: vddmin models a design of flops, and this cell is no flop")
    periods = sorted(set(args.period or distributions.DEFAULT_PERIODS))
    flops_list = sorted(set(args.flops or estimates.DEFAULT_FLOPS))
    build = Path(args.build)
    pool = _pool(args, kit)
    unit = distributions.time_unit(kit.header)[0]
    records, fits, entries, checks, misses = estimates.run(pool, kit, cell, periods, flops_list, args.target, build)

    added = sorted({record["supply_v"] for record in records if record["added"]}, reverse=True)
    print(f"{cell.name}: supplies added across the failure transitions: "
          + (", ".join(f"{supply:.2f}" for supply in added) + " V" if added else "none"))
    print("alpha-power law t = K V / (V - V_TH)^alpha, fitted on the log of the mean time over "
          + ", ".join(f"{supply:g}" for supply in next(iter(fits.values()))["law"].supplies) + " V")
    for (edge, figure), item in fits.items():
        law = item["law"]
        scores = ", ".join(f"{value:g} V {100 * error:+.2f} %" for value, (error, _) in item["scores"].items())
        left = (f", left out for want of a mean: {', '.join(f'{value:g}' for value in item['left_out'])} V"
                if item["left_out"] else "")
        print(f"  Q {edge} {figure:6s}: alpha {law.alpha:.3f} +- {law.alpha_error:.3f} (paper: "
              f"{estimates.alphapower.PAPER_ALPHA:g}), V_TH {law.threshold:.4f} +- {law.threshold_error:.4f} V, "
              f"threshold sigma {1000 * item['sigma']:.2f} mV; supplies the fit did not see: {scores}{left}")

    for period in sorted({record["period_ns"] for record in records}):
        print(f"failure ratio at T = {period:g} {unit} (Monte Carlo k/n with its 95 % interval, Gaussian tail, "
              f"log-normal tail, alpha-power law):")
        for record in (record for record in records if record["period_ns"] == period):
            mark = "".join(f"  {name} outside the interval" for name in ("gaussian", "lognormal")
                           if not record[f"{name}_inside"])
            print(f"  {record['supply_v']:.2f} V{'*' if record['added'] else ' '} {record['failed']:3d}+"
                  f"{record['unknown']}/{record['samples']}  [{record['interval_low']:.3g}, "
                  f"{record['interval_high']:.3g}]  gaussian {estimates.ratio_text(record['gaussian_log10'])}  log-normal "
                  f"{estimates.ratio_text(record['lognormal_log10'])}  alpha-power {estimates.ratio_text(record['alpha_power_log10'])}  "
                  f"nominal {record['nominal']}{mark}")

    print("* marks a supply added across a failure transition")
    print(f"VDDmin at a target yield of {100 * args.target:g} %:")
    for entry in entries:
        print(f"  T = {entry['period_ns']:g} {unit}, N = {entry['flops']:>8d}, Y at most "
              f"{entry['allowed_ratio']:.3g}: {entry['estimate']:13s} {entry['text']}")
    print(estimates.N_NOTE)
    for check in checks:
        state = "met" if check["passed"] else "MISS"
        print(f"  alpha-power check T = {check['period_ns']:g} {unit}, one flop at {100 * check['target']:g} %: "
              f"{state} {check['reason']}".rstrip())
    print(f"{len(misses)} method misses, listed in {build / 'yield' / 'misses.txt'}")
    for line in misses:
        print(f"  miss: {line}")
    tail_check(args, pool, kit, cell, records, periods, build, unit)
    if getattr(args, "tail", False):
        tail_points(args, pool, kit, cell, records, periods, flops_list, build, unit)
    print(f"wrote {build / 'yield'}: estimates.csv, vddmin.csv, alphapower.csv, checks.csv, misses.txt and "
          f"{cell.name}_failure_ratio.png" + (f", {deep.DEEP_FILE} and {deep.SAMPLES_FILE}" if args.deep else "")
          + (f", {tail.CHECKS_FILE}, {tail.POINTS_FILE} and {tail.VARIABLES_FILE}" if getattr(args, "tail", False)
             else ""))
    failed = [entry for entry in entries if entry["kind"] == yieldmodel.NOT_MET]
    for entry in failed:
        print(f"fivmin: {entry['estimate']} misses the target at the highest supply for N = {entry['flops']} at "
              f"T = {entry['period_ns']:g} {unit}", file=sys.stderr)
    return 1 if failed else 0


def tail_check(args, pool, kit, cell, records, periods, build, unit):
    """The tail check with --deep, or the deep.csv of an earlier run; then the estimate to use."""
    out = build / "yield"
    path = out / deep.DEEP_FILE
    rows = None
    if args.deep:
        samples = distributions.read_samples(build / "mc" / "samples.csv", unit)
        rows, _, _ = deep.run(pool, kit, cell, records, samples, periods, args.deep_samples, build)
    elif path.exists():
        try:
            rows = deep.read_deep(path)
            deep.match_estimates(rows, records)
            print(f"tail check: {path} of an earlier run is kept, and its model values are those of these estimates")
        except yieldmodel.YieldError as error:
            rows = None
            print(f"tail check: the {path} of an earlier run does not fit these estimates ({error}); run fivmin "
                  f"vddmin --deep")
    else:
        print("tail check: not run (fivmin vddmin --deep runs it)")
    rows = None if rows is None else [row for row in rows if row["cell"] == cell.name] or None

    if rows is not None:
        supplies = sorted({row["supply_v"] for row in rows}, reverse=True)
        print(f"tail check of {cell.name} (a deep ratio below {100 * deep.COMPARED_BELOW:g} % is compared; the "
              f"alpha-power Y has no verdict):")
        total = 0.0
        for supply in supplies:
            first = next(row for row in rows if row["supply_v"] == supply)
            total += first["cpu_s"]
            print(f"  {supply:.2f} V, chosen by T = {' and '.join(f'{value:g}' for value in first['chosen_by'])} "
                  f"{unit}, {first['samples']} samples, {first['cpu_s']:.0f} ngspice CPU s")
            for row in (row for row in rows if row["supply_v"] == supply):
                state = "compared" if row["compared"] else "not compared"
                tails = "".join(f"  {name} {estimates.ratio_text(row[f'{name}_log10'])}"
                                + ("" if row[f"{name}_inside"] is None
                                   else (" inside" if row[f"{name}_inside"] else " OUTSIDE"))
                                for name in ("gaussian", "lognormal"))
                print(f"    T = {row['period_ns']:g} {unit}: {row['failed']}+{row['unknown']}/{row['samples']} "
                      f"[{row['interval_low']:.3g}, {row['interval_high']:.3g}] {state}{tails}  alpha-power "
                      f"{estimates.ratio_text(row['alpha_power_log10'])}")
        print(f"  tail check: {total:.0f} ngspice CPU s in all")
        for line in deep.deep_misses(rows):
            print(f"  miss: {line}")
        estimates.plot(out / f"{cell.name}_failure_ratio.png", records, estimates.read_fits(out / "alphapower.csv"),
                       cell.name, sorted({record["period_ns"] for record in records}), unit, rows)
    found = deep.estimate_to_use(records, rows, cell.name)
    print(f"estimate to use: {found['named'] or 'none'} ({found['kind']}: {found['reason']})")


def tail_points(args, pool, kit, cell, records, periods, flops_list, build, unit):
    """Failure points of each checked period's walk, after the checks of the explicit variables."""
    samples = distributions.read_samples(build / "mc" / "samples.csv", unit)
    points, variables, checks, costs = tail.run(pool, kit, cell, records, samples, periods, flops_list, args.target,
                                                build, args.tail_supplies, args.tail_check_supply)
    print(f"checks of the explicit variables of {cell.name}: {sum(row['passed'] for row in checks)}/{len(checks)} "
          f"passed")
    print(f"failure points of {cell.name} (distances in sigma of the kit's mismatch variables):")
    for row in points:
        key = (row["cell"], row["supply_v"], row["period_ns"], row["edge"])
        lead = f"; leading {tail.leading_text(variables[key])}" if key in variables else ""
        print(f"  {row['supply_v']:.2f} V, T = {row['period_ns']:g} {unit}, {row['edge']}"
              f"{' (nearer)' if row['nearer'] else ''}: {tail.describe(row)}{lead}")
    print(f"  {tail.FIRST_ORDER_NOTE}")
    total_runs = sum(runs for runs, _ in costs.values())
    total_cpu = sum(cpu for _, cpu in costs.values())
    print("  runs of each part (runs read from the store count with their stored CPU s): " + ", ".join(
        f"{part} {runs} runs {cpu:.0f} CPU s" for part, (runs, cpu) in costs.items())
          + f"; {total_runs} runs, {total_cpu:.0f} ngspice CPU s in all")


def command_report(args):
    kit = kitmod.load_kit(args.kit)
    summary, paths, misses = report.write(Path(args.build), kit)
    print(f"wrote {summary}")
    for path in paths:
        print(f"  {path}")
    print(f"{len(misses)} misses in the report")
    for line in misses:
        print(f"  miss: {line}")
    return 0


def command_run(args):
    status = command_liberty(args)
    if status:
        return status
    args.mc_cell, args.mc_supply, args.floor = None, None, True
    status = command_mc(args)
    if status:
        return status
    args.yield_cell, args.flops, args.target = None, None, estimates.DEFAULT_TARGET
    status = command_vddmin(args)
    if status:
        return status
    return command_report(args)


def build_parser():
    parser = argparse.ArgumentParser(prog="fivmin", description="Low-supply characterisation of SG13G2 sequential cells")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--kit", default=kitmod.KIT_NAME, help="process kit (only ihp-sg13g2)")
    parser.add_argument("--keep-raw", action="store_true", help="keep raw files beside the results")
    commands = parser.add_subparsers(dest="command", required=True)

    liberty_command = commands.add_parser("liberty", help="characterise cells and write one Liberty file per supply")
    liberty_command.add_argument("--supply", type=parse_supply, action="append", help="corner supply in V (repeatable)")
    liberty_command.add_argument("--cell", action="append", help="cell name (repeatable)")
    liberty_command.add_argument("--constraint-supply", type=parse_supply, action="append",
                                 help="supply whose constraints are characterised (repeatable; default: every supply)")
    liberty_command.add_argument("--constraint-table", action="append", metavar="CELL:TABLE",
                                 help="constraint table to search, such as sg13g2_dfrbp_1:D/setup_rising/rise_constraint "
                                      "(repeatable; default: every table of every cell)")
    liberty_command.add_argument("--constraint-slew", type=_slew, action="append", metavar="NS",
                                 help="constraint index point to add at every corner, in ns of the kit's scale "
                                      "before the corner's slew scale (repeatable)")
    liberty_command.add_argument("--no-constraints", action="store_true",
                                 help="characterise delay tables and pin capacitance only, and search no constraint")
    liberty_command.add_argument("--check", action="store_true",
                                 help="check the cells and constraint tables against the kit, and stop before "
                                      "any simulation")
    liberty_command.set_defaults(handler=command_liberty)

    survey_command = commands.add_parser("survey", help="compare each grid cell's centre with a direct run")
    survey_command.add_argument("--supply", type=parse_supply, action="append", help="corner supply in V (repeatable)")
    survey_command.add_argument("--cell", action="append", help="cell name (repeatable)")
    survey_command.add_argument("--part", choices=("all", "delay", "constraint", "spread", "second"),
                                default="all", help="tables to survey, the push-out spread of the constraints, or "
                                                    "their second bisection (default: all)")
    survey_command.set_defaults(handler=command_survey)

    mc_command = commands.add_parser("mc", help="Monte Carlo delay distributions over the supply sweep")
    mc_command.add_argument("--cell", dest="mc_cell", metavar="NAME", action="append", help="cell name (repeatable)")
    mc_command.add_argument("--supply", dest="mc_supply", metavar="V", type=_mc_supply, action="append",
                            help="supply in V, 0.1 to 1.5 (repeatable; default: the sweep from 1.20 to 0.40 V)")
    mc_command.add_argument("--samples", metavar="N", type=_samples, default=distributions.DEFAULT_SAMPLES,
                            help=f"mismatch samples, {distributions.MIN_SAMPLES} to {distributions.MAX_SAMPLES}")
    mc_command.add_argument("--seed", metavar="S", type=_seed, default=distributions.DEFAULT_SEED,
                            help="base seed, 1 or more")
    mc_command.add_argument("--period", metavar="NS", type=_period, action="append",
                            help="clock period in ns (repeatable; default: 10, 20, 50 and 100)")
    mc_command.add_argument("--floor", action="store_true",
                            help="add 0.35, 0.30, 0.25 and 0.20 V and find each cell's functional floor")
    mc_command.set_defaults(handler=command_mc)

    vddmin_command = commands.add_parser("vddmin", help="failure ratio, three estimates and VDDmin of N flops")
    vddmin_command.add_argument("--cell", dest="yield_cell", metavar="NAME", help="cell name (default: sg13g2_dfrbp_1)")
    vddmin_command.add_argument("--period", metavar="NS", type=_period, action="append",
                                help="clock period in ns (repeatable; default: 10, 20, 50 and 100)")
    vddmin_command.add_argument("--flops", metavar="N", type=_flops, action="append",
                                help="flops in the design (repeatable; default: 1, 1000 and 1000000)")
    vddmin_command.add_argument("--target", metavar="Y", type=_target, default=estimates.DEFAULT_TARGET,
                                help="target yield of the design, between 0 and 1 (default: 0.99)")
    vddmin_command.add_argument("--deep", action="store_true",
                                help="tail check: deep samples above the transitions of the two longest periods")
    vddmin_command.add_argument("--deep-samples", metavar="N", type=_deep_samples, default=deep.DEFAULT_SAMPLES,
                                help=f"samples at each deep supply, {deep.MIN_SAMPLES} to {deep.MAX_SAMPLES} "
                                     f"(default: {deep.DEFAULT_SAMPLES})")
    vddmin_command.add_argument("--tail", action="store_true",
                                help="failure points of the mismatch variables along each checked period's walk")
    vddmin_command.add_argument("--tail-supplies", metavar="N", type=_tail_supplies, default=tail.DEFAULT_SUPPLIES,
                                help=f"most supplies of each walk, 1 to {tail.MAX_SUPPLIES} "
                                     f"(default: {tail.DEFAULT_SUPPLIES})")
    vddmin_command.add_argument("--tail-check-supply", metavar="V", type=_mc_supply, default=tail.CHECK_SUPPLY,
                                help=f"supply of the spread check of the explicit variables, which needs sweep "
                                     f"samples there (default: {tail.CHECK_SUPPLY:.2f})")
    vddmin_command.set_defaults(handler=command_vddmin)

    report_command = commands.add_parser("report", help="summary, tables and plots of the answer in build/report")
    report_command.set_defaults(handler=command_report)

    run_command = commands.add_parser("run", help="every built stage with its defaults")
    run_command.set_defaults(handler=command_run, supply=None, cell=None, constraint_supply=None, constraint_slew=None,
                             constraint_table=None, no_constraints=False, check=False, samples=distributions.DEFAULT_SAMPLES,
                             seed=distributions.DEFAULT_SEED, period=None, deep=True,
                             deep_samples=deep.DEFAULT_SAMPLES, tail=False, tail_supplies=tail.DEFAULT_SUPPLIES,
                             tail_check_supply=tail.CHECK_SUPPLY)
    return parser


GLOBAL_VALUED = ("-j", "--jobs", "--build", "--kit")


def command_line(argv, command):
    """The command as the library header names it: the subcommand and what follows, without the options before it."""
    words = list(argv)
    index = 0
    while index < len(words) and words[index] != command:
        index += 2 if words[index] in GLOBAL_VALUED else 1
    return " ".join(["fivmin"] + [shlex.quote(word) for word in words[index:]])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = build_parser().parse_args(argv)
    args.command_line = command_line(argv, args.command)
    args.supply = getattr(args, "supply", None) or list(LIBERTY_CORNERS)
    args.cell = getattr(args, "cell", None) or list(DEFAULT_CELLS)
    if args.jobs < 1:
        print("fivmin: -j must be at least 1", file=sys.stderr)
        return 2
    stray = [vdd for vdd in getattr(args, "constraint_supply", None) or []
             if not any(abs(vdd - other) < 1e-9 for other in args.supply)]
    if stray:
        print(f"fivmin: --constraint-supply {stray[0]:g} V is not one of the --supply corners", file=sys.stderr)
        return 2
    try:
        return args.handler(args)
    except (kitmod.KitError, KeyError, CellError, writer.LibertyError, characterise.CharacterisationError,
            survey.SurveyError, constraint.SearchError, second.SecondError, distributions.MonteCarloError,
            yieldmodel.YieldError, report.ReportError, BuildBusyError, UsageError) as error:
        print(f"fivmin: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
