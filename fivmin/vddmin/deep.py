# Tail check of the estimates
import math
from pathlib import Path

from ..liberty import characterise
from ..montecarlo import distributions
from ..montecarlo.distributions import Sample, write_csv
from ..sim import deck
from . import estimates, yieldmodel
from .estimates import MODELS, TAILS, inside, same_period
from .yieldmodel import YieldError

DEFAULT_SAMPLES = 4000
MIN_SAMPLES = 100
# Sample k must stay below the cell stride of its block
MAX_SAMPLES = 10000
BLOCK_OFFSET = 10_000_000
SUPPLY_STRIDE = 1_000_000
CELL_STRIDE = 10_000
CHECKED_PERIODS = 2
# Above 1 % the deep interval is narrower than the sampling error of an estimate from 100 sweep samples
COMPARED_BELOW = 0.01
SAMPLES_FILE, DEEP_FILE = "deep_samples.csv", "deep.csv"
NAMED, NONE_QUALIFIES, NOT_DISCRIMINATING, SWEEP_ONLY, TIED = (
    "named", "none qualifies", "did not discriminate", "sweep only", "tied")


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, int) or not MIN_SAMPLES <= count <= MAX_SAMPLES:
        raise YieldError(f"--deep-samples {count!r} is outside {MIN_SAMPLES} to {MAX_SAMPLES}")
    return count


def deep_seed(base, index, cell, k):
    """Seed of deep sample k of a cell at the deep supply of this index, in a block that no sweep sample uses."""
    if not 0 <= index < BLOCK_OFFSET // SUPPLY_STRIDE or not 0 <= k < CELL_STRIDE:
        raise YieldError(f"deep supply index {index} or sample {k} lies outside its seed block")
    return base + BLOCK_OFFSET + SUPPLY_STRIDE * index + CELL_STRIDE * distributions.cell_index(cell) + k


# Deep supplies


def deep_supplies(counts, checked=CHECKED_PERIODS):
    """The supplies to check, from {period: {supply: (n, failing)}} of the sweep.

    For each of the `checked` longest periods with a failure at the lowest supply, the lowest supply above its
    transition with no failure. Returns ([{"supply", "index", "periods"}], {period: reason not checked});
    a supply that two periods choose is run once, with the index of the longer."""
    chosen, unchecked = [], {}
    for period in sorted(counts, reverse=True):
        by_supply = counts[period]
        if not by_supply:
            raise YieldError(f"no sweep supply at {period:g}")
        lowest = min(by_supply)
        if by_supply[lowest][1] == 0:
            unchecked[period] = f"no sweep failure at the lowest supply, {lowest:.2f} V, so no transition to check"
            continue
        _, high = estimates.transition(by_supply)
        if by_supply[high][1] != 0:
            unchecked[period] = f"a sweep failure at the highest supply, {high:.2f} V, so no clean supply above"
            continue
        if sum(len(item["periods"]) for item in chosen) >= checked:
            continue
        same = [item for item in chosen if abs(item["supply"] - high) < 1e-9]
        if same:
            same[0]["periods"].append(period)
        else:
            chosen.append({"supply": high, "index": len(chosen), "periods": [period]})
    return chosen, unchecked


def counts_from_records(records, cell):
    """{period: {supply: (n, failed + unknown)}} of one cell from its estimates records."""
    counts = {}
    for record in records:
        if record["cell"] == cell:
            counts.setdefault(record["period_ns"], {})[estimates.supply_key(record["supply_v"])] = (
                record["samples"], record["failed"] + record["unknown"])
    return counts


# Samples


def run_samples(pool, kit, cell, chosen, count, base, periods, unit):
    """Rows of `count` deep samples at each chosen supply, watched for the longest period after each capture."""
    window = max(periods)
    rows = []
    for item in chosen:
        corner = deck.Corner(item["supply"], kit.header.nom_temperature)
        timebase = characterise.timebase(pool, kit, corner)
        samples = [Sample(k, deep_seed(base, item["index"], cell.name, k)) for k in range(count)]
        pool.say(f"tail check {cell.name} {corner.name}: {count} samples, seeds {samples[0].seed} to "
                 f"{samples[-1].seed}, window {window / unit[1]:.4g} {unit[0]} after each capture")
        jobs = [distributions.sample_job(kit, cell, corner, timebase, window, sample, window) for sample in samples]
        results = pool.run(jobs, title=f"{cell.name} tail check {corner.name}")
        for sample, result in zip(samples, results):
            rows += distributions.sample_rows(cell, corner, sample, window, 0, result, unit)
    return rows


def cpu_seconds(rows):
    """{supply: ngspice CPU s of its deep samples}, one figure a sample from its rise row."""
    found = {}
    for row in rows:
        if row["edge"] == distributions.RISE:
            key = estimates.supply_key(row["supply_v"])
            found[key] = found.get(key, 0.0) + (row["cpu_s"] or 0.0)
    return found


