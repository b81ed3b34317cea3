# Monte Carlo delay distributions
import csv
import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import FALL, RISE
from ..liberty import characterise
from ..sim import deck, explicit, kit as kitmod, measure, waveform
from ..sim.jobs import Job, write_atomic
from . import intervals

SUPPLIES = (1.20, 1.00, 0.90, 0.80, 0.70, 0.60, 0.55, 0.50, 0.45, 0.40)
# Seeds are spaced by the cell's place in this list, so a cell keeps its seeds when others are added
CELL_ORDER = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1",
              "sg13g2_slgcp_1")
SEED_STRIDE = 1000
DEFAULT_SEED = 1
DEFAULT_SAMPLES = 100
MIN_SAMPLES, MAX_SAMPLES = 50, 200
DEFAULT_PERIODS = (10e-9, 20e-9, 50e-9, 100e-9)

NOMINAL_SECTION = "mos_tt"
MISMATCH_SECTION = "mos_tt_mismatch"
NOMINAL = "nominal"

SLEW = 0.1e-9
LOAD = 10e-15
WINDOW_DELAYS = 40.0
RERUN_FACTOR = 4.0
SHORT, LONG, LONGER = "short", "long", "long x4"
JUDGED = (SHORT, LONG, LONGER)
# D moves well ahead of the capturing edge, beyond the 12 calibration delays of the delay decks, so that a sample
# with a slow master latch still meets its setup time
SETUP_DELAYS = 20.0
GAP_DELAYS = 10.0

NOMINAL_PCT = 5.0
NOMINAL_PS = 2.0
NOMINAL_FIGURES = ("delay", "transition")
MEASURED = (waveform.PASS, waveform.LATE)
OUTCOMES = waveform.OUTCOMES
FOOTER = "# rows"


class MonteCarloError(Exception):
    """A Monte Carlo input is out of range, or a samples file is garbled."""


@dataclass(frozen=True)
class Sample:
    """One virtual flop: the nominal one (seed None) or mismatch sample k."""
    index: int | None
    seed: int | None

    @property
    def label(self):
        return NOMINAL if self.seed is None else str(self.index)

    @property
    def section(self):
        return NOMINAL_SECTION if self.seed is None else MISMATCH_SECTION


# Seeds and choices


def cell_index(name):
    try:
        return CELL_ORDER.index(name)
    except ValueError:
        raise MonteCarloError(f"{name} has no Monte Carlo seed block; known: {', '.join(CELL_ORDER)}") from None


def sample_seed(base, cell, k):
    """Seed of sample k of a cell, the same at every supply."""
    return base + SEED_STRIDE * cell_index(cell) + k


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, int) or not MIN_SAMPLES <= count <= MAX_SAMPLES:
        raise MonteCarloError(f"--samples {count} is outside {MIN_SAMPLES} to {MAX_SAMPLES}")
    return count


def samples(cell, count, base=DEFAULT_SEED):
    """The nominal sample, then mismatch samples 0 to count - 1."""
    return [Sample(None, None)] + [Sample(k, sample_seed(base, cell, k)) for k in range(count)]


def capture_window(base, periods):
    """Time watched after each capture: the longest period or 40 calibration delays, whichever is longer."""
    if not periods or any(not period > 0 for period in periods):
        raise MonteCarloError(f"periods {periods!r} must be positive")
    return max(max(periods), short_window(base))


def short_window(base):
    """Time watched after each capture in the first deck of a sample: 40 calibration delays."""
    return WINDOW_DELAYS * base.delay


def output_rails(cell, level):
    """The rail of each output once the cell has captured level: the state variable or its complement."""
    variables = cell.state_group.get("variables", ())
    rails = {}
    for output in cell.outputs:
        function = cell.functions.get(output)
        if len(variables) != 2 or function not in variables:
            raise MonteCarloError(f"{cell.name} output {output} has no state variable to hold it to a rail")
        rails[output] = level if function == variables[0] else 1 - level
    return rails


# Deck


def _edge(points, start, ramp, low, high):
    points.append((start, low))
    points.append((start + ramp, high))
    return start + ramp


def is_clock_gate(cell):
    return "clock_gating_integrated_cell" in dict(cell.attributes)


def measured_output(cell):
    """The output whose delay the samples give: GCLK of a clock gate, else Q."""
    return "GCLK" if is_clock_gate(cell) else "Q"


