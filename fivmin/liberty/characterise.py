# Table characterisation
from dataclasses import dataclass, field

import numpy as np

from ..cells import FALL, RISE
from ..sim import deck, measure, waveform
from ..sim.jobs import Job

CALIBRATION_WINDOW = 2e-6
CALIBRATION_STEP = 0.5e-9
CALIBRATION_SPAN = 200.0
# Below 0.25 V the inverter is too slow for the first window, which then grows with its step
CALIBRATION_GROWTH = 8.0
CALIBRATION_TRIES = 3
# Transitions bend sharply below 23.4 fF, where the kit's load index has no point
# after 1 fF, so three loads are added there (chosen by the grid survey)
ADDED_LOADS = (3e-15, 6e-15, 12e-15)
DELAY_TABLES = {RISE: ("cell_rise", "rise_transition"), FALL: ("cell_fall", "fall_transition")}


class CharacterisationError(Exception):
    """A figure that a table needs could not be measured."""


def calibration_job(kit, corner, window=CALIBRATION_WINDOW, max_step=CALIBRATION_STEP):
    vdd = corner.vdd
    ramp = deck.ramp_time(kit.slew_index[0], kit.header, RISE)
    start, fall = window / 20, window / 2
    pwl = f"0 0 {start:.9g} 0 {start + ramp:.9g} {vdd} {fall:.9g} {vdd} {fall + ramp:.9g} 0"
    text = deck.render(
        "calibrate", vdd=vdd, section=corner.section, temperature=corner.temperature, pwl=pwl,
        load=f"{deck.CALIBRATION_LOAD:.6g}", step=f"{max_step / 10:.6g}", stop=f"{window:.6g}",
        max_step=f"{max_step:.6g}",
    )
    return Job(f"calibrate {corner.name}", text, measure.calibration,
               {"vdd": vdd, "limits": measure.thresholds(kit.header)})


def _calibration_figures(result, corner):
    figures = result.get("figures")
    if result["status"] != "ok" or not figures or any(value is None for value in figures.values()):
        raise CharacterisationError(f"calibration at {corner.name} failed: {result.get('message', figures)}")
    delay = (figures["delay_rise"] + figures["delay_fall"]) / 2
    transition = (figures["transition_rise"] + figures["transition_fall"]) / 2
    return delay, transition


def _measured(result):
    figures = result.get("figures")
    return result["status"] == "ok" and bool(figures) and all(value is not None for value in figures.values())


def calibrate(pool, kit, corner):
    """Inverter delay and transition at a corner, refined once on its own time scale."""
    # Widen the first window while an edge is missing from it, but never retry an ngspice failure
    window = CALIBRATION_WINDOW
    for _ in range(CALIBRATION_TRIES):
        job = calibration_job(kit, corner, window, CALIBRATION_STEP * window / CALIBRATION_WINDOW)
        first = pool.run([job], title=f"calibration {corner.name}")[0]
        if first["status"] != "ok" or _measured(first):
            break
        window *= CALIBRATION_GROWTH
    delay, transition = _calibration_figures(first, corner)
    refined_job = calibration_job(kit, corner, window=CALIBRATION_SPAN * delay, max_step=transition * deck.STEP_FRACTION)
    refined = pool.run([refined_job], title=f"calibration {corner.name}")[0]
    return _calibration_figures(refined, corner)


def timebase(pool, kit, corner):
    nominal = deck.Corner(kit.header.nom_voltage, corner.temperature, corner.section)
    _, nominal_transition = calibrate(pool, kit, nominal)
    delay, transition = calibrate(pool, kit, corner)
    return deck.Timebase(delay=delay, transition=transition, nominal_transition=nominal_transition)


@dataclass
class Grid:
    slews: tuple
    loads: tuple


def corner_grid(kit, base):
    loads = tuple(sorted(set(kit.load_index) | set(ADDED_LOADS)))
    return Grid(slews=tuple(value * base.slew_scale for value in kit.slew_index), loads=loads)


def output_loads(cell, load):
    """The same capacitance on every output, measured or not, as the sign-off bench loads them."""
    return "\n".join(f"c{deck.node(output)} {deck.node(output)} 0 {load:.6g}" for output in cell.outputs)


