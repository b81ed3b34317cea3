# Report of the answer
import datetime
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .montecarlo import distributions, intervals
from .montecarlo.distributions import FOOTER, MonteCarloError, write_csv
from .sim.jobs import write_atomic
from .vddmin import deep, estimates, floor, tail, yieldmodel
from .vddmin.yieldmodel import VALUE, YieldError

REPORT_FLOPS = (1, 100, 10000, 1000000)
REPORT_TARGETS = (0.99, 0.9)
PLOT_FLOPS = tuple(int(round(value)) for value in np.logspace(0, 6, 25))
TABLE_STEP = 0.05
LISTED = 12
# First failures of the SOTB ring-oscillator study's bulk chips, with back-gate bias adjusted and applied alike
SOTB_BULK_V = (0.20, 0.25)


class ReportError(Exception):
    """An input of the report is missing or garbled."""


@dataclass
class Inputs:
    statistics: list
    floors: dict
    models: list
    nominal: list
    records: list
    laws: dict
    fits: list
    misses: list
    deep: list | None = None
    tail: tuple | None = None


def _required(path, command):
    if not Path(path).exists():
        raise ReportError(f"{path}: no such file; run {command} first")
    return Path(path)


def load(build, unit):
    """Every input of the report, statistics first; a missing or garbled one is an error."""
    mc, out = Path(build) / "mc", Path(build) / "yield"
    try:
        statistics = distributions.read_statistics(_required(mc / "statistics.csv", "fivmin mc"), unit)
        if not statistics:
            raise ReportError(f"{mc / 'statistics.csv'}: no rows")
        floors = floor.read_floors(_required(mc / "floor.csv", "fivmin mc --floor"))
        models = _required(mc / "models.txt", "fivmin mc").read_text().splitlines()
        if not models or not models[0].startswith("model file:"):
            raise ReportError(f"{mc / 'models.txt'}: the model file line is missing")
        nominal = distributions.read_nominal(_required(mc / "nominal.csv", "fivmin mc"))
        records = estimates.read_estimates(_required(out / "estimates.csv", "fivmin vddmin"))
        fits = estimates.read_fit_rows(_required(out / "alphapower.csv", "fivmin vddmin"))
        laws = estimates.settle_laws(fits, out / "alphapower.csv")
        misses = _required(out / "misses.txt", "fivmin vddmin").read_text().splitlines()
        # A build without the tail check has no deep.csv, and the report says so per cell
        rows = None
        if (out / deep.DEEP_FILE).exists():
            rows = deep.read_deep(out / deep.DEEP_FILE)
            deep.match_estimates(rows, records)
        # A build without --tail has no failure points; one with them must have all three files
        points = None
        if (out / tail.POINTS_FILE).exists():
            points = (tail.read_points(out / tail.POINTS_FILE, unit), tail.read_variables(out / tail.VARIABLES_FILE),
                      tail.read_checks(out / tail.CHECKS_FILE))
        elif (out / tail.CHECKS_FILE).exists():
            # A run that a check stopped leaves its checks alone
            points = (None, None, tail.read_checks(out / tail.CHECKS_FILE))
    except (MonteCarloError, YieldError) as error:
        raise ReportError(str(error)) from None
    return Inputs(statistics, floors, models, nominal, records, laws, fits, misses, rows, points)


def _commit():
    """The checkout's commit, or a plain statement that there is none."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=Path(__file__).parent,
                               capture_output=True, text=True, check=False)
    except OSError:
        return "unknown (git is not on the path)"
    return found.stdout.strip() if found.returncode == 0 else "unknown (not a git checkout)"


# Figures


def _number(value, digits=4):
    return "n/a" if value is None else f"{value:.{digits}g}"


def _volts(value):
    return "n/a" if value is None else f"{value:.3f}"


def _percent(value):
    return "n/a" if value is None else f"{100 * value:.2f}"


def statistics_rows(statistics, cell):
    """Per supply and edge, highest supply first: the figures and their intervals."""
    chosen = [entry for entry in statistics if entry["cell"] == cell]
    return sorted(chosen, key=lambda entry: (-entry["supply_v"], yieldmodel.EDGES.index(entry["edge"])))


def statistics_line(entry):
    """One Markdown row: supply, edge, measured, mean with its interval, sigma over mean with its interval."""
    if entry["interval"] == intervals.NONE:
        mean = _number(entry["mean"])
        spread = _percent(entry["sigma_over_mean"])
        how = f"none ({entry['measured']} measured)"
    else:
        mean = f"{_number(entry['mean'])} [{_number(entry['mean_low'])}, {_number(entry['mean_high'])}]"
        spread = (f"{_percent(entry['sigma_over_mean'])} [{_percent(entry['sigma_over_mean_low'])}, "
                  f"{_percent(entry['sigma_over_mean_high'])}]")
        how = f"{entry['interval']} (p = {entry['normality_p']:.2g})"
    left = entry["samples"] - entry["measured"]
    return (f"| {entry['supply_v']:.2f} | {entry['edge']} | {entry['measured']}/{entry['samples']} | {mean} | "
            f"{spread} | {how} | {_number(entry['nominal'])} | {left or ''} |")


def added_supplies(records, cell):
    """Supplies of the estimates that are in neither the sweep nor the extended sweep."""
    sweep = distributions.SUPPLIES + floor.SUPPLIES
    found = {record["supply_v"] for record in records if record["cell"] == cell}
    return sorted((supply for supply in found if all(abs(supply - value) > 1e-6 for value in sweep)), reverse=True)


def on_table_grid(supply, step=TABLE_STEP):
    """Whether a supply lies on the 50 mV grid that the summary's delay table shows."""
    return abs(supply / step - round(supply / step)) < 1e-6