def capture_pin(cell):
    """The pin whose edge captures D, and the level it moves to: a flop's clock, a latch's enable opening,
    or a clock gate's CLK rising. Inputs that the cell holds still (cell.held) take no part."""
    group = cell.state_group
    moving = set(cell.inputs) - set(cell.held)
    if is_clock_gate(cell):
        pin, level = cell.clock, 1
        needed = {pin, "GATE"}
    elif group.get("kind") == "ff":
        pin, level = group.get("clocked_on", ""), 1
        needed = {pin, "D", "RESET_B"}
    elif group.get("kind") == "latch":
        enable = group.get("enable", "")
        pin, level = (enable[1:], 0) if enable.startswith("!") else (enable, 1)
        needed = {pin, "D", "RESET_B"}
    else:
        raise MonteCarloError(f"{cell.name} is neither a flop nor a latch, so it has no Monte Carlo sequence")
    if moving != needed or measured_output(cell) not in cell.outputs:
        raise MonteCarloError(f"{cell.name} has no Monte Carlo sequence: it needs inputs {', '.join(sorted(needed))} "
                              f"besides those it holds and output {measured_output(cell)}")
    return pin, level


def capture_arc(cell):
    """Name of the delay arc that the nominal sample is checked against: the first of the cell's arcs from
    the capture pin to the measured output.  The scan flop lists its SCE-low arc first, as its samples hold
    SCE low."""
    pin, _ = capture_pin(cell)
    output = measured_output(cell)
    for arc in cell.arcs:
        if arc.related == pin and arc.output == output:
            return arc.name
    raise MonteCarloError(f"{cell.name} has no delay arc from {pin} to {output}")


def gate_plan(header, vdd, base, window):
    """Sources and capture windows of a clock gate: GATE rises, then CLK rises and GCLK follows it up, and
    CLK falls and GCLK follows it down, each followed by its window."""
    slew = SLEW * base.slew_scale
    ramps = {RISE: deck.ramp_time(slew, header, RISE), FALL: deck.ramp_time(slew, header, FALL)}
    gap, setup = GAP_DELAYS * base.delay, SETUP_DELAYS * base.delay
    points = {"CLK": [(0.0, 0.0)], "GATE": [(0.0, 0.0)]}
    now = _edge(points["GATE"], gap, ramps[RISE], 0.0, vdd) + setup
    captures = []
    for value, direction in ((1, RISE), (0, FALL)):
        share = header.input_pct[RISE] / 100.0 if value else 1.0 - header.input_pct[FALL] / 100.0
        crossing = now + ramps[direction] * share
        _edge(points["CLK"], now, ramps[direction], (1 - value) * vdd, value * vdd)
        stop = crossing + window
        captures.append({"out_dir": direction, "in_dir": direction, "start": now, "stop": stop,
                         "hold": crossing + window / 2, "level": value})
        now = stop
    return points, captures, captures[-1]["stop"] + 2 * base.delay


def sample_plan(header, vdd, base, window, pin="CLK", level=1):
    """Sources and capture windows: store a 1, then a 0, each by moving pin to level and followed by its window."""
    slew = SLEW * base.slew_scale
    ramps = {RISE: deck.ramp_time(slew, header, RISE), FALL: deck.ramp_time(slew, header, FALL)}
    gap, setup = GAP_DELAYS * base.delay, SETUP_DELAYS * base.delay
    points = {name: [(0.0, 0.0)] for name in (pin, "D", "RESET_B")}
    points[pin] = [(0.0, (1 - level) * vdd)]
    opening = RISE if level else FALL
    closing = FALL if level else RISE
    # Threshold crossing of the opening edge, as a share of its ramp
    share = header.input_pct[RISE] / 100.0 if level else 1.0 - header.input_pct[FALL] / 100.0
    captures = []

    # Release reset, then store 1 and 0
    now = _edge(points["RESET_B"], gap, ramps[RISE], 0.0, vdd) + gap
    for value, out_dir in ((1, RISE), (0, FALL)):
        data_ramp = ramps[RISE] if value else ramps[FALL]
        now = _edge(points["D"], now, data_ramp, (1 - value) * vdd, value * vdd) + setup
        crossing = now + ramps[opening] * share
        _edge(points[pin], now, ramps[opening], (1 - level) * vdd, level * vdd)
        stop = crossing + window
        captures.append({"out_dir": out_dir, "in_dir": opening, "start": now, "stop": stop,
                         "hold": crossing + window / 2, "level": value})
        if value:
            now = _edge(points[pin], stop, ramps[closing], level * vdd, (1 - level) * vdd) + gap
    # End a little after the last window so that rounding never cuts it
    return points, captures, captures[-1]["stop"] + 2 * base.delay