# Comparison


def deep_rows(samples, records, cell, chosen, periods):
    """One row per deep supply and period: the deep counts and interval, whether they are compared, and each
    model's Y at that supply from the sweep's estimates."""
    by_key = {}
    for record in records:
        if record["cell"] == cell:
            by_key[(record["period_ns"], estimates.supply_key(record["supply_v"]))] = record
    cpu = cpu_seconds(samples)
    rows = []
    for period in periods:
        counts = yieldmodel.failure_counts([row for row in samples if row["cell"] == cell], period)
        for item in chosen:
            supply = estimates.supply_key(item["supply"])
            if (cell, supply) not in counts:
                raise YieldError(f"no deep samples of {cell} at {supply:g} V")
            record = next((value for (when, where), value in by_key.items()
                           if where == supply and same_period(when, period)), None)
            if record is None:
                raise YieldError(f"no sweep estimate of {cell} at {supply:g} V and {period:g}")
            entry = counts[(cell, supply)]
            n, k, u = entry["n"], entry["k"], entry["u"]
            row = {"cell": cell, "supply_v": supply, "deep_index": item["index"],
                   "chosen_by": " ".join(f"{value:.9g}" for value in item["periods"]), "period_ns": period,
                   "samples": n, "failed": k, "unknown": u, "ratio_high": (k + u) / n,
                   "interval_low": estimates.as_stored(yieldmodel.clopper_pearson(k, n)[0]),
                   "interval_high": estimates.as_stored(yieldmodel.clopper_pearson(k + u, n)[1]),
                   "compared": (k + u) / n < COMPARED_BELOW, "cpu_s": cpu.get(supply)}
            for name in MODELS.values():
                row[name] = record[name]
                row[f"{name}_log10"] = record[f"{name}_log10"]
            for estimate in TAILS:
                name = MODELS[estimate]
                row[f"{name}_inside"] = inside(row[name], row["interval_low"], row["interval_high"]) \
                    if row["compared"] else None
            rows.append(row)
    return rows


DEEP_COLUMNS = ("cell", "supply_v", "deep_index", "chosen_by", "period_ns", "samples", "failed", "unknown",
                "ratio_high", "interval_low", "interval_high", "compared", "gaussian", "gaussian_log10",
                "gaussian_inside", "lognormal", "lognormal_log10", "lognormal_inside", "alpha_power",
                "alpha_power_log10", "cpu_s")
FLAGS = ("compared", "gaussian_inside", "lognormal_inside")


def write_deep(path, rows):
    text = {True: "yes", False: "no", None: ""}
    table = [[text[row[name]] if name in FLAGS else row[name] for name in DEEP_COLUMNS] for row in rows]
    return write_csv(path, DEEP_COLUMNS, table, f"{distributions.FOOTER} {len(table)}\n")


def read_deep(path):
    """Rows of deep.csv; a missing, cut or garbled file is an error, and so is a row whose ratio, interval or
    flags do not follow from its counts and values."""
    if not Path(path).exists():
        raise YieldError(f"{path}: no such file; run fivmin vddmin --deep first")
    rows, seen = [], set()
    for where, fields in estimates.read_counted_table(path, DEEP_COLUMNS, "tail check"):
        row = dict(zip(DEEP_COLUMNS, fields))
        for name in ("supply_v", "period_ns", "ratio_high", "interval_low", "interval_high", "alpha_power",
                     "alpha_power_log10", "cpu_s"):
            row[name] = estimates.parse_float(row[name], where)
        for name in ("gaussian", "gaussian_log10", "lognormal", "lognormal_log10"):
            row[name] = estimates.parse_float(row[name], where, allow_empty=True)
        for name in ("deep_index", "samples", "failed", "unknown"):
            try:
                row[name] = int(row[name])
            except ValueError:
                raise YieldError(f"{where}: {name} {row[name]!r} is not a whole number") from None
        for name in FLAGS:
            if row[name] not in ("yes", "no", ""):
                raise YieldError(f"{where}: {name} {row[name]!r} is neither yes, no nor empty")
            row[name] = None if row[name] == "" else row[name] == "yes"
        try:
            row["chosen_by"] = tuple(float(value) for value in row["chosen_by"].split())
        except ValueError:
            raise YieldError(f"{where}: garbled periods {row['chosen_by']!r}") from None

        # Counts, ratio and interval
        n, k, u = row["samples"], row["failed"], row["unknown"]
        if not (n >= 1 and k >= 0 and u >= 0 and k + u <= n) or row["deep_index"] < 0 or not row["chosen_by"]:
            raise YieldError(f"{where}: counts {k} failed and {u} unknown of {n}, index or periods do not fit")
        interval = (yieldmodel.clopper_pearson(k, n)[0], yieldmodel.clopper_pearson(k + u, n)[1])
        agrees = estimates.stored_agrees
        if not (agrees(row["ratio_high"], (k + u) / n) and agrees(row["interval_low"], interval[0])
                and agrees(row["interval_high"], interval[1])):
            raise YieldError(f"{where}: ratio or interval do not follow from {k} failed and {u} unknown of {n}")
        if row["compared"] is None or row["compared"] != (row["ratio_high"] < COMPARED_BELOW):
            raise YieldError(f"{where}: compared does not follow from the ratio {row['ratio_high']:g}")

        # Model values and flags
        for name in MODELS.values():
            value, log10 = row[name], row[f"{name}_log10"]
            if (value is None) != (log10 is None) or (value is not None and not 0.0 <= value <= 1.0):
                raise YieldError(f"{where}: the {name} ratio and its logarithm disagree")
            if value is not None and log10 > 0:
                raise YieldError(f"{where}: the {name} log10 {log10!r} is above 0")
            estimates.check_log10(where, value, log10)
        for estimate in TAILS:
            name = MODELS[estimate]
            expected = inside(row[name], row["interval_low"], row["interval_high"]) if row["compared"] else None
            if row[f"{name}_inside"] != expected:
                raise YieldError(f"{where}: {name}_inside does not follow from the ratio, interval and compared")
        key = (row["cell"], row["supply_v"], row["period_ns"])
        if key in seen:
            raise YieldError(f"{where}: a second row of {key[0]} at {key[1]:g} V and {key[2]:g}")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise YieldError(f"{path}: no rows")
    return rows