def left_out_text(entry):
    """Samples left out of one group, counted by outcome, with their numbers."""
    found = {}
    for item in entry["left_out"].split(" | "):
        parts = item.split(": ", 2)
        if len(parts) < 2:
            raise ReportError(f"left_out entry {item!r} of {entry['cell']} at {entry['supply_v']:g} V is garbled")
        found.setdefault(parts[1], []).append(parts[0])
    return "; ".join(f"{len(labels)} {outcome} ({', '.join(labels[:LISTED])}"
                     + (f" and {len(labels) - LISTED} more)" if len(labels) > LISTED else ")")
                     for outcome, labels in sorted(found.items()))


def vddmin_rows(records, laws, cell, periods, flops_list=REPORT_FLOPS, targets=REPORT_TARGETS):
    """The three estimates side by side, with each model's error against a Monte Carlo value."""
    samples = max(record["samples"] for record in records if record["cell"] == cell)
    rows = []
    for period in periods:
        for target in targets:
            for flops in flops_list:
                found = estimates.vddmin(records, laws, cell, period, flops, target)
                row = {"cell": cell, "period_ns": period, "target": target, "flops": flops,
                       "allowed_ratio": yieldmodel.allowed_ratio(target, flops)}
                monte_carlo = found[estimates.MONTE_CARLO]
                for estimate, name in ((estimates.MONTE_CARLO, "monte_carlo"), *estimates.MODELS.items()):
                    kind, supply = found[estimate]
                    row[f"{name}_kind"], row[f"{name}_v"] = kind, supply
                    row[f"{name}_text"] = estimates.describe(kind, supply, samples)
                    if estimate != estimates.MONTE_CARLO:
                        both = kind == VALUE and monte_carlo[0] == VALUE
                        row[f"{name}_error_v"] = supply - monte_carlo[1] if both else None
                rows.append(row)
    return rows


def _with_error(row, name):
    error = row[f"{name}_error_v"]
    return row[f"{name}_text"] + ("" if error is None else f" ({1000 * error:+.1f} mV)")


def trust_lines(records, checks, cell):
    """How each model estimate fared against Monte Carlo, in counts."""
    chosen = [record for record in records if record["cell"] == cell]
    compared = [check for check in checks if check["error_v"] is not None]
    within = sum(1 for check in compared if abs(check["error_v"]) <= estimates.ALPHA_BOUND_V)
    passed = sum(1 for check in checks if check["passed"])
    lines = []
    for estimate in estimates.TAILS:
        inside = sum(1 for record in chosen if record[f"{estimates.MODELS[estimate]}_inside"])
        lines.append(f"{estimate[0].upper()}{estimate[1:]}: inside the Monte Carlo 95 % interval at {inside} of "
                     f"{len(chosen)} supplies and periods.")
    return lines + [
        f"Alpha-power law: VDDmin of one flop within {1000 * estimates.ALPHA_BOUND_V:.0f} mV of Monte Carlo at {within} "
        f"of {len(compared)} compared checks, and {passed} of {len(checks)} checks met with a mismatch shift larger "
        f"than the bound.",
    ]


def use_line(found):
    """The estimate to use and its reason, as one sentence."""
    if found["named"]:
        return f"{found['named'][0].upper()}{found['named'][1:]}, {found['reason']}."
    return f"None: {found['reason']}."