def _sample_fields(kit, cell, corner, base, window, limit):
    """Deck fields and measurement arguments that every sample deck of a cell shares."""
    pin, level = capture_pin(cell)
    vdd = corner.vdd
    if is_clock_gate(cell):
        points, captures, stop = gate_plan(kit.header, vdd, base, window)
        for capture in captures:
            capture["rails"] = {"GCLK": capture["level"]}
    else:
        points, captures, stop = sample_plan(kit.header, vdd, base, window, pin, level)
        for capture in captures:
            capture["rails"] = output_rails(cell, capture["level"])
    # Held pins stay at their level throughout
    for name, held_level in cell.held.items():
        points[name] = [(0.0, held_level * vdd)]
    fields = dict(
        cell=cell.name, vdd=vdd, window=f"{window:.6g}", temperature=corner.temperature,
        sources="\n".join(deck.pwl_source(pin, points[pin]) for pin in cell.inputs),
        ports=" ".join({"VDD": "vdd", "VSS": "vss"}.get(port, deck.node(port)) for port in cell.ports),
        loads=characterise.output_loads(cell, LOAD), step=f"{base.max_step / 10:.6g}", stop=f"{stop:.9g}",
        max_step=f"{base.max_step:.6g}",
        vectors=" ".join(f"v({deck.node(name)})" for name in (pin,) + tuple(cell.outputs)),
    )
    args = {"vdd": vdd, "related": pin, "output": measured_output(cell), "outputs": list(cell.outputs), "captures": captures,
            "limit": limit, "limits": measure.thresholds(kit.header)}
    return fields, args


def sample_job(kit, cell, corner, base, window, sample, limit):
    """One sample's deck with both captures; limit is the period that tells late from pass."""
    fields, args = _sample_fields(kit, cell, corner, base, window, limit)
    options = "" if sample.seed is None else f".option seed={sample.seed}"
    text = deck.render("montecarlo", sample=f"sample {sample.label}", section=sample.section, options=options,
                       **fields)
    name = f"{cell.name} {corner.name} sample {sample.label} window {window * 1e9:.4g} ns"
    return Job(name, text, measure.captures, args)


def explicit_job(kit, cell, corner, base, window, z, limit, copies, label):
    """One sample's deck with the mismatch variables given as z; copies are the rewritten section and model
    files in build/kit, whose contents join the result's key."""
    section_path, model_path = copies
    fields, args = _sample_fields(kit, cell, corner, base, window, limit)
    text = deck.render("explicit", sample=label, corner_lib=section_path, section=explicit.SECTION,
                       subckt=explicit.explicit_subckt(kit.netlist, cell.name, z),
                       subckt_name=explicit.explicit_name(cell.name), **fields)
    name = f"{cell.name} {corner.name} explicit {label} window {window * 1e9:.4g} ns"
    return Job(name, text, measure.captures, args, includes=(str(section_path), str(model_path)),
               stored={"z": [float(value) for value in explicit.canonical(z)]})


# Samples


def needs_rerun(result):
    """Whether a sample has an edge that no window showed, so a longer one is due."""
    if result["status"] != "ok":
        return False
    return any(edge["outcome"] == waveform.NO_EDGE for edge in result["figures"]["captures"])


def held(result):
    """Whether a short deck may judge its sample: every output of both captures held its rail."""
    if result["status"] != "ok":
        return False
    edges = result["figures"]["captures"]
    if len(edges) != 2 or any(edge.get("held") not in (True, False) for edge in edges):
        raise MonteCarloError(f"{result.get('name', 'a sample')}: the deck's captures carry no hold verdict")
    return all(edge["held"] for edge in edges)