def arc_groups(cell):
    """Arcs that share one stimulus, so that one deck measures them all."""
    groups = {}
    for arc in cell.arcs:
        shape = tuple((event.pin, event.level, event.moves, event.measured is not None) for event in arc.sequence)
        groups.setdefault((shape, tuple(sorted(arc.initial.items()))), []).append(arc)
    return [tuple(group) for group in groups.values()]


def delay_job(kit, cell, arcs, corner, base, slew, load, aux_slew):
    """One table point of a group of arcs that share their stimulus."""
    plans = [deck.schedule(arc.sequence, arc.initial, corner.vdd, kit.header, slew, load, base, aux_slew,
                           first=deck.START_DELAYS * base.delay)
             for arc in arcs]
    if any(plan.sources != plans[0].sources for plan in plans):
        raise CharacterisationError(f"{', '.join(arc.name for arc in arcs)} do not share one stimulus")
    plan = plans[0]
    pins = sorted({arc.related for arc in arcs} | set(cell.outputs))
    names = " ".join(arc.name for arc in arcs)
    text = deck.render(
        "delay", cell=cell.name, arc=names, vdd=corner.vdd, slew=f"{slew:.6g}", load=f"{load:.6g}",
        section=corner.section, temperature=corner.temperature,
        sources="\n".join(plan.sources[pin] for pin in cell.inputs),
        ports=" ".join({"VDD": "vdd", "VSS": "vss"}.get(port, deck.node(port)) for port in cell.ports),
        loads=output_loads(cell, load), step=f"{base.load_step(load) / 10:.6g}", stop=f"{plan.stop:.9g}",
        max_step=f"{base.load_step(load):.6g}", vectors=" ".join(f"v({deck.node(pin)})" for pin in pins),
    )
    measured = {arc.name: {"output": arc.output, "windows": arc_plan.windows} for arc, arc_plan in zip(arcs, plans)}
    return Job(f"{cell.name} {names} {corner.name} slew {slew:.3g} load {load:.3g}", text,
               measure.arc_events, {"vdd": corner.vdd, "arcs": measured, "limits": measure.thresholds(kit.header)})


@dataclass
class ArcTables:
    """Delay and transition tables of one arc, with the state that set each entry."""
    arc: object
    tables: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


def worst_event(events, out_dir):
    """Greatest delay and greatest transition over the side states of one output edge.

    The two are taken separately, because the state with the slowest delay can
    change across the table and its transition would then jump between entries.
    """
    chosen = [event for event in events if event["out_dir"] == out_dir]
    if not chosen:
        return None, f"no {out_dir} edge measured"
    failed = [event for event in chosen if event["outcome"] != waveform.PASS or event["delay"] is None
              or event["transition"] is None]
    if failed:
        event = failed[0]
        return None, f"{event['state']}: {event['outcome']} ({event['detail']})"
    slowest = max(chosen, key=lambda event: event["delay"])
    widest = max(chosen, key=lambda event: event["transition"])
    return {"delay": slowest["delay"], "transition": widest["transition"],
            "state": slowest["state"], "transition_state": widest["state"]}, ""


def delay_tables(pool, kit, cell, corner, base, grid):
    """All delay and transition tables of a cell at a corner."""
    aux_slew = grid.slews[0]
    jobs, places = [], []
    for group in arc_groups(cell):
        for row, slew in enumerate(grid.slews):
            for column, load in enumerate(grid.loads):
                jobs.append(delay_job(kit, cell, group, corner, base, slew, load, aux_slew))
                places.append((group, row, column))
    results = pool.run(jobs, title=f"{cell.name} delay tables {corner.name}")

    shape = (len(grid.slews), len(grid.loads))
    models = {arc.name: ArcTables(arc) for arc in cell.arcs}
    for arc in cell.arcs:
        for out_dir in arc.edges():
            delay_name, transition_name = DELAY_TABLES[out_dir]
            models[arc.name].tables[delay_name] = np.full(shape, np.nan)
            models[arc.name].tables[transition_name] = np.full(shape, np.nan)
            models[arc.name].states[delay_name] = np.full(shape, "", dtype=object)

    for (group, row, column), result, job in zip(places, results, jobs):
        for arc in group:
            model = models[arc.name]
            if result["status"] != "ok":
                model.misses.append(f"{job.name}: ngspice error: {result.get('message')}")
                continue
            for out_dir in arc.edges():
                event, reason = worst_event(result["figures"]["arcs"][arc.name]["events"], out_dir)
                delay_name, transition_name = DELAY_TABLES[out_dir]
                if event is None:
                    model.misses.append(f"{job.name} {arc.name}: {reason}")
                    continue
                model.tables[delay_name][row, column] = event["delay"]
                model.tables[transition_name][row, column] = event["transition"]
                model.states[delay_name][row, column] = event["state"]
    return models


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in sorted(state.items()))


