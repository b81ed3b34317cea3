# Grid survey
import csv
import json
import tomllib
from pathlib import Path

import numpy as np

from ..sim import deck
from . import characterise, constraint, spread, writer
from .tables import bilinear

LIMITS_FILE = Path("signoff/fivmin.limits.toml")


class SurveyError(Exception):
    """The tables or limits that a survey needs are missing or unusable."""


def read_limits(path=LIMITS_FILE):
    """The specification's bound on a delay or transition, from the locked limits."""
    try:
        limits = tomllib.loads(Path(path).read_text())["limits"]
        return float(limits["arc_error_pct"]), float(limits["arc_error_ps"]) * 1e-12
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SurveyError(f"{path}: cannot read arc_error_pct and arc_error_ps: {error}") from None


def midpoints(grid):
    """The centre of every cell of the grid."""
    return [(row, column, (grid.slews[row] + grid.slews[row + 1]) / 2, (grid.loads[column] + grid.loads[column + 1]) / 2)
            for row in range(len(grid.slews) - 1) for column in range(len(grid.loads) - 1)]


def _record(kit, cell, vdd, build):
    corner = deck.Corner(vdd, kit.header.nom_temperature)
    record_path = build / "lib" / f"{writer.library_name(corner)}.json"
    try:
        record = json.loads(record_path.read_text())[cell.name]
    except (OSError, KeyError, ValueError) as error:
        raise SurveyError(f"{record_path}: no tables of {cell.name} ({error}); run fivmin liberty first") from None
    return corner, record_path, record


def survey_corner(pool, kit, cell, vdd, build, limits):
    """Simulate the centre of every grid cell and compare it with the interpolated table."""
    corner, _, record = _record(kit, cell, vdd, build)
    base = characterise.timebase(pool, kit, corner)
    grid = characterise.Grid(slews=tuple(record["grid"]["slews"]), loads=tuple(record["grid"]["loads"]))
    points = midpoints(grid)
    jobs, places = [], []
    for group in characterise.arc_groups(cell):
        for row, column, slew, load in points:
            jobs.append(characterise.delay_job(kit, cell, group, corner, base, slew, load, grid.slews[0]))
            places.append((group, row, column, slew, load))
    results = pool.run(jobs, title=f"{cell.name} grid survey {corner.name}")

    percent, floor = limits
    rows = []
    measured = [(arc, row, column, slew, load, result, job)
                for (group, row, column, slew, load), result, job in zip(places, results, jobs) for arc in group]
    for arc, row, column, slew, load, result, job in measured:
        if result["status"] != "ok":
            raise SurveyError(f"{job.name}: ngspice error: {result.get('message')}")
        tables = record["arcs"][arc.name]["tables"]
        for out_dir in arc.edges():
            event, reason = characterise.worst_event(result["figures"]["arcs"][arc.name]["events"], out_dir)
            if event is None:
                raise SurveyError(f"{job.name}: {reason}")
            for name, figure in zip(characterise.DELAY_TABLES[out_dir], ("delay", "transition")):
                predicted = bilinear(grid.slews, grid.loads, tables[name], slew, load)
                simulated = event[figure]
                bound = max(percent / 100 * abs(simulated), floor)
                rows.append({
                    "corner": corner.name, "arc": arc.name, "table": name, "row": row, "column": column,
                    "slew_ns": slew * 1e9, "load_pf": load * 1e12, "table_ns": predicted * 1e9,
                    "ngspice_ns": simulated * 1e9, "error_pct": 100 * (predicted - simulated) / simulated,
                    "of_bound": abs(predicted - simulated) / bound,
                })
    return rows


def constraint_record(kit, cell, vdd, build):
    """The corner, constraint index, auxiliary slew and entries of a cell's written constraint tables."""
    corner, record_path, record = _record(kit, cell, vdd, build)
    tables = (record.get("constraints") or {}).get("tables")
    if not tables:
        raise SurveyError(f"{record_path}: no constraint tables of {cell.name} at {corner.name}; "
                          f"run fivmin liberty with this --constraint-supply first")
    known = {item.name for item in cell.constraints}
    for name in tables:
        if name not in known:
            raise SurveyError(f"{record_path}: {cell.name} has no constraint table {name}")
    values = {name: [[float("nan") if value is None else value for value in line] if isinstance(line, list)
                     else (float("nan") if line is None else line) for line in table["values"]]
              for name, table in tables.items()}
    return corner, tuple(record["constraints"]["slews"]), record["grid"]["slews"][0], values