def sample_rows(cell, corner, sample, window, reruns, result, unit, judged=LONG, cpu_s=None):
    """One row per edge of a sample's result, times in the header's unit; cpu_s covers every deck of the
    sample that reported its time, and defaults to the judging deck's."""
    scale = unit[1]
    rows = []
    edges = result["figures"]["captures"] if result["status"] == "ok" else [
        {"out_dir": RISE}, {"out_dir": FALL}]
    for edge in edges:
        failed = result["status"] != "ok"
        rows.append({
            "cell": cell.name, "supply_v": corner.vdd, "corner": corner.name, "sample": sample.label,
            "seed": sample.seed, "section": sample.section,
            "edge": edge["out_dir"], "window": window / scale, "reruns": reruns, "judged_in": judged,
            "delay": None if failed else _scaled(edge["delay"], scale),
            "transition": None if failed else _scaled(edge["transition"], scale),
            "settle": None if failed else _scaled(edge["settle"], scale),
            "captured": None if failed else edge["captured"],
            "final_v": None if failed else edge["final"],
            "outcome": waveform.ERROR if failed else edge["outcome"],
            "detail": result.get("message", "") if failed else edge["detail"],
            "cpu_s": result.get("cpu_s") if cpu_s is None else cpu_s,
        })
    return rows


def _scaled(value, scale):
    return None if value is None else value / scale


def time_unit(header):
    """Column suffix and scale of the header's time unit, such as ('ns', 1e-9)."""
    match = re.fullmatch(r"\s*1\s*([a-z]+)\s*", header.time_unit)
    if match is None:
        raise MonteCarloError(f"time unit {header.time_unit!r} is not one of a prefix and s")
    return match.group(1), header.time_scale


def measure_samples(pool, kit, cell, corner, base, window, chosen, limit, title, short=None):
    """Judge every sample from one deck: the short window's where it is shorter and every output held its
    rail there, else the long window's, else one four times as long where the long one showed no edge."""
    unit = time_unit(kit.header)
    final = {}
    decks = {index: 0 for index in range(len(chosen))}
    cpu = {index: None for index in range(len(chosen))}

    def run(indices, span, stage):
        jobs = [sample_job(kit, cell, corner, base, span, chosen[index], limit) for index in indices]
        results = pool.run(jobs, title=f"{title} {stage} window")
        for index, result in zip(indices, results):
            decks[index] += 1
            # Count only decks that report their time, because a failed ngspice run has none
            if result.get("cpu_s") is not None:
                cpu[index] = (cpu[index] or 0.0) + result["cpu_s"]
            final[index] = (span, stage, result)
        return results

    # Judge in the short window where every output held its rail
    todo = list(range(len(chosen)))
    if short is not None and short < window:
        results = run(todo, short, SHORT)
        todo = [index for index, result in zip(todo, results) if not held(result)]
        pool.say(f"  {len(chosen) - len(todo)} samples judged in the {short * 1e9:.4g} ns window, "
                 f"{len(todo)} run again in {window * 1e9:.4g} ns")

    # Run the rest whole in the long window, and again four times as long where an edge is missing
    results = run(todo, window, LONG) if todo else []
    again = [index for index, result in zip(todo, results) if needs_rerun(result)]
    if again:
        longer = RERUN_FACTOR * window
        pool.say(f"  {len(again)} samples with no edge in {window * 1e9:.4g} ns, rerun in {longer * 1e9:.4g} ns")
        run(again, longer, LONGER)

    rows = []
    for index, sample in enumerate(chosen):
        used, judged, result = final[index]
        rows += sample_rows(cell, corner, sample, used, decks[index] - 1, result, unit, judged, cpu[index])
    return rows


# Statistics


def statistics(rows):
    """Mean and sigma over mean of the delay per cell, supply and edge, from the mismatch samples."""
    groups = {}
    for row in rows:
        if row["sample"] == NOMINAL:
            continue
        groups.setdefault((row["cell"], row["supply_v"], row["edge"]), []).append(row)
    nominal = {(row["cell"], row["supply_v"], row["edge"]): row for row in rows
               if row["sample"] == NOMINAL and row["outcome"] in MEASURED}

    table = []
    for key in sorted(groups, key=lambda key: (key[0], -key[1], (RISE, FALL).index(key[2]))):
        members = groups[key]
        measured = [row for row in members if row["outcome"] in MEASURED and row["delay"] is not None]
        delays = np.array([row["delay"] for row in measured], dtype=float)
        settles = np.array([row["settle"] for row in measured if row["settle"] is not None], dtype=float)
        mean = float(np.mean(delays)) if len(delays) else None
        sigma = float(np.std(delays, ddof=1)) if len(delays) > 1 else None
        entry = {
            "cell": key[0], "supply_v": key[1], "edge": key[2], "samples": len(members), "measured": len(measured),
            "mean": mean, "sigma": sigma,
            "sigma_over_mean": None if mean is None or sigma is None else sigma / mean,
            **intervals.spread_intervals(delays),
            "settle_mean": float(np.mean(settles)) if len(settles) else None,
            "settle_sigma": float(np.std(settles, ddof=1)) if len(settles) > 1 else None,
            "nominal": nominal[key]["delay"] if key in nominal else None,
        }
        for outcome in OUTCOMES:
            entry[outcome] = sum(1 for row in members if row["outcome"] == outcome)
        entry["left_out"] = " | ".join(f"{row['sample']}: {row['outcome']}: {row['detail']}"
                                       for row in members if row not in measured)
        table.append(entry)
    return table


