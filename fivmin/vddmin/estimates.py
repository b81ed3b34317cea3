# VDDmin of N flops
import math
from pathlib import Path

import numpy as np

from ..montecarlo import distributions
from ..montecarlo.distributions import NOMINAL, parse_number, read_csv, write_csv
from . import alphapower, yieldmodel
from .yieldmodel import BOUND, NOT_MET, UNRESOLVED, VALUE, YieldError

FINE_STEP = 0.01
MIN_TRANSITION = 3
# Midpoints halve a 100 mV gap to 10 mV in four rounds
MAX_ROUNDS = 6
SCORED_SUPPLIES = (0.55, 0.45)
# The specification's bound at points a fit never saw, in % and ps
SCORE_PCT, SCORE_PS = 5.0, 2.0
ALPHA_BOUND_V = 0.010
CHECK_TARGETS = (0.95, 0.9)
SCAN_STEP = 0.001
DEFAULT_FLOPS = (1, 1000, 1000000)
DEFAULT_TARGET = 0.99

MONTE_CARLO, GAUSSIAN, LOGNORMAL, ALPHA = "monte carlo", "gaussian tail", "log-normal tail", "alpha-power"
UNKNOWN = "unknown"
ESTIMATES = (MONTE_CARLO, GAUSSIAN, LOGNORMAL, ALPHA)
# Model estimates and their columns in estimates.csv
MODELS = {GAUSSIAN: "gaussian", LOGNORMAL: "lognormal", ALPHA: "alpha_power"}
TAILS = (GAUSSIAN, LOGNORMAL)
MISS_KEYS = {GAUSSIAN: "gaussian-tail", LOGNORMAL: "lognormal-tail", ALPHA: "alpha-power"}
FOOTER = distributions.FOOTER
N_NOTE = ("N counts flops here. In the SOTB ring-oscillator study the exponent counts whole 1001-stage ring "
          "oscillators, so its N = 10 stands for a circuit of about 10k gates.")


def supply_key(supply):
    return round(supply, 6)


def same_period(first, second):
    """Whether two periods agree to the 9 digits that the files keep."""
    return abs(first - second) <= 1e-8 * max(abs(first), abs(second))


# Fine supplies


def transition(counts):
    """Supplies (low, high) that bound the failure transition of one period, from {supply: (n, failing)}."""
    ordered = sorted(counts)
    high = ordered[-1]
    for supply in reversed(ordered):
        if counts[supply][1] != 0:
            break
        high = supply
    below = [supply for supply in ordered if supply < high and counts[supply][1] == counts[supply][0]]
    low = max(below) if below else ordered[0]
    return low, high