def spread_survey(pool, kit, cell, vdd, build, limits):
    """Search the spread points of every written constraint table at both push-out limits."""
    corner, slews, aux_slew, values = constraint_record(kit, cell, vdd, build)
    base = characterise.timebase(pool, kit, corner)
    rows = spread.spread_rows(pool, kit, cell, corner, base, slews, values, aux_slew, limits)
    kinds = {item.kind for item in cell.constraints if item.name in values and item.rule != constraint.rules.NO_CHANGE}
    return rows, spread.class_spreads(rows, kinds, limits)


def constraint_survey(pool, kit, cell, vdd, build, limits):
    """Bisect the centre of every grid cell of every constraint table and compare it with the interpolation.

    A table with an unmeasured entry cannot be interpolated, so each of its
    places gets a row that carries the reason instead of a figure.
    """
    corner, record_path, record = _record(kit, cell, vdd, build)
    tables = (record.get("constraints") or {}).get("tables")
    if not tables:
        raise SurveyError(f"{record_path}: no constraint tables of {cell.name} at {corner.name}; "
                          f"run fivmin liberty with this --constraint-supply first")
    slews = tuple(record["constraints"]["slews"])
    by_name = {item.name: item for item in cell.constraints}
    found, holes = {}, []
    for name, table in tables.items():
        if name not in by_name:
            raise SurveyError(f"{record_path}: {cell.name} has no constraint table {name}")
        values = np.array(table["values"], dtype=float)
        if np.isnan(values).any():
            holes += [{"corner": corner.name, "table": name, "class": by_name[name].kind, "row": place[0],
                       "column": place[1], "constrained_ns": constrained * 1e9,
                       "related_ns": None if related is None else related * 1e9, "table_ps": None,
                       "direct_ps": None, "error_ps": None, "bound_ps": None, "of_bound": None, "trials": 0,
                       "error": "the table has unmeasured entries"}
                      for place, constrained, related in constraint.survey_places(by_name[name], slews)]
            continue
        found[name] = constraint.ConstraintTable(by_name[name], values, [])

    base = characterise.timebase(pool, kit, corner)
    rows = constraint.direct_points(pool, kit, cell, corner, base, slews, found, constraint.survey_places,
                                    record["grid"]["slews"][0], limits, "constraint survey")
    return rows + holes


def worst_constraint_rows(rows):
    """The row of largest error against its bound for each constraint table; a failed row wins."""
    worst = {}
    for row in rows:
        score = float("inf") if row["of_bound"] is None else row["of_bound"]
        if row["table"] not in worst or score > worst[row["table"]][0]:
            worst[row["table"]] = (score, row)
    return [worst[name][1] for name in sorted(worst)]


def worst_rows(rows):
    """The row of largest error against its bound for each arc and table."""
    worst = {}
    for row in rows:
        key = (row["corner"], row["arc"], row["table"])
        if key not in worst or row["of_bound"] > worst[key]["of_bound"]:
            worst[key] = row
    return [worst[key] for key in sorted(worst)]


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        table = csv.DictWriter(handle, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)
    return path


def plot_rows(path, rows):
    """Heat map of error over bound at each grid cell, one panel per arc and table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = sorted({(row["arc"], row["table"]) for row in rows})
    shape = (max(row["row"] for row in rows) + 1, max(row["column"] for row in rows) + 1)
    columns = 4
    figure, axes = plt.subplots((len(panels) + columns - 1) // columns, columns,
                                figsize=(4 * columns, 3.4 * ((len(panels) + columns - 1) // columns)), squeeze=False,
                                layout="constrained")
    for axis, (arc, table) in zip(axes.flat, panels):
        image = np.full(shape, np.nan)
        for row in rows:
            if (row["arc"], row["table"]) == (arc, table):
                image[row["row"], row["column"]] = row["of_bound"]
        shown = axis.imshow(image, vmin=0, vmax=1.2, cmap="viridis", origin="lower", aspect="auto")
        axis.set_title(f"{arc} {table}", fontsize=9)
        axis.set_xlabel("load interval")
        axis.set_ylabel("slew interval")
    for axis in axes.flat[len(panels):]:
        axis.axis("off")
    figure.colorbar(shown, ax=axes, shrink=0.8, label="error / bound")
    figure.suptitle(f"{rows[0]['corner']}: table against ngspice at the centre of each grid cell")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