# Files


SAMPLE_COLUMNS = ("cell", "supply_v", "corner", "sample", "seed", "section", "edge", "window", "reruns",
                  "judged_in", "delay", "transition", "settle", "captured", "final_v", "outcome", "detail", "cpu_s")
TIME_COLUMNS = ("window", "delay", "transition", "settle")
STATISTICS_COLUMNS = ("cell", "supply_v", "edge", "samples", "measured", "mean", "sigma", "sigma_over_mean",
                      "mean_low", "mean_high", "sigma_over_mean_low", "sigma_over_mean_high", "interval",
                      "normality_p", "settle_mean", "settle_sigma", "nominal") + OUTCOMES + ("left_out",)
STATISTICS_TIME = ("mean", "sigma", "mean_low", "mean_high", "settle_mean", "settle_sigma", "nominal")


def _header_names(columns, timed, unit):
    return [f"{name}_{unit}" if name in timed else name.replace(" ", "_") for name in columns]


def _cell_text(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)


def write_csv(path, names, records, footer=""):
    """Write a table in one rename; records are lists of cell values."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(names)
    writer.writerows([_cell_text(value) for value in record] for record in records)
    buffer.write(footer)
    write_atomic(path, buffer.getvalue())
    return Path(path)


def read_csv(path, names, what, lines=None):
    """(where, row) pairs of a table whose header is exactly names; a missing file or a short row is an error."""
    path = Path(path)
    if lines is None:
        try:
            lines = path.read_text().splitlines()
        except FileNotFoundError:
            raise MonteCarloError(f"{path}: no such file") from None
    if not lines or next(csv.reader([lines[0]])) != list(names):
        raise MonteCarloError(f"{path}: the first line is not the {what} header")
    pairs = []
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{path}:{number}"
        if len(fields) != len(names):
            raise MonteCarloError(f"{where}: {len(fields)} fields, expected {len(names)}")
        pairs.append((where, fields))
    return pairs


def write_samples(path, rows, unit):
    """Write samples.csv in one rename, with a closing row count that a cut file lacks."""
    return write_csv(path, _header_names(SAMPLE_COLUMNS, TIME_COLUMNS, unit),
                     [[row[name] for name in SAMPLE_COLUMNS] for row in rows], f"{FOOTER} {len(rows)}\n")


def parse_number(text, kind, where):
    if text == "":
        return None
    try:
        value = kind(text)
    except ValueError:
        raise MonteCarloError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MonteCarloError(f"{where}: {text!r} is not a finite number")
    return value


def read_counted(path, what):
    """Lines of a table that closes with its row count, without that line; a missing, cut or miscounted file
    is an error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MonteCarloError(f"{path}: no such file") from None
    if not lines or not lines[-1].startswith(FOOTER):
        raise MonteCarloError(f"{path}: the closing row count is missing, so the {what} file is cut short")
    try:
        count = int(lines[-1][len(FOOTER):])
    except ValueError:
        raise MonteCarloError(f"{path}: the closing row count {lines[-1]!r} is garbled") from None
    if count != len(lines) - 2:
        raise MonteCarloError(f"{path}: {len(lines) - 2} rows, but the closing count says {count}")
    return lines[:-1]