def deep_lines(records, rows, cell, unit):
    """Markdown of the tail check of one cell: the deep supplies, counts and verdicts, and the periods not checked."""
    if rows is None:
        return ["### Tail check", "", f"No tail check has run for {cell} (`fivmin vddmin --deep`), so its estimate "
                f"to use rests on the sweep alone.", ""]
    counts = deep.counts_from_records(records, cell)
    _, unchecked = deep.deep_supplies(counts)
    supplies = sorted({row["supply_v"] for row in rows}, reverse=True)
    lines = ["### Tail check", "",
             f"Deep samples with seed blocks of their own, judged by the sweep's failure rule, at the lowest supply "
             f"above the failure transition of each of the two longest periods that have one. A period is compared "
             f"where its deep ratio is below {100 * deep.COMPARED_BELOW:g} %. The alpha-power Y is shown without a "
             f"verdict, because that law is judged by its VDDmin.", "",
             "| Supply | Chosen by | T | Deep k/n [95 %] | Compared | Gaussian tail | Log-normal tail | Alpha-power |",
             "|---|---|---|---|---|---|---|---|"]
    for supply in supplies:
        for row in (row for row in rows if row["supply_v"] == supply):
            chosen = " and ".join(f"{value:g}" for value in row["chosen_by"])
            tails = []
            for name in ("gaussian", "lognormal"):
                verdict = row[f"{name}_inside"]
                tails.append(f"{estimates.ratio_text(row[f'{name}_log10'])}"
                             + ("" if verdict is None else (" inside" if verdict else " **outside**")))
            lines.append(f"| {supply:.2f} V | {chosen} {unit} | {row['period_ns']:g} {unit} | "
                         f"{row['failed'] + row['unknown']}/{row['samples']} [{row['interval_low']:.3g}, "
                         f"{row['interval_high']:.3g}] | {'yes' if row['compared'] else 'no'} | {tails[0]} | "
                         f"{tails[1]} | {estimates.ratio_text(row['alpha_power_log10'])} |")
    cpu = {row["supply_v"]: row["cpu_s"] for row in rows}
    lines += ["", "The deep samples took " + ", ".join(f"{cpu[supply]:,.0f} ngspice CPU s at {supply:.2f} V"
                                                       for supply in supplies)
              + f", {sum(cpu.values()):,.0f} CPU s in all."]
    for period, reason in sorted(unchecked.items(), reverse=True):
        lines.append(f"T = {period:g} {unit} is not checked: {reason}.")
    lines.append("")
    return lines