def match_estimates(rows, records):
    """Stop when a deep row's model values are not those of estimates.csv, as after a new sweep without --deep."""
    for row in rows:
        record = next((value for value in records if value["cell"] == row["cell"]
                       and abs(value["supply_v"] - row["supply_v"]) < 1e-9
                       and same_period(value["period_ns"], row["period_ns"])), None)
        if record is None:
            raise YieldError(f"deep.csv: {row['cell']} at {row['supply_v']:g} V and {row['period_ns']:g} has no "
                             f"estimate; run fivmin vddmin --deep again")
        for name in MODELS.values():
            stored, value = row[name], record[name]
            if (stored is None) != (value is None) or (
                    stored is not None and not estimates.stored_agrees(stored, value)):
                raise YieldError(f"deep.csv: the {name} Y of {row['cell']} at {row['supply_v']:g} V and "
                                 f"{row['period_ns']:g} is not that of estimates.csv; run fivmin vddmin --deep again")


# Verdicts


def deep_misses(rows):
    """Lines of the tails that lie outside a compared deep interval, or have no value there."""
    lines = []
    for row in rows:
        if not row["compared"]:
            continue
        for estimate in TAILS:
            name = MODELS[estimate]
            if row[f"{name}_inside"]:
                continue
            where = (f"estimate:{estimates.MISS_KEYS[estimate]}-deep:{row['cell']} at {row['supply_v']:.2f} V, "
                     f"{row['period_ns']:g} ns: ")
            counts = f"({row['failed']} failed, {row['unknown']} unknown of {row['samples']} deep samples)"
            value = row[name]
            if value is None:
                lines.append(where + f"no value {counts}")
                continue
            side, end, edge = (("below", "lower", row["interval_low"]) if value < row["interval_low"]
                               else ("above", "upper", row["interval_high"]))
            error = "" if value == 0.0 else f", {abs(math.log10(value / edge)):.2f} decades {side} its {end} end"
            lines.append(where + f"{value:.3g} outside the deep interval {row['interval_low']:.3g} to "
                         f"{row['interval_high']:.3g}{error} {counts}")
    return lines


def log_likelihood(rows, name):
    """Binomial log-likelihood of the compared deep counts under one model's Y; unknown samples count as failed."""
    total = 0.0
    for row in rows:
        if not row["compared"]:
            continue
        failing, n = row["failed"] + row["unknown"], row["samples"]
        log10 = row[f"{name}_log10"]
        if log10 is None:
            return -math.inf
        log_y = log10 * math.log(10)
        # 0 ln 0 is 0, so a count of zero under Y = 0 adds nothing
        if failing:
            total += failing * log_y
        # expm1 keeps ln(1 - Y) finite where Y lies within 1e-16 of 1
        if n - failing:
            total += (n - failing) * (math.log(-math.expm1(log_y)) if log_y < 0 else -math.inf)
    return total


