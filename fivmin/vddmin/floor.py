# Functional floor
from pathlib import Path

from ..montecarlo import distributions
from ..montecarlo.distributions import NOMINAL, MonteCarloError, read_csv, write_csv
from ..sim import waveform
from . import estimates

SUPPLIES = (0.35, 0.30, 0.25, 0.20)
# Every sample of sg13g2_dfrbp_1 captures at 0.20 V, so the search goes on down to here while none fails
LOWEST = 0.10
DOWN_STEP = 0.05
STEP = 0.01
# One round fills the gap on its 10 mV grid; a gap still open after two is an error
MAX_ROUNDS = 2
CLEAN = (waveform.PASS, waveform.LATE)
BROKEN = (waveform.WRONG, waveform.NO_EDGE)

VALUE, BOUND, NOT_MET, UNKNOWN = "value", "bound", "not met", "unknown"
KINDS = (VALUE, BOUND, NOT_MET, UNKNOWN)
SAMPLES, NOMINAL_FLOP = "samples", "nominal flop"
WHO = (SAMPLES, NOMINAL_FLOP)
FOOTER = distributions.FOOTER


def supply_verdicts(rows, cell, who=SAMPLES):
    """{supply: (verdict, failures)}: 'clean' when every sample captured both values, 'broken' when one did not,
    'unknown' when none was broken but ngspice failed on one. Failures list (sample, edge, outcome)."""
    chosen = [row for row in rows if row["cell"] == cell and (row["sample"] == NOMINAL) == (who == NOMINAL_FLOP)]
    grouped = {}
    for row in chosen:
        grouped.setdefault(estimates.supply_key(row["supply_v"]), []).append(row)
    verdicts = {}
    for supply, members in grouped.items():
        for row in members:
            if row["outcome"] not in CLEAN + BROKEN + (waveform.ERROR,):
                raise MonteCarloError(f"{cell} sample {row['sample']} at {supply:g} V: unknown outcome "
                                      f"{row['outcome']!r}")
        edges = {}
        for row in members:
            edges.setdefault(row["sample"], []).append(row["edge"])
        odd = [label for label, found in edges.items() if sorted(found) != ["fall", "rise"]]
        if odd:
            raise MonteCarloError(f"{cell} sample {odd[0]} at {supply:g} V has edges {sorted(edges[odd[0]])}, "
                                  f"not one rise and one fall")
        broken = [(row["sample"], row["edge"], row["outcome"]) for row in members if row["outcome"] in BROKEN]
        errors = [(row["sample"], row["edge"], row["outcome"]) for row in members if row["outcome"] == waveform.ERROR]
        if broken:
            verdicts[supply] = ("broken", _ordered(broken))
        elif errors:
            verdicts[supply] = ("unknown", _ordered(errors))
        else:
            verdicts[supply] = ("clean", [])
    if not verdicts:
        raise MonteCarloError(f"{cell} has no {'nominal' if who == NOMINAL_FLOP else 'mismatch'} samples; "
                              f"run fivmin mc first")
    return verdicts


def _ordered(failures):
    return sorted(failures, key=lambda item: (item[0] != NOMINAL, int(item[0]) if item[0] != NOMINAL else 0,
                                              item[1] != "rise"))


def functional_floor(verdicts):
    """Walk down the supplies: the lowest one at and above which every sample captured both values, and the
    first supply below it where one did not."""
    ordered = sorted(verdicts, reverse=True)
    found = {"kind": BOUND, "floor_v": ordered[-1], "first_failure_v": None, "failures": [], "clean_below": []}
    for above, supply in zip([None] + ordered, ordered):
        verdict, failures = verdicts[supply]
        if verdict == "clean":
            continue
        if above is None:
            kind = NOT_MET if verdict == "broken" else UNKNOWN
            found.update(kind=kind, floor_v=None, first_failure_v=supply, failures=failures)
        else:
            found.update(kind=VALUE if verdict == "broken" else UNKNOWN, floor_v=above if verdict == "broken" else None,
                         first_failure_v=supply, failures=failures)
        found["clean_below"] = [lower for lower in ordered if lower < supply and verdicts[lower][0] == "clean"]
        break
    return found


def refine_supplies(found, step=STEP):
    """Supplies on the step's grid strictly between the floor and the first failure."""
    if found["kind"] != VALUE:
        return []
    low, high = round(found["first_failure_v"] / step), round(found["floor_v"] / step)
    return [estimates.supply_key(index * step) for index in range(high - 1, low, -1)]


def describe(found):
    if found["kind"] == VALUE:
        return f"{found['floor_v']:.2f} V"
    if found["kind"] == BOUND:
        return f"{found['floor_v']:.2f} V or lower"
    if found["kind"] == NOT_MET:
        return f"none: a sample fails at {found['first_failure_v']:.2f} V, the highest supply"
    return f"unknown, because ngspice failed at {found['first_failure_v']:.2f} V"


def failure_text(failures, limit=8):
    """Failed samples as 'sample edge outcome', the first few."""
    shown = [f"{sample} {edge} {outcome}" for sample, edge, outcome in failures[:limit]]
    more = len({item[0] for item in failures}) - len({item[0] for item in failures[:limit]})
    return "; ".join(shown) + (f"; and {more} more samples" if more > 0 else "")


def floors(rows, cell):
    """The floor of the mismatch samples and of the nominal flop."""
    return {who: functional_floor(supply_verdicts(rows, cell, who)) for who in WHO}


# Search