def tail_lines(found, cell, unit, plot=None):
    """Markdown of the failure points of one cell: the checks of the variables, then per supply, period and edge
    the distances, turns and leading variables."""
    checks = [check for check in found[2] if check["cell"] == cell] if found is not None else []
    if not checks:
        return ["### Failure points in the tail", "", f"No failure points have been found for {cell} "
                f"(`fivmin vddmin --tail`).", ""]
    points, variables, _ = found
    lines = ["### Failure points in the tail", "",
             "The kit's mismatch draws are made explicit variables z, four a transistor, and each edge's nearest "
             "failure point is found along the gradient of its log settle time, then refined by two "
             "Hasofer-Lind and Rackwitz-Fiessler steps for the nearer edge. Distances are in sigma.", "",
             "| Check | Supply | Edge | Figure | Explicit | Reference | Bound | Passed |", "|---|---|---|---|---|---|---|---|"]
    for check in checks:
        lines.append(f"| {check['check']} | {check['supply_v']:.2f} V | {check['edge']} | {check['figure']} | "
                     f"{check['explicit']:.6g} | {check['reference']:.6g} | {check['bound']} | "
                     f"{'yes' if check['passed'] else '**no**'} |")
    rows = [row for row in points or () if row["cell"] == cell]
    if not rows:
        missed = sum(1 for check in checks if not check["passed"])
        return lines + ["", f"The run stopped at the checks ({missed} missed), so it wrote no failure point of "
                            f"{cell}." if missed else f"The run wrote no failure point of {cell}.", ""]
    lines += ["", "| Supply | T | Edge | \\|g\\| / sweep log-sigma | Linear | First | Step 1 (turn) | Step 2 (turn) | "
              "Phi(-d) | Leading variables | Runs | CPU s |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["status"] == tail.NOMINAL_FAILS:
            lines.append(f"| {row['supply_v']:.2f} V | {row['period_ns']:g} {unit} | {row['edge']} | | | | | | | "
                         f"nominal sample fails, not sampled | 0 | 0 |")
            continue
        steps = [tail.step_text(row, number) for number in (1, 2)]
        key = (row["cell"], row["supply_v"], row["period_ns"], row["edge"])
        sigma = "n/a" if row["log_sigma"] is None else f"{row['log_sigma']:.4f}"
        lines.append(f"| {row['supply_v']:.2f} V | {row['period_ns']:g} {unit} | {row['edge']}"
                     f"{' (nearer)' if row['nearer'] else ''} | {row['gradient_length']:.4f} / {sigma} | "
                     f"{row['linear_distance']:.3f} | "
                     + ("not resolved" if row["distance_first"] is None else f"{row['distance_first']:.3f}")
                     + f" | {steps[0]} | {steps[1]} | "
                     + ("" if row["first_order"] is None else f"{row['first_order']:.3g}") + " | "
                     + (tail.leading_text(variables[key]) if key in variables else "") + f" | {row['runs']} | "
                     f"{row['cpu_s']:,.0f} |")
    lines += ["", f"{tail.FIRST_ORDER_NOTE}. The gradient at z = 0 took {rows[0]['gradient_runs']} runs a supply.", ""]
    if plot is not None:
        lines += [f"![Failure distance against supply]({plot.name})", ""]
    return lines


def plot_tail(path, points, cell, unit):
    """Distance of each edge's failure point against supply, per period: linear, first search and refined."""
    plt = _pyplot()
    rows = [row for row in points if row["cell"] == cell and row["status"] == tail.RESOLVED]
    periods = sorted({row["period_ns"] for row in rows})
    if not periods:
        return None
    figure, axes = plt.subplots(1, len(periods), figsize=(5 * len(periods), 4), squeeze=False)
    for axis, period in zip(axes[0], periods):
        for mode, colour in zip(tail.MODES, ("tab:blue", "tab:red")):
            chosen = sorted((row for row in rows if row["period_ns"] == period and row["edge"] == mode),
                            key=lambda row: row["supply_v"])
            if not chosen:
                continue
            supplies = [row["supply_v"] for row in chosen]
            axis.plot(supplies, [row["linear_distance"] for row in chosen], ":", color=colour,
                      label=f"{mode}, linear")
            axis.plot(supplies, [row["distance"] for row in chosen], "o-", color=colour, label=f"{mode}, found")
        axis.set_title(f"{cell}, T = {period:g} {unit}")
        axis.set_xlabel("supply (V)")
        axis.set_ylabel("distance to the failure point (sigma)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    return _save(figure, path)


def floor_line(item, who_text):
    """One Markdown row of a floor: the floor, the first failure, and the samples that failed there."""
    first, failed = "", ""
    if item["first_failure_v"] is not None:
        first, failed = f"{item['first_failure_v']:.2f} V", str(item["failed_samples"])
    return f"| {who_text} | {item['text']} | {first} | {failed} | {item['failures'].replace(' | ', '; ')} |"


# Files


STATISTICS_COLUMNS = ("cell", "supply_v", "edge", "samples", "measured", "mean", "mean_low", "mean_high",
                      "sigma_over_mean", "sigma_over_mean_low", "sigma_over_mean_high", "interval", "normality_p",
                      "nominal", "left_out")
VDDMIN_COLUMNS = ("cell", "period_ns", "target", "flops", "allowed_ratio", "monte_carlo_kind", "monte_carlo_v",
                  "gaussian_kind", "gaussian_v", "gaussian_error_v", "lognormal_kind", "lognormal_v",
                  "lognormal_error_v", "alpha_power_kind", "alpha_power_v", "alpha_power_error_v")
ALPHA_COLUMNS = ("cell", "edge", "figure", "alpha", "alpha_error", "paper_alpha", "threshold_v", "threshold_error_v",
                 "threshold_sigma_v", "fitted_supplies", "scored")


def _time_names(columns, timed, unit):
    return [f"{name}_{unit}" if name in timed else name for name in columns]


def write_tables(out, build, inputs, rows, unit):
    """build/report/*.csv with the figures of the summary."""
    paths = []
    table = [[entry[name] for name in STATISTICS_COLUMNS] for entry in inputs.statistics]
    paths.append(write_csv(out / "statistics.csv", _time_names(STATISTICS_COLUMNS, ("mean", "mean_low", "mean_high",
                                                                                    "nominal"), unit),
                           table, f"{FOOTER} {len(table)}\n"))
    table = [[row[name] for name in VDDMIN_COLUMNS] for row in rows]
    paths.append(write_csv(out / "vddmin.csv", VDDMIN_COLUMNS, table, f"{FOOTER} {len(table)}\n"))
    table = []
    for row in inputs.fits:
        texts = {"fitted_supplies": " ".join(f"{value:g}" for value in row["fitted_supplies"]),
                 "scored": " ".join(f"{value:g}:{error:+.6f}" for value, error in row["scored"].items())}
        table.append([texts.get(name, row[name]) for name in ALPHA_COLUMNS])
    paths.append(write_csv(out / "alpha.csv", ALPHA_COLUMNS, table, f"{FOOTER} {len(table)}\n"))

    # Copy the floors and the tail check as read, because load() has checked every row of them
    write_atomic(out / "floor.csv", (Path(build) / "mc" / "floor.csv").read_text())
    paths.append(out / "floor.csv")
    if inputs.deep is not None:
        write_atomic(out / deep.DEEP_FILE, (Path(build) / "yield" / deep.DEEP_FILE).read_text())
        paths.append(out / deep.DEEP_FILE)
    return paths


# Plots


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _with_interval(axis, supplies, entries, figure, low, high, colour, style, label, scale=1.0):
    """Points and lines of one figure, and its interval as a bar from low to high; a bootstrap interval
    need not hold its own figure, so the bar is drawn apart from the point."""
    values = [entry[figure] * scale for entry in entries]
    axis.vlines(supplies, [entry[low] * scale for entry in entries], [entry[high] * scale for entry in entries],
                color=colour, linewidth=1.2)
    axis.plot(supplies, values, style, color=colour, markersize=3, label=label)


def drawn(statistics, cell, edge):
    """Groups of one edge that carry an interval; a mean of a few samples below the floor would mislead."""
    return [entry for entry in statistics_rows(statistics, cell)
            if entry["edge"] == edge and entry["interval"] != intervals.NONE]


def plot_delay(path, statistics, cell, unit, nominal_supply, found):
    """Mean delay against supply on a log axis, with its 95 % interval, the nominal sample and the nominal supply."""
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for edge, colour in zip(yieldmodel.EDGES, ("tab:blue", "tab:red")):
        entries = drawn(statistics, cell, edge)
        supplies = [entry["supply_v"] for entry in entries]
        _with_interval(axis, supplies, entries, "mean", "mean_low", "mean_high", colour, "o-",
                       f"Q {edge}, mean of the samples")
        axis.plot(supplies, [np.nan if entry["nominal"] is None else entry["nominal"] for entry in entries], "x",
                  color=colour, label=f"Q {edge}, nominal sample")
    axis.axvline(nominal_supply, color="grey", linestyle=":", label=f"nominal supply {nominal_supply:g} V")
    item = found[floor.SAMPLES]
    if item["kind"] == floor.VALUE:
        axis.axvline(item["floor_v"], color="black", linestyle="--", label=f"functional floor {item['floor_v']:.2f} V")
    axis.set_yscale("log")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel(f"CLK to Q delay ({unit})")
    axis.set_title(f"{cell}: mean CLK to Q delay, 95 % interval\n(groups of at least {intervals.MIN_MEASURED} "
                   f"measured samples)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    return _save(figure, path)


def plot_spread(path, statistics, cell):
    """Sigma over mean against supply with its 95 % interval."""
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for edge, colour, shift in zip(yieldmodel.EDGES, ("tab:blue", "tab:red"), (-0.002, 0.002)):
        entries = drawn(statistics, cell, edge)
        _with_interval(axis, [entry["supply_v"] + shift for entry in entries], entries, "sigma_over_mean",
                       "sigma_over_mean_low", "sigma_over_mean_high", colour, "o", f"Q {edge}", 100.0)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("sigma over mean (%)")
    axis.set_title(f"{cell}: CLK to Q sigma over mean, 95 % interval\n(groups of at least {intervals.MIN_MEASURED} "
                   f"measured samples)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return _save(figure, path)


def plot_vddmin(path, records, laws, cell, periods, unit, targets=REPORT_TARGETS, flops_list=PLOT_FLOPS):
    """VDDmin against N per period: both model estimates as lines and Monte Carlo values as points, per target."""
    _, figure, axes = estimates.period_panels(periods)
    for axis, period in zip(axes, periods):
        for target, colour in zip(targets, ("tab:blue", "tab:green", "tab:purple")):
            curves = {estimate: [] for estimate in estimates.ESTIMATES}
            for flops in flops_list:
                found = estimates.vddmin(records, laws, cell, period, flops, target)
                for estimate, (kind, supply) in found.items():
                    curves[estimate].append(supply if kind == VALUE else np.nan)
            axis.plot(flops_list, curves[estimates.GAUSSIAN], "-", color=colour, label=f"Gaussian tail, {100 * target:g} %")
            axis.plot(flops_list, curves[estimates.LOGNORMAL], "-.", color=colour,
                      label=f"log-normal tail, {100 * target:g} %")
            axis.plot(flops_list, curves[estimates.ALPHA], "--", color=colour, label=f"alpha-power, {100 * target:g} %")
            axis.plot(flops_list, curves[estimates.MONTE_CARLO], "o", color=colour, markersize=4,
                      label=f"Monte Carlo, {100 * target:g} %")
        axis.set_xscale("log")
        axis.set_xlabel("flops in the design N")
        axis.set_ylabel("VDDmin (V)")
        axis.set_title(f"T = {period:g} {unit}", fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle(f"{cell}: VDDmin of N flops (Monte Carlo points only where resolved)", fontsize=10)
    return _save(figure, path)


def _save(figure, path):
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Software": "fivmin report", "Description": "generated by fivmin report"})
    _pyplot().close(figure)
    return Path(path)


# Summary


def cell_floors(inputs, cell):
    found = {who: inputs.floors.get((cell, who)) for who in floor.WHO}
    if None in found.values():
        raise ReportError(f"floor.csv holds no floor of {cell}; run fivmin mc --floor --cell {cell}")
    return found


def cell_section(inputs, cell, unit, plots, rows=None, checks=None):
    """Markdown of one cell; without rows and checks, the failure ratio and VDDmin part is left out."""
    lines = [f"## {cell}", ""]
    found = cell_floors(inputs, cell)
    samples_row = found[floor.SAMPLES]
    count = max(entry["samples"] for entry in inputs.statistics if entry["cell"] == cell)

    # Answer first
    lines += ["| Question | Answer |", "|---|---|",
              f"| lowest supply at which all {count} mismatch samples and the nominal flop capture both values, "
              f"whatever the period | samples {samples_row['text']}, nominal flop {found[floor.NOMINAL_FLOP]['text']} |"]
    for row in rows or []:
        if row["flops"] in (1, max(REPORT_FLOPS)) and row["target"] == REPORT_TARGETS[0]:
            lines.append(f"| VDDmin of {row['flops']:,} flop{'s' if row['flops'] > 1 else ''} at "
                         f"{100 * row['target']:g} % yield, T = {row['period_ns']:g} {unit} | Monte Carlo "
                         f"{row['monte_carlo_text']}, Gaussian tail {_with_error(row, 'gaussian')}, log-normal tail "
                         f"{_with_error(row, 'lognormal')}, alpha-power {_with_error(row, 'alpha_power')} |")
    deep_rows = None
    if rows is not None:
        deep_rows = [row for row in inputs.deep or () if row["cell"] == cell] or None
        use = deep.estimate_to_use(inputs.records, deep_rows, cell)
        lines.append(f"| estimate to use | {use_line(use)} |")
    if rows is None:
        lines += ["", f"fivmin vddmin has not been run for {cell}, so it has no failure ratio or VDDmin.", ""]
    else:
        lines += ["", *trust_lines(inputs.records, checks, cell), ""]

    # Delay distributions
    lines += ["### Delay distributions", "",
              f"CLK to Q at the Monte Carlo point, {count} mismatch samples a supply. Intervals are 95 %. Where the "
              f"delays pass a Shapiro-Wilk test at p >= {intervals.NORMALITY_P:g}, the mean has a Student-t interval "
              f"and sigma a chi-square one; elsewhere both come from {intervals.RESAMPLES} bootstrap resamples with "
              f"seed {intervals.SEED}. Times are in {unit}.", "",
              "| Supply (V) | Edge | Measured | Mean [95 %] | Sigma over mean, % [95 %] | Interval | Nominal sample | "
              "Left out |", "|---|---|---|---|---|---|---|---|"]
    entries = [entry for entry in statistics_rows(inputs.statistics, cell) if on_table_grid(entry["supply_v"])]
    lines += [statistics_line(entry) for entry in entries]
    lines += ["", f"The supplies between, on 10 mV steps, are in `statistics.csv`, with the reason each sample was left "
                  f"out. Samples left out of the supplies above:", ""]
    left = [entry for entry in entries if entry["left_out"]]
    lines += [f"- {entry['supply_v']:.2f} V, Q {entry['edge']}: {left_out_text(entry)}" for entry in left] or ["- none"]
    lines += ["", f"![mean delay]({plots['delay'].name})", "", f"![sigma over mean]({plots['spread'].name})", ""]

    # Functional floor
    lines += ["### Functional floor", "",
              "A sample fails functionally when an edge is wrong or missing, whatever the period. "
              f"The extended sweep adds {', '.join(f'{value:.2f}' for value in floor.SUPPLIES[:-1])} and "
              f"{floor.SUPPLIES[-1]:.2f} V. While the samples or the nominal flop still capture, it goes on down "
              f"in {1000 * floor.DOWN_STEP:g} mV steps to {floor.LOWEST:.2f} V, and then 10 mV steps fill the gap "
              "between each one's last clean supply and its first failure.", "",
              "| Samples | Floor | First failure | Failed samples | Failures (sample, edge, outcome) |",
              "|---|---|---|---|---|"]
    lines += [floor_line(samples_row, f"{count} mismatch samples"), floor_line(found[floor.NOMINAL_FLOP], "nominal flop")]
    for who, item in found.items():
        if item["clean_below"]:
            lines.append(f"\nThe {who} capture again below the first failure, at "
                         f"{', '.join(f'{value:.2f}' for value in item['clean_below'])} V.")
    lines += ["", f"For comparison, the SOTB ring-oscillator study (section 5, Low-Voltage Operation) saw the first "
              f"failures of its 65-nm bulk chips at {SOTB_BULK_V[1]:.2f} V, and at {SOTB_BULK_V[0]:.2f} V with the "
              f"back-gate bias adjusted. Those are whole 1001-stage ring oscillators of inverters, NAND and NOR "
              f"gates, 1011 of them on a chip, measured on silicon. The floor here is one flop of another process, "
              f"simulated with the kit's mismatch models, so the two are figures of different circuits and agree "
              f"only in order of magnitude, if at all.", ""]

    if rows is None:
        return lines

    # Failure ratio and VDDmin
    added = added_supplies(inputs.records, cell)
    lines += ["### Failure ratio and VDDmin", "",
              f"A sample fails at period T when an edge is wrong or missing, or Q settles later than T. The rule "
              f"counts only the settle time of Q, so it leaves the setup time of a following flop out and puts "
              f"VDDmin too low for a flop-to-flop path. Supplies added to the sweep and the extended sweep, across "
              f"the failure transitions and by the floor search: "
              + (", ".join(f"{value:.2f}" for value in added) + " V." if added else "none."), "",
              f"![failure ratio]({plots['failure_ratio'].name})", "",
              "| T | Target | N | Y at most | Monte Carlo | Gaussian tail (error) | Log-normal tail (error) | "
              "Alpha-power (error) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['period_ns']:g} {unit} | {100 * row['target']:g} % | {row['flops']:,} | "
                     f"{row['allowed_ratio']:.3g} | {row['monte_carlo_text']} | {_with_error(row, 'gaussian')} | "
                     f"{_with_error(row, 'lognormal')} | {_with_error(row, 'alpha_power')} |")
    lines += ["", "Errors are the model's VDDmin less the Monte Carlo one, where both are values.", "",
              f"![VDDmin against N]({plots['vddmin'].name})", ""]

    # Tail check and the estimate to use
    lines += deep_lines(inputs.records, deep_rows, cell, unit)
    lines += tail_lines(inputs.tail, cell, unit, plots.get("tail"))
    lines += ["### Estimate to use", "",
              "An estimate qualifies when its Y lies inside every sweep interval and every compared deep interval. "
              "Several are ranked by the binomial log-likelihood of the compared deep counts.", "",
              "| Estimate | Sweep intervals missed | Deep intervals missed | Log-likelihood of the deep counts | "
              "Qualifies |", "|---|---|---|---|---|"]
    for estimate, verdict in use["verdicts"].items():
        likelihood = "n/a" if verdict["log_likelihood"] is None else f"{verdict['log_likelihood']:.2f}"
        deep_text = "no tail check" if deep_rows is None else f"{verdict['deep_missed']} of {verdict['deep_total']}"
        lines.append(f"| {estimate} | {verdict['sweep_missed']} of {verdict['sweep_total']} | {deep_text} | "
                     f"{likelihood} | {'yes' if verdict['qualifies'] else 'no'} |")
    lines += ["", f"Estimate to use: {use_line(use)}", ""]

    # Alpha-power law
    lines += ["### Alpha-power law", "",
              "The law t = K V / (V - V_TH)^alpha is fitted on the log of the mean, over the sweep less the supplies "
              "it is judged at. The body-bias optimisation paper (section IV.C) uses alpha = 2.", "",
              "| Edge | Figure | Alpha | Paper | V_TH (V) | Threshold sigma (mV) | Error at supplies it did not see |",
              "|---|---|---|---|---|---|---|"]
    for fit in (fit for fit in inputs.fits if fit["cell"] == cell):
        alpha = f"{fit['alpha']:.3f}" + ("" if fit["alpha_error"] is None else f" +- {fit['alpha_error']:.3f}")
        scores = ", ".join(f"{100 * error:+.2f} % at {value:g} V" for value, error in fit["scored"].items())
        lines.append(f"| {fit['edge']} | {fit['figure']} | {alpha} | {fit['paper_alpha']:g} | "
                     f"{fit['threshold_v']:.4f} | {1000 * fit['threshold_sigma_v']:.2f} | {scores} |")

    # Checks of the alpha-power VDDmin
    lines += ["", "| T | Target, one flop | Monte Carlo (V) | Alpha-power (V) | Nominal flop (V) | Error (mV) | "
              "Mismatch shift (mV) | Met |", "|---|---|---|---|---|---|---|---|"]
    for check in checks:
        lines.append(f"| {check['period_ns']:g} {unit} | {100 * check['target']:g} % | {_volts(check['monte_carlo'])} | "
                     f"{_volts(check['alpha_power'])} | {_volts(check['nominal'])} | "
                     + ("n/a" if check["error_v"] is None else f"{1000 * check['error_v']:+.1f}") + " | "
                     + ("n/a" if check["shift_v"] is None else f"{1000 * check['shift_v']:+.1f}") + " | "
                     + ("yes" if check["passed"] else f"no: {check['reason']}") + " |")
    lines.append("")
    return lines


def miss_lines(inputs, cells):
    """Every miss that the inputs record: method misses, nominal checks, floors that are no value."""
    lines = [line for line in inputs.misses if line.strip()]
    lines += deep.deep_misses([row for row in inputs.deep or () if row["cell"] in cells])
    grouped = {}
    for check in inputs.nominal:
        if check["cell"] in cells and not check["passed"]:
            error = "not measured" if check["error"] is None else f"{check['error']:+.4g}, bound {check['bound']:.4g}"
            grouped.setdefault((check["cell"], check["supply_v"]), []).append(
                f"Q {check['edge']} {check['figure']} {error}")
    for (cell, supply), parts in sorted(grouped.items(), key=lambda item: (item[0][0], -item[0][1])):
        lines.append(f"nominal check of {cell} at {supply:.2f} V against the delay deck: {', '.join(parts)}")
    for (cell, who), record in sorted(inputs.floors.items()):
        if cell in cells and record["kind"] in (floor.NOT_MET, floor.UNKNOWN):
            lines.append(f"functional floor of {cell} ({who}): {record['text']}")
    return lines


def write(build, kit, periods=None):
    """build/report/summary.md, its CSV files and plots. The old summary goes first, so that a failed report
    never leaves one behind."""
    unit = distributions.time_unit(kit.header)[0]
    out = Path(build) / "report"
    summary = out / "summary.md"
    summary.unlink(missing_ok=True)
    inputs = load(build, unit)
    cells = sorted({entry["cell"] for entry in inputs.statistics})
    estimated = sorted({record["cell"] for record in inputs.records})
    if periods is None:
        periods = sorted({record["period_ns"] for record in inputs.records})

    lines = ["# How low the flops go", "",
             f"Written by `fivmin report` on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC at "
             f"fivmin commit {_commit()}, from the files of `fivmin mc --floor` and `fivmin vddmin` in "
             f"`{Path(build)}`. The kit's nominal supply is {kit.header.nom_voltage:g} V.", ""]
    all_rows, paths, missing = [], [], []
    for cell in cells:
        found = cell_floors(inputs, cell)
        plots = {
            "delay": plot_delay(out / f"{cell}_mean_delay.png", inputs.statistics, cell, unit, kit.header.nom_voltage,
                                found),
            "spread": plot_spread(out / f"{cell}_spread.png", inputs.statistics, cell),
        }
        if cell not in estimated:
            missing.append(f"{cell}: no failure ratio or VDDmin, because fivmin vddmin has not been run for it")
            paths += plots.values()
            lines += cell_section(inputs, cell, unit, plots)
            continue
        rows = vddmin_rows(inputs.records, inputs.laws, cell, periods)
        checks = estimates.alpha_checks(inputs.records, inputs.laws, cell, periods)
        plots["failure_ratio"] = estimates.plot(out / f"{cell}_failure_ratio.png", inputs.records, inputs.laws, cell,
                                                periods, unit, inputs.deep or ())
        plots["vddmin"] = plot_vddmin(out / f"{cell}_vddmin.png", inputs.records, inputs.laws, cell, periods, unit)
        if inputs.tail is not None and inputs.tail[0] is not None:
            drawn_tail = plot_tail(out / f"{cell}_tail_points.png", inputs.tail[0], cell, unit)
            if drawn_tail is not None:
                plots["tail"] = drawn_tail
        paths += plots.values()
        lines += cell_section(inputs, cell, unit, plots, rows, checks)
        all_rows += rows

    lines += ["## Misses", ""]
    misses = miss_lines(inputs, cells) + missing
    lines += [f"- {line}" for line in misses] if misses else ["None."]
    lines += ["", "## Models and seeds", "", "```", *inputs.models, "```", ""]
    paths += write_tables(out, build, inputs, all_rows, unit)
    write_atomic(summary, "\n".join(lines) + "\n")
    return summary, paths, misses