def sweep_inside(records, cell, name):
    """Whether one model's Y lies inside every sweep interval of the cell, and the count of those it misses."""
    chosen = [record for record in records if record["cell"] == cell]
    missed = sum(1 for record in chosen if not inside(record[name], record["interval_low"], record["interval_high"]))
    return missed == 0, missed, len(chosen)


def estimate_to_use(records, rows, cell):
    """The model estimate to use and why. rows are the cell's deep rows, or None without a tail check.

    Only an estimate inside every sweep interval and every compared deep interval qualifies; several are ranked by
    the log-likelihood of the compared deep counts, and all-zero counts rank nothing."""
    verdicts = {}
    for estimate, name in MODELS.items():
        good, missed, total = sweep_inside(records, cell, name)
        compared = [row for row in rows or () if row["compared"]]
        deep_missed = sum(1 for row in compared if not inside(row[name], row["interval_low"], row["interval_high"]))
        verdicts[estimate] = {"sweep_missed": missed, "sweep_total": total, "deep_missed": deep_missed,
                              "deep_total": len(compared), "qualifies": good and deep_missed == 0,
                              "log_likelihood": log_likelihood(rows or (), name) if compared else None}
    qualified = [estimate for estimate in MODELS if verdicts[estimate]["qualifies"]]
    found = {"verdicts": verdicts, "qualified": qualified, "named": None}
    if not qualified:
        misses = "; ".join(f"{estimate} misses {verdicts[estimate]['sweep_missed']} of {verdicts[estimate]['sweep_total']} "
                           f"sweep intervals" + ("" if rows is None else f" and {verdicts[estimate]['deep_missed']} of "
                                                 f"{verdicts[estimate]['deep_total']} compared deep intervals")
                           for estimate in MODELS)
        found["kind"], found["reason"] = NONE_QUALIFIES, f"no model estimate lies inside every interval ({misses})"
        return found
    if rows is None:
        found["kind"] = SWEEP_ONLY
        if len(qualified) == 1:
            found["named"] = qualified[0]
        found["reason"] = (f"{' and '.join(qualified)} inside every sweep interval; no tail check ran, so this rests "
                           f"on the sweep alone" + ("" if len(qualified) == 1 else ", which does not rank them"))
        return found
    compared = [row for row in rows if row["compared"]]
    if not compared or all(row["failed"] + row["unknown"] == 0 for row in compared):
        found["kind"] = NOT_DISCRIMINATING
        found["reason"] = ("every compared deep count is zero, so the tail check did not discriminate"
                           if compared else "no deep ratio lies below 1 %, so the tail check compared nothing")
        return found
    ranked = sorted(qualified, key=lambda estimate: -verdicts[estimate]["log_likelihood"])
    found["ranked"] = ranked
    if len(ranked) > 1 and verdicts[ranked[0]]["log_likelihood"] == verdicts[ranked[1]]["log_likelihood"]:
        found["kind"], found["reason"] = TIED, f"{ranked[0]} and {ranked[1]} have the same log-likelihood"
        return found
    found["kind"], found["named"] = NAMED, ranked[0]
    found["reason"] = (f"inside every sweep and compared deep interval"
                       + ("" if len(ranked) == 1 else ", with the highest log-likelihood of the deep counts ("
                          + ", ".join(f"{estimate} {verdicts[estimate]['log_likelihood']:.2f}" for estimate in ranked)
                          + ")"))
    return found


# Whole check


def run(pool, kit, cell, records, rows, periods, count, build):
    """Deep samples at the chosen supplies, their comparison with the estimates, and deep.csv read back."""
    check_count(count)
    unit = distributions.time_unit(kit.header)
    out = Path(build) / "yield"
    _, base = estimates.sweep_shape(rows, cell.name)
    scaled = [period / unit[1] for period in periods]
    chosen, unchecked = deep_supplies(counts_from_records(records, cell.name))
    for period, reason in sorted(unchecked.items(), reverse=True):
        pool.say(f"tail check {cell.name}: T = {period:g} {unit[0]} not checked: {reason}")
    if not chosen:
        raise YieldError(f"{cell.name}: no period has a failure transition inside the sampled supplies, so the tail "
                         f"check has no supply to run")
    pool.say(f"tail check {cell.name}: " + "; ".join(
        f"{item['supply']:.2f} V for T = {' and '.join(f'{value:g}' for value in item['periods'])} {unit[0]}"
        for item in chosen))
    samples = run_samples(pool, kit, cell, chosen, count, base, periods, unit)
    samples_path = out / SAMPLES_FILE
    distributions.write_samples(samples_path, samples, unit[0])
    samples = distributions.read_samples(samples_path, unit[0])
    deep_path = write_deep(out / DEEP_FILE, deep_rows(samples, records, cell.name, chosen, scaled))
    found = read_deep(deep_path)
    match_estimates(found, records)
    return found, chosen, unchecked