def read_samples(path, unit):
    """Rows of samples.csv; a missing, cut or garbled file is an error."""
    lines = read_counted(path, "samples")
    pairs = read_csv(path, _header_names(SAMPLE_COLUMNS, TIME_COLUMNS, unit), f"samples (times in {unit})", lines)

    rows = []
    for where, fields in pairs:
        row = dict(zip(SAMPLE_COLUMNS, fields))
        for name in ("supply_v", "window", "delay", "transition", "settle", "final_v", "cpu_s"):
            row[name] = parse_number(row[name], float, where)
        for name in ("seed", "reruns", "captured"):
            row[name] = parse_number(row[name], int, where)
        if row["outcome"] not in OUTCOMES:
            raise MonteCarloError(f"{where}: unknown outcome {row['outcome']!r}")
        if row["edge"] not in (RISE, FALL):
            raise MonteCarloError(f"{where}: unknown edge {row['edge']!r}")
        if row["judged_in"] not in JUDGED:
            raise MonteCarloError(f"{where}: unknown judging window {row['judged_in']!r}")
        if row["supply_v"] is None or row["window"] is None:
            raise MonteCarloError(f"{where}: supply or window missing")
        if row["outcome"] in MEASURED and row["delay"] is None:
            raise MonteCarloError(f"{where}: outcome {row['outcome']} without a delay")
        rows.append(row)
    return rows


def merge_rows(old, new):
    """Old rows of other cells and supplies, then the new ones."""
    fresh = {(row["cell"], round(row["supply_v"], 6)) for row in new}
    return [row for row in old if (row["cell"], round(row["supply_v"], 6)) not in fresh] + list(new)


def write_statistics(path, table, unit):
    return write_csv(path, _header_names(STATISTICS_COLUMNS, STATISTICS_TIME, unit),
                     [[entry[name] for name in STATISTICS_COLUMNS] for entry in table], f"{FOOTER} {len(table)}\n")


def plot_histogram(path, rows, table, unit, pin="CLK", output="Q"):
    """Delay histograms of one cell and supply, rise and fall side by side, the nominal sample marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for axis, edge in zip(axes, (RISE, FALL)):
        entry = next((item for item in table if item["edge"] == edge), None)
        values = [row["delay"] for row in rows if row["edge"] == edge and row["sample"] != NOMINAL
                  and row["outcome"] in MEASURED and row["delay"] is not None]
        if values:
            axis.hist(values, bins=max(5, int(math.sqrt(len(values)))), color="tab:blue", alpha=0.8)
        if entry and entry["nominal"] is not None:
            axis.axvline(entry["nominal"], color="tab:red", linestyle="--", label="nominal sample")
            axis.legend(loc="upper right", fontsize=8)
        spread = "no samples measured" if not entry or entry["mean"] is None else (
            f"mean {entry['mean']:.4g} {unit}, sigma/mean "
            + ("n/a" if entry["sigma_over_mean"] is None else f"{100 * entry['sigma_over_mean']:.2f} %")
            + f", {entry['measured']}/{entry['samples']} measured")
        axis.set_title(f"{output} {edge}: {spread}", fontsize=9)
        axis.set_xlabel(f"{pin} to {output} delay ({unit})")
        axis.set_ylabel("samples")
    first = rows[0]
    figure.suptitle(f"{first['cell']} at {first['supply_v']:.2f} V", fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return Path(path)


# Nominal check


def nominal_job(kit, cell, corner, base):
    """The delay deck of the capturing pin's arcs at the Monte Carlo point, which no table holds."""
    slew = SLEW * base.slew_scale
    arc = capture_arc(cell)
    group = next(group for group in characterise.arc_groups(cell) if arc in [item.name for item in group])
    return characterise.delay_job(kit, cell, group, corner, base, slew, LOAD, slew)


def nominal_errors(rows, result, unit, arc="CLK->Q"):
    """The nominal sample's delay and transition against the delay deck's arc, per edge."""
    scale = unit[1]
    checks = []
    for edge in (RISE, FALL):
        row = next((row for row in rows if row["sample"] == NOMINAL and row["edge"] == edge), None)
        event = None
        if result["status"] == "ok":
            event, _ = characterise.worst_event(result["figures"]["arcs"][arc]["events"], edge)
        for figure in NOMINAL_FIGURES:
            direct = None if event is None else event[figure] / scale
            sampled = None if row is None or row["outcome"] not in MEASURED else row[figure]
            check = {"edge": edge, "figure": figure, "sample": sampled, "direct": direct, "error": None,
                     "bound": None, "passed": False}
            if sampled is not None and direct is not None:
                check["bound"] = max(NOMINAL_PCT / 100.0 * abs(direct), NOMINAL_PS * 1e-12 / scale)
                check["error"] = sampled - direct
                check["passed"] = abs(check["error"]) <= check["bound"]
            checks.append(check)
    return checks