def fine_supplies(counts, step=FINE_STEP):
    """Supplies on a grid of `step` to add across one period's transition, one at the middle of each gap.

    Nothing is added once three supplies there have 0 < failing < n, or where every gap is one step."""
    low, high = transition(counts)
    inside = [supply for supply in counts if low <= supply <= high]
    if sum(1 for supply in inside if 0 < counts[supply][1] < counts[supply][0]) >= MIN_TRANSITION:
        return []
    added = []
    ordered = sorted(inside)
    for below, above in zip(ordered, ordered[1:]):
        low_step, high_step = round(below / step), round(above / step)
        if high_step - low_step < 2:
            continue
        added.append(supply_key((low_step + high_step) // 2 * step))
    return added


def sweep_shape(rows, cell):
    """Mismatch sample count and base seed of one cell's rows, which must be the same at every supply."""
    counts, bases = {}, set()
    for row in rows:
        if row["cell"] != cell or row["sample"] == NOMINAL or row["edge"] != "rise":
            continue
        counts[supply_key(row["supply_v"])] = counts.get(supply_key(row["supply_v"]), 0) + 1
        bases.add(row["seed"] - int(row["sample"]) - distributions.SEED_STRIDE * distributions.cell_index(cell))
    if not counts:
        raise YieldError(f"{cell} has no Monte Carlo samples; run fivmin mc first")
    if len(set(counts.values())) != 1 or len(bases) != 1:
        raise YieldError(f"{cell}: sample counts {sorted(set(counts.values()))} and base seeds {sorted(bases)} differ "
                         f"between supplies")
    return next(iter(counts.values())), bases.pop()


def period_counts(rows, cell, period):
    """{supply: (n, failed or unknown)} of one cell at one period."""
    counts = yieldmodel.failure_counts([row for row in rows if row["cell"] == cell], period)
    return {supply: (entry["n"], entry["k"] + entry["u"]) for (_, supply), entry in counts.items()}


def add_fine_supplies(pool, kit, cell, rows, periods, out, unit):
    """Run Monte Carlo at added supplies, with the same seeds, until every period's transition is resolved."""
    count, seed = sweep_shape(rows, cell.name)
    for round_number in range(1, MAX_ROUNDS + 2):
        wanted = set()
        for period in periods:
            wanted |= set(fine_supplies(period_counts(rows, cell.name, period / unit[1])))
        present = {supply_key(row["supply_v"]) for row in rows if row["cell"] == cell.name}
        wanted = sorted(wanted - present, reverse=True)
        if not wanted:
            return rows
        if round_number > MAX_ROUNDS:
            break
        pool.say(f"vddmin: round {round_number} adds {', '.join(f'{supply:.2f}' for supply in wanted)} V "
                 f"across the failure transitions")
        rows, _, _ = distributions.sweep(pool, kit, [cell], wanted, count, seed, periods, out)
    raise YieldError(f"the failure transitions still have gaps after {MAX_ROUNDS} rounds of added supplies")


# Alpha-power fits


def fit_laws(table, cell, sweep=distributions.SUPPLIES, scored=SCORED_SUPPLIES):
    """Per edge, the law fitted to the mean settle time and to the mean delay over the sweep less the scored supplies,
    with the threshold sigma from the highest supply and the error at each scored supply. A supply where no
    sample settled has no mean and is left out of the fit."""
    entries = {(supply_key(entry["supply_v"]), entry["edge"]): entry for entry in table if entry["cell"] == cell}
    present = sorted({supply for supply, _ in entries if any(abs(supply - value) < 1e-6 for value in sweep)})
    fitted = [supply for supply in present if all(abs(supply - value) > 1e-6 for value in scored)]
    missing = [value for value in scored if supply_key(value) not in present]
    if missing:
        raise YieldError(f"{cell}: no statistics at the scored supplies {missing}")
    fits = {}
    for edge in yieldmodel.EDGES:
        for figure, column, spread_column in (("settle", "settle_mean", "settle_sigma"), ("delay", "mean", "sigma")):
            used = [supply for supply in fitted if entries[(supply, edge)][column] is not None]
            law = alphapower.fit(used, [entries[(supply, edge)][column] for supply in used])
            top = entries[(used[-1], edge)]
            if top[spread_column] is None:
                raise YieldError(f"{cell} {edge}: no {figure} sigma at the highest fitted supply {used[-1]:g} V")
            sigma = alphapower.threshold_sigma(law, used[-1], top[spread_column] / top[column])
            scores = {}
            for value in scored:
                measured = entries[(supply_key(value), edge)][column]
                if measured is None:
                    raise YieldError(f"{cell} {edge}: no mean {figure} at the scored supply {value:g} V")
                scores[value] = (float(law.delay(value) / measured - 1.0), measured)
            fits[(edge, figure)] = {"law": law, "sigma": sigma, "scores": scores,
                                    "left_out": [supply for supply in fitted if supply not in used]}
    return fits


FIT_COLUMNS = ("cell", "edge", "figure", "log_k", "threshold_v", "alpha", "log_k_error", "threshold_error_v",
               "alpha_error", "threshold_sigma_v", "paper_alpha", "fitted_supplies", "scored")


def write_fits(path, cell, fits):
    records = []
    for (edge, figure), item in fits.items():
        law = item["law"]
        records.append([cell, edge, figure, law.log_k, law.threshold, law.alpha, law.log_k_error, law.threshold_error,
                        law.alpha_error, item["sigma"], alphapower.PAPER_ALPHA,
                        " ".join(f"{value:g}" for value in law.supplies),
                        " ".join(f"{value:g}:{error:+.6f}" for value, (error, _) in item["scores"].items())])
    return write_csv(path, FIT_COLUMNS, records, f"{FOOTER} {len(records)}\n")


def read_counted_table(path, columns, what):
    try:
        return read_csv(path, columns, what, distributions.read_counted(path, what))
    except distributions.MonteCarloError as error:
        raise YieldError(str(error)) from None


def parse_float(text, where, allow_empty=False):
    try:
        value = parse_number(text, float, where)
    except distributions.MonteCarloError as error:
        raise YieldError(str(error)) from None
    if value is None and not allow_empty:
        raise YieldError(f"{where}: a number is missing")
    return value


def read_fit_rows(path):
    """Every row of alphapower.csv with its numbers, supplies and scores; a missing or garbled file is an error."""
    rows, seen = [], set()
    for where, fields in read_counted_table(path, FIT_COLUMNS, "alpha-power fit"):
        row = dict(zip(FIT_COLUMNS, fields))
        if row["edge"] not in yieldmodel.EDGES or row["figure"] not in ("settle", "delay"):
            raise YieldError(f"{where}: unknown edge or figure")
        for name in ("log_k", "threshold_v", "alpha", "threshold_sigma_v", "paper_alpha"):
            row[name] = parse_float(row[name], where)
        # A fit without a finite covariance writes its standard errors as nan
        for name in ("log_k_error", "threshold_error_v", "alpha_error"):
            row[name] = None if row[name] == "nan" else parse_float(row[name], where, allow_empty=True)
        if not row["alpha"] > 0 or not row["threshold_sigma_v"] > 0:
            raise YieldError(f"{where}: alpha and threshold sigma must be positive")
        try:
            row["fitted_supplies"] = tuple(float(value) for value in row["fitted_supplies"].split())
            row["scored"] = {float(value): float(error) for value, error in
                             (item.split(":") for item in row["scored"].split())}
        except ValueError:
            raise YieldError(f"{where}: garbled fitted supplies or scores") from None
        key = (row["cell"], row["edge"], row["figure"])
        if key in seen:
            raise YieldError(f"{where}: a second {row['edge']} {row['figure']} fit of {row['cell']}")
        seen.add(key)
        rows.append(row)
    return rows


def read_fits(path):
    """{(cell, edge): (law, threshold sigma)} of the settle-time fits; a missing or garbled file is an error."""
    return settle_laws(read_fit_rows(path), path)


def settle_laws(rows, path):
    """{(cell, edge): (law, threshold sigma)} of the settle-time fits among the rows of `path`."""
    laws, seen = {}, set()
    for row in rows:
        seen.add((row["cell"], row["edge"], row["figure"]))
        if row["figure"] == "settle":
            law = alphapower.Fit(row["log_k"], row["threshold_v"], row["alpha"], 0.0, 0.0, 0.0, row["fitted_supplies"])
            laws[(row["cell"], row["edge"])] = (law, row["threshold_sigma_v"])
    for cell in {key[0] for key in seen}:
        lacking = [edge for edge in yieldmodel.EDGES if (cell, edge) not in laws]
        if lacking:
            raise YieldError(f"{path}: no settle-time fit of {cell} for the {' and '.join(lacking)} edge")
    if not laws:
        raise YieldError(f"{path}: no fits")
    return laws


# Estimates per supply and period


ESTIMATE_COLUMNS = ("cell", "period_ns", "supply_v", "added", "samples", "failed", "unknown", "ratio_low",
                    "ratio_high", "interval_low", "interval_high", "gaussian", "gaussian_log10", "gaussian_inside",
                    "lognormal", "lognormal_log10", "lognormal_inside", "alpha_power", "alpha_power_log10", "nominal",
                    "nominal_settle")


def _verdict(value):
    return "unknown" if value is None else ("fail" if value else "pass")


def nominal_settles(rows, cell):
    """{supply: the later settle time of the nominal sample's two edges}, None where an edge has none."""
    found = {}
    for row in rows:
        if row["cell"] != cell or row["sample"] != NOMINAL:
            continue
        settle = row["settle"] if row["outcome"] in distributions.MEASURED else None
        key = supply_key(row["supply_v"])
        found[key] = None if settle is None or found.get(key, 0.0) is None else max(found.get(key, 0.0), settle)
    return found


def log_settles(rows, cell):
    """{(supply, edge): (m, s)}, the mean and sigma of the log settle time over the samples that statistics()
    measures; m or s is None where fewer than one or two samples settled."""
    groups = {}
    for row in rows:
        if row["cell"] != cell or row["sample"] == NOMINAL:
            continue
        group = groups.setdefault((supply_key(row["supply_v"]), row["edge"]), [])
        if row["outcome"] in distributions.MEASURED and row["delay"] is not None and row["settle"] is not None:
            if not row["settle"] > 0:
                raise YieldError(f"{cell} sample {row['sample']} at {row['supply_v']:g} V: settle time "
                                 f"{row['settle']!r} has no logarithm")
            group.append(math.log(row["settle"]))
    return {key: (float(np.mean(logs)) if logs else None, float(np.std(logs, ddof=1)) if len(logs) > 1 else None)
            for key, logs in groups.items()}


def _tail(log_ratio):
    """A tail as the files keep it and its log10, or two None."""
    if log_ratio is None:
        return None, None
    return as_stored(math.exp(log_ratio)), log_ratio / math.log(10)


def as_stored(value):
    """A number as the files keep it, to 9 digits, so that a flag computed here holds for the values read back."""
    return None if value is None else float(f"{value:.9g}")


def inside(value, low, high):
    return value is not None and low <= value <= high


def estimates(rows, table, laws, cell, periods, sweep=distributions.SUPPLIES):
    """One record per period and supply: the counts with their interval and the three model estimates. Where fewer
    than two samples settled on an edge, a tail has no mean or sigma and stays empty."""
    entries = {(supply_key(entry["supply_v"]), entry["edge"]): entry for entry in table if entry["cell"] == cell}
    logs = log_settles(rows, cell)
    settles = nominal_settles(rows, cell)
    records = []
    for period in periods:
        counts = yieldmodel.failure_counts([row for row in rows if row["cell"] == cell], period)
        for (_, supply), entry in sorted(counts.items(), key=lambda item: -item[0][1]):
            n, k, u = entry["n"], entry["k"], entry["u"]
            low = as_stored(yieldmodel.clopper_pearson(k, n)[0])
            high = as_stored(yieldmodel.clopper_pearson(k + u, n)[1])
            edges = {edge: (entries[(supply, edge)]["settle_mean"], entries[(supply, edge)]["settle_sigma"])
                     for edge in yieldmodel.EDGES}
            gaussian = None
            if all(value is not None for pair in edges.values() for value in pair):
                gaussian = yieldmodel.gaussian_log_ratio(edges, period)
            moments = {edge: logs.get((supply, edge), (None, None)) for edge in yieldmodel.EDGES}
            lognormal = None
            if all(value is not None for pair in moments.values() for value in pair):
                lognormal = yieldmodel.lognormal_log_ratio(moments, period)
            alpha = alphapower.log_ratio([laws[(cell, edge)] for edge in yieldmodel.EDGES], period, supply)
            ratio, log10 = _tail(gaussian)
            log_ratio, log_log10 = _tail(lognormal)
            records.append({
                "cell": cell, "period_ns": period, "supply_v": supply,
                "added": all(abs(supply - value) > 1e-6 for value in sweep),
                "samples": n, "failed": k, "unknown": u, "ratio_low": k / n, "ratio_high": (k + u) / n,
                "interval_low": low, "interval_high": high,
                "gaussian": ratio, "gaussian_log10": log10, "gaussian_inside": inside(ratio, low, high),
                "lognormal": log_ratio, "lognormal_log10": log_log10,
                "lognormal_inside": inside(log_ratio, low, high),
                "alpha_power": math.exp(alpha), "alpha_power_log10": alpha / math.log(10),
                "nominal": _verdict(entry["nominal"]), "nominal_settle": settles.get(supply),
            })
    return records


def write_estimates(path, records):
    text = {True: "yes", False: "no"}
    rows = [[text.get(record[name], record[name]) if isinstance(record[name], bool) else record[name]
             for name in ESTIMATE_COLUMNS] for record in records]
    return write_csv(path, ESTIMATE_COLUMNS, rows, f"{FOOTER} {len(rows)}\n")


def stored_agrees(stored, value):
    return abs(stored - value) <= 1e-8 * max(abs(value), 1e-300)


def check_log10(where, ratio, log10):
    """Stop unless a ratio and its log10 agree; both are kept to 9 digits, so they are compared on the log scale."""
    if ratio is not None and log10 > -300 and (ratio <= 0.0 or abs(math.log10(ratio) - log10)
                                               > 1e-8 * max(1.0, abs(log10))):
        raise YieldError(f"{where}: ratio {ratio!r} is not 10 to the {log10!r}")


def read_estimates(path):
    """Records of estimates.csv; a missing, cut or garbled file is an error, and so is a row whose ratios,
    interval or flags do not follow from its counts and values."""
    records, seen = [], set()
    for where, fields in read_counted_table(path, ESTIMATE_COLUMNS, "estimates"):
        record = dict(zip(ESTIMATE_COLUMNS, fields))
        for name in ("period_ns", "supply_v", "ratio_low", "ratio_high", "interval_low", "interval_high",
                     "alpha_power", "alpha_power_log10"):
            record[name] = parse_float(record[name], where)
        for name in ("gaussian", "gaussian_log10", "lognormal", "lognormal_log10", "nominal_settle"):
            record[name] = parse_float(record[name], where, allow_empty=True)
        for name in ("samples", "failed", "unknown"):
            try:
                record[name] = int(record[name])
            except ValueError:
                raise YieldError(f"{where}: {name} {record[name]!r} is not a whole number") from None
        for name in ("added", "gaussian_inside", "lognormal_inside"):
            if record[name] not in ("yes", "no"):
                raise YieldError(f"{where}: {name} {record[name]!r} is neither yes nor no")
            record[name] = record[name] == "yes"
        if record["nominal"] not in ("pass", "fail", "unknown"):
            raise YieldError(f"{where}: nominal verdict {record['nominal']!r} is unknown")

        # Counts, ratios and interval
        n, k, u = record["samples"], record["failed"], record["unknown"]
        if not (n >= 1 and k >= 0 and u >= 0 and k + u <= n):
            raise YieldError(f"{where}: counts {k} failed and {u} unknown of {n} do not fit")
        ratios = [record[name] for name in ("ratio_low", "ratio_high", "alpha_power", "gaussian", "lognormal")
                  if record[name] is not None]
        if any(not 0 <= ratio <= 1 for ratio in ratios) or record["alpha_power_log10"] > 0 \
                or (record["gaussian_log10"] or 0.0) > 0 or (record["lognormal_log10"] or 0.0) > 0:
            raise YieldError(f"{where}: a ratio lies outside 0 to 1")
        interval = (yieldmodel.clopper_pearson(k, n)[0], yieldmodel.clopper_pearson(k + u, n)[1])
        if not (stored_agrees(record["ratio_low"], k / n) and stored_agrees(record["ratio_high"], (k + u) / n)
                and stored_agrees(record["interval_low"], interval[0])
                and stored_agrees(record["interval_high"], interval[1])):
            raise YieldError(f"{where}: ratios or interval do not follow from {k} failed and {u} unknown of {n}")

        # Model values and flags
        for name in ("gaussian", "lognormal"):
            if (record[name] is None) != (record[f"{name}_log10"] is None):
                raise YieldError(f"{where}: the {name} ratio and its logarithm disagree")
        for ratio, log10 in ((record["gaussian"], record["gaussian_log10"]),
                             (record["lognormal"], record["lognormal_log10"]),
                             (record["alpha_power"], record["alpha_power_log10"])):
            check_log10(where, ratio, log10)
        for name in ("gaussian", "lognormal"):
            if record[f"{name}_inside"] != inside(record[name], record["interval_low"], record["interval_high"]):
                raise YieldError(f"{where}: {name}_inside does not match the ratio and the interval")
        key = (record["cell"], record["period_ns"], record["supply_v"])
        if key in seen:
            raise YieldError(f"{where}: a second row of {key[0]} at {key[1]:g} and {key[2]:g} V")
        seen.add(key)
        records.append(record)
    if not records:
        raise YieldError(f"{path}: no estimates")
    return records


# VDDmin


def nominal_vddmin(records):
    """Lowest supply, walking down, at which the nominal flop settles within the period; the log of its
    settle time is interpolated linearly in supply where both neighbours were measured."""
    ordered = sorted(records, key=lambda record: -record["supply_v"])
    for record in ordered:
        if record["nominal"] == "unknown":
            return UNKNOWN, record["supply_v"]
        if record["nominal"] == "fail":
            break
    if ordered[0]["nominal"] != "pass":
        return NOT_MET, ordered[0]["supply_v"]
    for above, below in zip(ordered, ordered[1:]):
        if below["nominal"] == "pass":
            continue
        if above["nominal_settle"] and below["nominal_settle"]:
            return VALUE, yieldmodel.crossing((below["supply_v"], math.log(below["nominal_settle"])),
                                              (above["supply_v"], math.log(above["nominal_settle"])),
                                              math.log(above["period_ns"]))
        return VALUE, above["supply_v"]
    return BOUND, ordered[-1]["supply_v"]


def vddmin(records, laws, cell, period, flops, target):
    """{estimate: (kind, supply)} for one cell, period, flop count and target yield."""
    chosen = [record for record in records if record["cell"] == cell and same_period(record["period_ns"], period)]
    if not chosen:
        raise YieldError(f"no estimates for {cell} at a period of {period:g}")
    needed = yieldmodel.allowed_ratio(target, flops)
    counts = {record["supply_v"]: (record["samples"], record["failed"], record["unknown"]) for record in chosen}
    found = {MONTE_CARLO: yieldmodel.monte_carlo_vddmin(counts, needed)}

    # A supply where a tail has no value counts as failing there
    for estimate in TAILS:
        column = f"{MODELS[estimate]}_log10"
        points = [(record["supply_v"], 0.0 if record[column] is None else record[column] * math.log(10))
                  for record in chosen]
        finite = {supply_key(supply) for supply, value in points if math.isfinite(yieldmodel.probit_of_log(value))}
        found[estimate] = yieldmodel.lowest_supply(points, needed,
                                                   lambda supply, finite=finite: supply_key(supply) in finite)

    # Scan the fitted law on a 1 mV grid over the sampled supplies
    edges = [laws[(cell, edge)] for edge in yieldmodel.EDGES]
    top, bottom = max(counts), min(counts)
    grid = np.round(np.arange(top, bottom - SCAN_STEP / 2, -SCAN_STEP), 6)
    scan = [(float(supply), float(value)) for supply, value in zip(grid, alphapower.log_ratio(edges, period, grid))]
    # The probit of a log ratio is finite exactly where the ratio lies strictly between 0 and 1
    finite = {supply_key(supply) for supply, value in scan if -math.inf < value < 0.0}
    found[ALPHA] = yieldmodel.lowest_supply(scan, needed, lambda supply: supply_key(supply) in finite)
    return found


def ratio_text(log10):
    """A ratio for print from its log10, which keeps tails below float range."""
    if log10 is None:
        return "none"
    return "below 1e-300" if log10 < -300 else f"{10 ** log10:.3g}"


def describe(kind, supply, samples="n"):
    if kind == UNKNOWN:
        return f"unknown, because ngspice failed at {supply:.2f} V"
    if kind == VALUE:
        return f"{supply:.3f} V"
    if kind == BOUND:
        return f"{supply:.2f} V or lower"
    if kind == UNRESOLVED:
        return f"not resolved with {samples} samples"
    return f"not met at {supply:.2f} V"


VDDMIN_COLUMNS = ("cell", "period_ns", "flops", "target", "allowed_ratio", "estimate", "kind", "vddmin_v", "text")


def vddmin_table(records, laws, cell, periods, flops_list, target):
    table = []
    samples = max(record["samples"] for record in records if record["cell"] == cell)
    for period in periods:
        for flops in flops_list:
            found = vddmin(records, laws, cell, period, flops, target)
            for estimate in ESTIMATES:
                kind, supply = found[estimate]
                table.append({"cell": cell, "period_ns": period, "flops": flops, "target": target,
                              "allowed_ratio": yieldmodel.allowed_ratio(target, flops), "estimate": estimate,
                              "kind": kind, "vddmin_v": supply, "text": describe(kind, supply, samples)})
    return table


def write_vddmin(path, table):
    return write_csv(path, VDDMIN_COLUMNS, [[entry[name] for name in VDDMIN_COLUMNS] for entry in table],
                     f"{FOOTER} {len(table)}\n")


# Method checks


def gaussian_misses(records, column="gaussian"):
    """Every supply and period where a tail (the Gaussian one by default) lies outside the Monte Carlo interval
    or has no value."""
    misses = []
    for record in records:
        if record[f"{column}_inside"]:
            continue
        value = record[column]
        if value is None:
            misses.append({**record, "side": "none", "edge": None, "distance": math.inf, "value": None})
            continue
        side = "below" if value < record["interval_low"] else "above"
        edge = record["interval_low"] if side == "below" else record["interval_high"]
        # Distance in decades, so that a tail of 1e-9 against a limit of 0.01 ranks above 0.5 against 0.3
        distance = math.inf if value == 0.0 else abs(math.log10(value / edge))
        misses.append({**record, "side": side, "edge": edge, "distance": distance, "value": value})
    return misses


def judge_alpha(monte_carlo, alpha, nominal, bound=ALPHA_BOUND_V):
    """Check of one alpha-power VDDmin: within the bound of the Monte Carlo one, and the bound smaller than the
    shift that mismatch causes (Monte Carlo VDDmin less the nominal flop's). Each argument is (kind, supply)."""
    check = {"monte_carlo": monte_carlo[1], "alpha_power": alpha[1], "nominal": nominal[1], "error_v": None,
             "shift_v": None, "passed": False}
    if monte_carlo[0] != VALUE or alpha[0] != VALUE or nominal[0] != VALUE:
        check["reason"] = (f"not compared: Monte Carlo {describe(*monte_carlo)}, alpha-power {describe(*alpha)}, "
                           f"nominal flop {describe(*nominal)}")
        return check
    check["error_v"], check["shift_v"] = alpha[1] - monte_carlo[1], monte_carlo[1] - nominal[1]
    close = abs(check["error_v"]) <= bound
    telling = abs(check["shift_v"]) > bound
    check["passed"] = close and telling
    reasons = []
    if not close:
        reasons.append(f"{1000 * check['error_v']:+.1f} mV from Monte Carlo, bound {1000 * bound:.0f} mV")
    if not telling:
        reasons.append(f"mismatch shift {1000 * check['shift_v']:+.1f} mV is not larger than the bound")
    check["reason"] = "; ".join(reasons)
    return check


def alpha_checks(records, laws, cell, periods, targets=CHECK_TARGETS):
    """judge_alpha at one flop and each target, for every period."""
    checks = []
    for period in periods:
        chosen = [record for record in records if record["cell"] == cell and same_period(record["period_ns"], period)]
        nominal = nominal_vddmin(chosen)
        for target in targets:
            found = vddmin(records, laws, cell, period, 1, target)
            check = judge_alpha(found[MONTE_CARLO], found[ALPHA], nominal)
            checks.append({"cell": cell, "period_ns": period, "target": target, "gaussian": found[GAUSSIAN][1],
                           **check})
    return checks


CHECK_COLUMNS = ("cell", "period_ns", "target", "monte_carlo", "alpha_power", "nominal", "error_v", "shift_v",
                 "passed", "reason", "gaussian")


def write_checks(path, checks):
    return write_csv(path, CHECK_COLUMNS, [[check[name] if name != "passed" else ("yes" if check[name] else "no")
                                            for name in CHECK_COLUMNS] for check in checks],
                     f"{FOOTER} {len(checks)}\n")


def score_misses(cell, fits):
    """Scored supplies where a fitted law misses the measured mean by more than 5 % or 2 ps."""
    misses = []
    for (edge, figure), item in fits.items():
        for value, (error, measured) in item["scores"].items():
            bound = max(SCORE_PCT / 100.0, SCORE_PS * 1e-3 / measured)
            if abs(error) > bound:
                misses.append({"cell": cell, "edge": edge, "figure": figure, "supply_v": value, "error": error,
                               "bound": bound})
    return sorted(misses, key=lambda miss: -abs(miss["error"]))


def miss_lines(cell, gaussian, alpha, scores=(), lognormal=()):
    """The printed list of misses, one line each, each kind worst first."""
    lines = []
    for estimate, found in ((GAUSSIAN, gaussian), (LOGNORMAL, lognormal)):
        for miss in sorted(found, key=lambda miss: -miss["distance"]):
            where = f"estimate:{MISS_KEYS[estimate]}:{cell} at {miss['supply_v']:.2f} V, {miss['period_ns']:g} ns: "
            counts = f"({miss['failed']} failed, {miss['unknown']} unknown of {miss['samples']})"
            if miss["value"] is None:
                what = "settle-time" if estimate == GAUSSIAN else "log settle-time"
                lines.append(where + f"no value, because an edge has no {what} mean and sigma {counts}")
                continue
            lines.append(where + f"{miss['value']:.3g} {miss['side']} the Monte Carlo interval "
                         f"{miss['interval_low']:.3g} to {miss['interval_high']:.3g} {counts}")
    for check in alpha:
        if not check["passed"]:
            lines.append(f"estimate:alpha-power:{cell} at {check['period_ns']:g} ns, one flop at "
                         f"{100 * check['target']:g} %: {check['reason']}")
    for miss in scores:
        lines.append(f"estimate:alpha-power-fit:{cell} Q {miss['edge']} mean {miss['figure']} at "
                     f"{miss['supply_v']:g} V, a supply the fit did not see: {100 * miss['error']:+.2f} %, bound "
                     f"{100 * miss['bound']:.2f} %")
    return lines


# Plot


def period_panels(periods):
    """pyplot and a figure with one panel per period, two across, the spare panel hidden."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = min(2, len(periods))
    rows = math.ceil(len(periods) / columns)
    figure, axes = plt.subplots(rows, columns, figsize=(4.8 * columns, 3.6 * rows), squeeze=False)
    for axis in axes.flat[len(periods):]:
        axis.set_visible(False)
    return plt, figure, list(axes.flat[:len(periods)])


def plot(path, records, laws, cell, periods, unit, deep=()):
    """Failure ratio against supply per period: the Monte Carlo interval band and counts, the three model
    estimates, and the intervals of the tail check where it ran."""
    floor = 1e-6
    plt, figure, axes = period_panels(periods)
    for axis, period in zip(axes, periods):
        chosen = sorted((record for record in records if record["cell"] == cell
                         and same_period(record["period_ns"], period)), key=lambda record: record["supply_v"])
        supplies = [record["supply_v"] for record in chosen]
        low, high = vddmin_window(chosen)
        axis.fill_between(supplies, [max(record["interval_low"], floor) for record in chosen],
                          [record["interval_high"] for record in chosen], color="tab:blue", alpha=0.2,
                          label="Monte Carlo 95 % interval")
        failing = [record for record in chosen if record["failed"] + record["unknown"] > 0]
        axis.plot([record["supply_v"] for record in failing], [record["ratio_high"] for record in failing], "o",
                  color="tab:blue", markersize=4, label="Monte Carlo k/n (k > 0)")
        axis.plot(supplies, [np.nan if record["gaussian"] is None else max(record["gaussian"], floor)
                             for record in chosen], "-", marker=".",
                  color="tab:orange", label="Gaussian tail")
        axis.plot(supplies, [np.nan if record["lognormal"] is None else max(record["lognormal"], floor)
                             for record in chosen], "-", marker=".",
                  color="tab:red", label="log-normal tail")
        checked = [row for row in deep if row["cell"] == cell and row["compared"]
                   and same_period(row["period_ns"], period)]
        if checked:
            # A zero count has no point, so the bar alone shows its interval
            axis.vlines([row["supply_v"] for row in checked], [max(row["interval_low"], floor) for row in checked],
                        [row["interval_high"] for row in checked], color="black", linewidth=2,
                        label=f"tail check 95 % interval, {checked[0]['samples']} samples, where compared")
            counted = [row for row in checked if row["failed"] + row["unknown"] > 0]
            axis.plot([row["supply_v"] for row in counted],
                      [(row["failed"] + row["unknown"]) / row["samples"] for row in counted], "s", color="black",
                      markersize=3)
        dense = np.linspace(low, high, 300)
        edges = [laws[(cell, edge)] for edge in yieldmodel.EDGES]
        axis.plot(dense, [max(math.exp(alphapower.log_ratio(edges, period, value)), floor) for value in dense], "--",
                  color="tab:green", label="alpha-power law")
        axis.set_yscale("log")
        axis.set_ylim(floor, 1.5)
        axis.set_xlim(low, high)
        axis.set_title(f"T = {period:g} {unit}", fontsize=9)
        axis.set_xlabel("supply (V)")
        axis.set_ylabel("failure ratio Y")
        axis.grid(True, which="major", alpha=0.3)
    # Gather every panel's entries, because the tail check shows only in some
    handles = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            handles.setdefault(label, handle)
    axes[0].legend(handles.values(), handles.keys(), loc="upper right", fontsize=7)
    figure.suptitle(f"{cell}: failure ratio of one flop", fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": "fivmin vddmin", "Description": "generated by fivmin vddmin"})
    plt.close(figure)
    return Path(path)


def vddmin_window(records, margin=0.05):
    """Supplies to plot: the failure transition with a margin each side, within the sampled supplies."""
    counts = {record["supply_v"]: (record["samples"], record["failed"] + record["unknown"]) for record in records}
    low, high = transition(counts)
    return max(min(counts), low - margin), min(max(counts), high + margin)


# Whole run


def run(pool, kit, cell, periods, flops_list, target, build):
    """Added supplies, estimates, fits, VDDmin and method checks of one cell; returns the miss lines."""
    unit = distributions.time_unit(kit.header)
    mc_out, out = Path(build) / "mc", Path(build) / "yield"
    samples_path = mc_out / "samples.csv"
    if not samples_path.exists():
        raise YieldError(f"{samples_path}: no such file; run fivmin mc first")
    rows = distributions.read_samples(samples_path, unit[0])
    scaled = [period / unit[1] for period in periods]
    for period in scaled:
        period_counts(rows, cell.name, period)

    rows = add_fine_supplies(pool, kit, cell, rows, periods, mc_out, unit)
    table = distributions.statistics(rows)
    fits = fit_laws(table, cell.name)
    fits_path = write_fits(out / "alphapower.csv", cell.name, fits)
    laws = read_fits(fits_path)
    estimates_path = write_estimates(out / "estimates.csv", estimates(rows, table, laws, cell.name, scaled))
    records = read_estimates(estimates_path)

    entries = vddmin_table(records, laws, cell.name, scaled, flops_list, target)
    write_vddmin(out / "vddmin.csv", entries)
    checks = alpha_checks(records, laws, cell.name, scaled)
    write_checks(out / "checks.csv", checks)
    misses = miss_lines(cell.name, gaussian_misses(records), checks, score_misses(cell.name, fits),
                        gaussian_misses(records, "lognormal"))
    (out / "misses.txt").write_text("".join(f"{line}\n" for line in misses))
    plot(out / f"{cell.name}_failure_ratio.png", records, laws, cell.name, scaled, unit[0])
    return records, fits, entries, checks, misses