def lower_supply(found, lowest=LOWEST, step=DOWN_STEP):
    """The next supply down while a floor is only a bound above the lowest allowed, else None."""
    if found["kind"] != BOUND or found["floor_v"] - step < lowest - 1e-9:
        return None
    return estimates.supply_key(round((found["floor_v"] - step) / STEP) * STEP)


def search(pool, kit, cell, rows, periods, out):
    """Go down in 50 mV steps while every sample captures, then fill the 10 mV steps between each floor and its
    first failure with the cell's own seeds, and find the floor."""
    count, seed = estimates.sweep_shape(rows, cell.name)
    added = set()
    for _ in range(round((min(SUPPLIES) - LOWEST) / DOWN_STEP)):
        below = {lower_supply(item) for item in floors(rows, cell.name).values()} - {None}
        if not below:
            break
        clean = " and ".join(who for who, item in floors(rows, cell.name).items() if lower_supply(item) == max(below))
        pool.say(f"floor: the {clean} of {cell.name} capture down to {max(below) + DOWN_STEP:.2f} V, so "
                 f"{max(below):.2f} V is added")
        added.add(max(below))
        rows, _, _ = distributions.sweep(pool, kit, [cell], [max(below)], count, seed, periods, out)
    for round_number in range(1, MAX_ROUNDS + 2):
        found = floors(rows, cell.name)
        wanted = set()
        for item in found.values():
            wanted |= set(refine_supplies(item))
        have = {estimates.supply_key(row["supply_v"]) for row in rows if row["cell"] == cell.name}
        wanted = sorted(wanted - have, reverse=True)
        if not wanted:
            return found, sorted(added, reverse=True), rows
        if round_number > MAX_ROUNDS:
            break
        pool.say(f"floor: round {round_number} adds {', '.join(f'{supply:.2f}' for supply in wanted)} V between "
                 f"the last clean supply and the first failure")
        added |= set(wanted)
        rows, _, _ = distributions.sweep(pool, kit, [cell], wanted, count, seed, periods, out)
    raise MonteCarloError(f"{cell.name}: the floor still has a gap wider than {1000 * STEP:g} mV after "
                          f"{MAX_ROUNDS} rounds")


# Files


COLUMNS = ("cell", "who", "kind", "floor_v", "first_failure_v", "failed_samples", "failures", "clean_below",
           "added", "text")


def write_floors(path, records):
    """records: (cell, {who: found}, supplies that the search added)."""
    table = []
    for cell, found, added in records:
        for who in WHO:
            item = found[who]
            table.append([cell, who, item["kind"], item["floor_v"], item["first_failure_v"],
                          len({sample for sample, _, _ in item["failures"]}),
                          " | ".join(f"{sample} {edge} {outcome}" for sample, edge, outcome in item["failures"]),
                          " ".join(f"{supply:.2f}" for supply in item["clean_below"]),
                          " ".join(f"{supply:.2f}" for supply in added), describe(item)])
    return write_csv(path, COLUMNS, table, f"{FOOTER} {len(table)}\n")


def _supplies(text, where):
    try:
        return [float(value) for value in text.split()]
    except ValueError:
        raise MonteCarloError(f"{where}: garbled supply list {text!r}") from None


def read_floors(path):
    """{(cell, who): record} of floor.csv; a missing, cut or garbled file is an error."""
    found = {}
    lines = distributions.read_counted(path, "floor")
    for where, fields in read_csv(path, COLUMNS, "floor", lines):
        record = dict(zip(COLUMNS, fields))
        if record["who"] not in WHO or record["kind"] not in KINDS:
            raise MonteCarloError(f"{where}: unknown floor kind {record['kind']!r} or sample set {record['who']!r}")
        record["floor_v"] = distributions.parse_number(record["floor_v"], float, where)
        record["first_failure_v"] = distributions.parse_number(record["first_failure_v"], float, where)
        record["failed_samples"] = distributions.parse_number(record["failed_samples"], int, where)
        needs_floor = record["kind"] in (VALUE, BOUND)
        needs_failure = record["kind"] != BOUND
        if (record["floor_v"] is None) == needs_floor or (record["first_failure_v"] is None) == needs_failure:
            raise MonteCarloError(f"{where}: a {record['kind']} floor with supplies {fields[3]!r} and {fields[4]!r}")
        if record["kind"] == VALUE and not record["first_failure_v"] < record["floor_v"]:
            raise MonteCarloError(f"{where}: the first failure lies at or above the floor")
        if record["text"] != describe(record):
            raise MonteCarloError(f"{where}: the text {record['text']!r} does not follow from the floor")
        samples = {item.split(" ", 1)[0] for item in record["failures"].split(" | ") if item}
        if len(samples) != record["failed_samples"] or (record["kind"] == BOUND) != (not samples):
            raise MonteCarloError(f"{where}: {record['failed_samples']} failed samples against the failures listed")
        record["clean_below"] = _supplies(record["clean_below"], where)
        record["added"] = _supplies(record["added"], where)
        key = (record["cell"], record["who"])
        if key in found:
            raise MonteCarloError(f"{where}: a second {record['who']} floor of {record['cell']}")
        found[key] = record
    if not found:
        raise MonteCarloError(f"{path}: no floors")
    return found


def run(pool, kit, cells, periods, out):
    """Floor of every cell from samples.csv, refined, written to floor.csv."""
    unit = distributions.time_unit(kit.header)
    rows = distributions.read_samples(Path(out) / "samples.csv", unit[0])
    records = []
    for cell in cells:
        found, added, rows = search(pool, kit, cell, rows, periods, out)
        records.append((cell.name, found, added))
    path = write_floors(Path(out) / "floor.csv", records)
    return records, path