def capacitance_job(kit, cell, pin, corner, base, slew, state):
    vdd = corner.vdd
    settle = base.settle(0.0)
    ramp_rise = deck.ramp_time(slew, kit.header, RISE)
    ramp_fall = deck.ramp_time(slew, kit.header, FALL)
    start = settle
    fall = start + ramp_rise + settle
    stop = fall + ramp_fall + settle
    sources = [f"v{deck.node(pin)} {deck.node(pin)} 0 pwl(0 0 {start:.9g} 0 {start + ramp_rise:.9g} {vdd} "
               f"{fall:.9g} {vdd} {fall + ramp_fall:.9g} 0)"]
    for other, level in state.items():
        sources.append(f"v{deck.node(other)} {deck.node(other)} 0 {level * vdd}")
    text = deck.render(
        "capacitance", cell=cell.name, pin=pin, vdd=vdd, section=corner.section,
        temperature=corner.temperature, sources="\n".join(sources),
        ports=" ".join({"VDD": "vdd", "VSS": "vss"}.get(port, deck.node(port)) for port in cell.ports),
        step=f"{base.max_step / 10:.6g}", stop=f"{stop:.9g}", max_step=f"{base.max_step:.6g}",
        node=deck.node(pin), source=f"v{deck.node(pin)}",
    )
    windows = {RISE: (start, fall), FALL: (fall, stop)}
    name = " ".join(part for part in (cell.name, "capacitance", pin, state_text(state), corner.name) if part)
    return Job(name, text, measure.pin_charge,
               {"vdd": vdd, "node": deck.node(pin), "source": f"v{deck.node(pin)}", "windows": windows})


def largest_capacitance(per_state, vdd):
    """Greatest rise and greatest fall capacitance over a pin's side states.

    per_state holds (state, figures) pairs, figures being a pin_charge result.
    Returns the capacitances with the state behind each, or None and a reason
    when a state's charge flows the wrong way.
    """
    if not per_state:
        return None, "no side state measured"
    measured = []
    for state, figures in per_state:
        missing = [key for key in ("charge_rise", "charge_fall", "sign_rise", "sign_fall") if key not in (figures or {})]
        if missing:
            raise CharacterisationError(f"{state_text(state)}: capacitance figures lack {', '.join(missing)}")
        if figures["sign_rise"] <= 0 or figures["sign_fall"] >= 0:
            return None, f"{state_text(state)}: charge flows the wrong way"
        measured.append((state, {direction: figures[f"charge_{direction}"] / vdd for direction in (RISE, FALL)}))
    chosen = {}
    for direction in (RISE, FALL):
        state, values = max(measured, key=lambda item: item[1][direction])
        chosen[direction] = values[direction]
        chosen[f"{direction}_state"] = state_text(state)
    chosen["states"] = [{"state": state_text(state), **values} for state, values in measured]
    return chosen, ""


def pin_capacitances(pool, kit, cell, corner, base, grid):
    """Rise and fall capacitance of every input by charge over a full swing, largest over side states."""
    slew = grid.slews[len(grid.slews) // 2]
    places = [(pin, state) for pin in cell.inputs for state in cell.capacitance_states[pin]]
    jobs = [capacitance_job(kit, cell, pin, corner, base, slew, state) for pin, state in places]
    results = pool.run(jobs, title=f"{cell.name} pin capacitance {corner.name}")
    capacitances, misses = {}, []
    for pin in cell.inputs:
        pin_results = [(state, result, job) for (other, state), result, job in zip(places, results, jobs) if other == pin]
        failed = [(job, result) for _, result, job in pin_results if result["status"] != "ok"]
        if failed:
            misses += [f"{job.name}: ngspice error: {result.get('message')}" for job, result in failed]
            continue
        per_state = [(state, result["figures"]) for state, result, _ in pin_results]
        chosen, reason = largest_capacitance(per_state, corner.vdd)
        if chosen is None:
            misses.append(f"{cell.name} {pin} capacitance: {reason}")
            continue
        capacitances[pin] = chosen
    return capacitances, misses