NOMINAL_COLUMNS = ("cell", "supply_v", "corner", "edge", "figure", "sample", "direct", "error", "bound", "passed")


def write_nominal(path, checks):
    return write_csv(path, NOMINAL_COLUMNS, [[check[name] for name in NOMINAL_COLUMNS[:-1]]
                                             + ["yes" if check["passed"] else "no"] for check in checks])


def read_nominal(path):
    """Rows of nominal.csv as write_nominal wrote them; a missing or garbled file is an error."""
    checks = []
    for where, fields in read_csv(path, NOMINAL_COLUMNS, "nominal check"):
        check = dict(zip(NOMINAL_COLUMNS, fields))
        if check["passed"] not in ("yes", "no") or check["figure"] not in NOMINAL_FIGURES \
                or check["edge"] not in (RISE, FALL):
            raise MonteCarloError(f"{where}: garbled nominal check row")
        check["passed"] = check["passed"] == "yes"
        for name in ("supply_v", "sample", "direct", "error", "bound"):
            check[name] = parse_number(check[name], float, where)
        checks.append(check)
    return checks


def write_models(path, kit, sections, parameters, seed):
    lines = [f"model file: {kit.corner_lib}", f"nominal section: {sections[0]}", f"mismatch section: {sections[1]}",
             f"seed of sample k of a cell: {seed} + {SEED_STRIDE} x cell index + k, cells in the order "
             + ", ".join(CELL_ORDER), f"mismatch parameters from {kit.mismatch_lib}:"]
    lines += [f"  {name} = {value:g}" for name, value in parameters.items()]
    write_atomic(path, "\n".join(lines) + "\n")
    return Path(path)


# Sweep


def sweep(pool, kit, cells, supplies, count, seed, periods, out):
    """Nominal and mismatch samples of every cell at every supply, with statistics, histograms and the nominal check."""
    check_count(count)
    sections = kitmod.require_sections(kit.corner_lib, (NOMINAL_SECTION, MISMATCH_SECTION))
    parameters = kitmod.mismatch_parameters(kit.mismatch_lib)
    unit = time_unit(kit.header)
    for cell in cells:
        cell_index(cell.name)
        capture_pin(cell)
    pool.say(f"monte carlo: {len(cells)} cells x {len(supplies)} supplies x ({count} mismatch + 1 nominal) samples "
             f"+ 1 nominal delay deck = {len(cells) * len(supplies) * (count + 2)} runs, before reruns")
    pool.say(f"  sections {', '.join(sections)} of {kit.corner_lib.name}; seed of sample k: "
             f"{seed} + {SEED_STRIDE} x cell index + k")
    pool.say("  mismatch parameters of " + kit.mismatch_lib.name + ": "
             + ", ".join(f"{name} = {value:g}" for name, value in parameters.items()))

    # Read earlier results first, so that a garbled file stops the run before any simulation
    samples_path, statistics_path, nominal_path = out / "samples.csv", out / "statistics.csv", out / "nominal.csv"
    rows = read_samples(samples_path, unit[0]) if samples_path.exists() else []
    earlier_checks = read_nominal(nominal_path) if nominal_path.exists() else []
    nominal_checks = []
    bases = {}
    for vdd in supplies:
        corner = deck.Corner(vdd, kit.header.nom_temperature)
        if corner.name not in bases:
            bases[corner.name] = characterise.timebase(pool, kit, corner)
        base = bases[corner.name]
        window, short = capture_window(base, periods), short_window(base)
        for cell in cells:
            title = f"{cell.name} monte carlo {corner.name}"
            first = f"short window {short / unit[1]:.4g} {unit[0]}, then " if short < window else ""
            pool.say(f"{title}: {first}window {window / unit[1]:.4g} {unit[0]} after each capture, "
                     f"late beyond {max(periods) / unit[1]:.4g} {unit[0]}")
            new = measure_samples(pool, kit, cell, corner, base, window, samples(cell.name, count, seed),
                                  max(periods), title, short)
            rows = merge_rows(rows, new)
            write_samples(samples_path, rows, unit[0])

            direct = pool.run([nominal_job(kit, cell, corner, base)], title=f"{cell.name} nominal check {corner.name}",
                              quiet=True)[0]
            for check in nominal_errors(new, direct, unit, capture_arc(cell)):
                check.update(cell=cell.name, supply_v=vdd, corner=corner.name)
                nominal_checks.append(check)

            table = statistics(new)
            for entry in table:
                spread = "n/a" if entry["sigma_over_mean"] is None else f"{100 * entry['sigma_over_mean']:.2f} %"
                mean = "n/a" if entry["mean"] is None else f"{entry['mean']:.5g} {unit[0]}"
                pool.say(f"  {measured_output(cell)} {entry['edge']}: mean {mean}, sigma/mean {spread}, "
                         f"{entry['measured']}/{entry['samples']} measured")
            plot_histogram(out / f"{cell.name}_{corner.name}.png", new, table, unit[0], capture_pin(cell)[0],
                           measured_output(cell))

    table = statistics(rows)
    write_statistics(statistics_path, table, unit[0])
    nominal_checks = merge_rows(earlier_checks, nominal_checks)
    write_nominal(nominal_path, nominal_checks)
    write_models(out / "models.txt", kit, sections, parameters, seed)
    return rows, table, nominal_checks


def read_statistics(path, unit):
    """Rows of statistics.csv; a missing, cut or garbled file is an error, and so is a row whose counts, figures
    and interval do not fit together."""
    table, seen = [], set()
    names = _header_names(STATISTICS_COLUMNS, STATISTICS_TIME, unit)
    lines = read_counted(path, "statistics")
    for where, fields in read_csv(path, names, f"statistics (times in {unit})", lines):
        entry = dict(zip(STATISTICS_COLUMNS, fields))
        for name in ("supply_v", "mean", "sigma", "sigma_over_mean", "mean_low", "mean_high", "sigma_over_mean_low",
                     "sigma_over_mean_high", "normality_p", "settle_mean", "settle_sigma", "nominal"):
            entry[name] = parse_number(entry[name], float, where)
        for name in ("samples", "measured") + OUTCOMES:
            entry[name] = parse_number(entry[name], int, where)
            if entry[name] is None or entry[name] < 0:
                raise MonteCarloError(f"{where}: count {name} missing or negative")

        # Counts and figures
        key = (entry["cell"], entry["supply_v"], entry["edge"])
        if key in seen:
            raise MonteCarloError(f"{where}: a second row of {key[0]} Q {key[2]} at {key[1]:g} V")
        seen.add(key)
        if entry["samples"] != sum(entry[outcome] for outcome in OUTCOMES) \
                or entry["measured"] > sum(entry[outcome] for outcome in MEASURED):
            raise MonteCarloError(f"{where}: {entry['measured']} measured of {entry['samples']} samples do not fit "
                                  f"the outcome counts")
        if (entry["mean"] is None) != (entry["measured"] < 1) \
                or (entry["sigma_over_mean"] is None) != (entry["measured"] < 2):
            raise MonteCarloError(f"{where}: mean or sigma over mean does not fit {entry['measured']} measured")

        # Interval and its method
        if entry["interval"] not in intervals.METHODS:
            raise MonteCarloError(f"{where}: unknown interval method {entry['interval']!r}")
        bounds = (entry["mean_low"], entry["mean_high"], entry["sigma_over_mean_low"], entry["sigma_over_mean_high"])
        if entry["interval"] == intervals.NONE:
            if entry["measured"] >= intervals.MIN_MEASURED or any(value is not None for value in bounds) \
                    or entry["normality_p"] is not None:
                raise MonteCarloError(f"{where}: no interval, but {entry['measured']} measured or bounds given")
        else:
            if None in bounds or entry["normality_p"] is None or not 0.0 <= entry["normality_p"] <= 1.0:
                raise MonteCarloError(f"{where}: the {entry['interval']} interval and its bounds disagree")
            if intervals.method_for(entry["normality_p"], entry["measured"]) != entry["interval"]:
                raise MonteCarloError(f"{where}: normality p {entry['normality_p']:g} with {entry['measured']} "
                                      f"measured calls for another interval than {entry['interval']}")
            if not (entry["mean_low"] <= entry["mean"] <= entry["mean_high"]
                    and 0.0 <= entry["sigma_over_mean_low"] <= entry["sigma_over_mean_high"]):
                raise MonteCarloError(f"{where}: the interval does not hold its own figure")
        table.append(entry)
    return table
