# Scan flop and clock gate tests
import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from fivmin.cells import FALL, NO_CHANGE, PULSE, RISE, SDFBBP_1, SLGCP_1, CellError, check_cell
from fivmin.liberty import characterise, constraint, writer
from fivmin.sim import deck, jobs, rawfile, rules, waveform
from fivmin.sim import kit as kitmod

# The 1.20 V calibration figures of the named runs, so that no test calibrates
BASE = deck.Timebase(delay=45.1e-12, transition=43.1e-12, nominal_transition=43.1e-12)
CORNER = deck.Corner(1.2)
LOAD = 10e-15
RAIL_SHARE = 0.05
# The 0.50 V calibration, from characterise.timebase at commit 6e3055c, whose decks the release build ran
BASE_050 = deck.Timebase(delay=1.512471173494685e-09, transition=1.3901678078185907e-09,
                         nominal_transition=4.3131388472797966e-11)
CORNER_050 = deck.Corner(0.5)
RELEASE2_050 = Path(__file__).resolve().parents[1] / "lib" / "release2" / "fivmin_sg13g2_tt_0p50V_25C.lib"


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


def level(vectors, pin, when):
    value = float(np.interp(when, vectors["time"], vectors[f"v({pin.lower()})"]))
    if value > (1 - RAIL_SHARE) * CORNER.vdd:
        return 1
    if value < RAIL_SHARE * CORNER.vdd:
        return 0
    return None


def simulate_group(kit, tmp_path, cell, arc_name):
    """The delay deck of the arc group holding arc_name at the first slew and 10 fF, with its waveforms."""
    group = next(group for group in characterise.arc_groups(cell) if arc_name in [arc.name for arc in group])
    slew = kit.slew_index[0]
    job = characterise.delay_job(kit, cell, group, CORNER, BASE, slew, LOAD, slew)
    # Write every pin, not only those the deck measures
    names = [f"v({pin.lower()})" for pin in cell.inputs + cell.outputs]
    text = "\n".join(f"write out.raw {' '.join(names)}" if line.startswith("write out.raw") else line
                     for line in job.deck.splitlines())
    raw = jobs.run_deck(text, tmp_path / arc_name.replace("->", "_").replace("[", "_").strip("]!"), kit)
    vectors = rawfile.read_vectors(raw, ["time"] + names)
    return vectors, job.args["arcs"][arc_name]["windows"]


# Scan flop definition


def test_scan_flop_state_group():
    say("sg13g2_sdfbbp_1: SCE picks SCD over D, RESET_B clears, SET_B presets, and Q wins when both are low")
    group = SDFBBP_1.state_group
    assert group["next_state"] == "(SCE*SCD)+(!SCE*D)"
    assert (group["clear"], group["preset"]) == ("!RESET_B", "!SET_B")
    assert (group["clear_preset_var1"], group["clear_preset_var2"]) == ("H", "L")
    assert SDFBBP_1.held == {"SCD": 0, "SCE": 0, "SET_B": 1}


def test_scan_flop_arcs_and_conditions():
    names = [arc.name for arc in SDFBBP_1.arcs]
    say(f"sg13g2_sdfbbp_1 arcs: {', '.join(names)}")
    assert names[:4] == ["CLK->Q[!SCE]", "CLK->Q[SCE]", "CLK->Q_N[!SCE]", "CLK->Q_N[SCE]"]
    types = {arc.name: (arc.timing_type, arc.timing_sense) for arc in SDFBBP_1.arcs}
    assert types["RESET_B->Q"] == ("clear", "positive_unate")
    assert types["SET_B->Q"] == ("preset", "negative_unate")
    assert types["RESET_B->Q_N"] == ("preset", "negative_unate")
    assert types["SET_B->Q_N"] == ("clear", "positive_unate")


def test_scan_flop_constraint_tables():
    tables = sorted({item.table_name for item in SDFBBP_1.constraints})
    say(f"sg13g2_sdfbbp_1: {len(tables)} constraint tables")
    for pin in ("D", "SCD", "SCE"):
        for kind in ("setup_rising", "hold_rising"):
            for edge in ("rise_constraint", "fall_constraint"):
                assert f"{pin}/{kind}/{edge}" in tables
    for pin in ("RESET_B", "SET_B"):
        assert f"{pin}/recovery_rising/rise_constraint" in tables
        assert f"{pin}/removal_rising/rise_constraint" in tables
        assert f"{pin}/min_pulse_width/fall_constraint" in tables
    assert "CLK/min_pulse_width/rise_constraint" in tables and "CLK/min_pulse_width/fall_constraint" in tables
    assert len(tables) == 20


def test_scan_data_pins_hold_the_level_not_captured():
    say("each D or SCD capture holds the unselected data pin at the level that Q must not take")
    for item in SDFBBP_1.constraints:
        if item.pin not in ("D", "SCD") or item.kind not in ("setup", "hold"):
            continue
        other = "SCD" if item.pin == "D" else "D"
        levels = dict(item.initial)
        for event in item.prelude:
            levels[event.pin] = event.level
        captured = 1 if item.out_dir == RISE else 0
        assert levels["SCE"] == (1 if item.pin == "SCD" else 0), item.name
        assert levels[other] == 1 - captured, item.name


def test_preset_variable_garbled_fails():
    garbled = dataclasses.replace(SDFBBP_1, state_group={**SDFBBP_1.state_group, "clear_preset_var1": "high"})
    with pytest.raises(writer.LibertyError, match="clear_preset_var1"):
        writer._state_group(garbled)


def test_scan_flop_held_pin_unknown_fails():
    garbled = dataclasses.replace(SDFBBP_1, held={"SE": 0})
    with pytest.raises(CellError, match="held"):
        check_cell(garbled)


# Scan flop against the netlist


@pytest.mark.ngspice
def test_both_asserted_gives_the_preset_variables(kit, tmp_path):
    say("sg13g2_sdfbbp_1: with SET_B and RESET_B both low, Q and Q_N are read from ngspice")
    vdd = CORNER.vdd
    text = deck.render(
        "delay", cell=SDFBBP_1.name, arc="SET_B and RESET_B low", vdd=vdd, slew="0", load=f"{LOAD:.6g}",
        section=CORNER.section, temperature=CORNER.temperature,
        sources="\n".join([
            "vclk clk 0 0", "vd d 0 0", "vscd scd 0 0", "vsce sce 0 0",
            # Reset first, then set joins it, then reset alone again; set first, then reset joins it
            f"vset_b set_b 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0)",
            f"vreset_b reset_b 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 6n 0 6.05n {vdd} 10n {vdd} 10.05n 0)",
        ]),
        ports="q q_n clk d reset_b scd sce set_b vdd vss",
        loads=characterise.output_loads(SDFBBP_1, LOAD), step="1e-12", stop="12e-9", max_step="10e-12",
        vectors="v(q) v(q_n)",
    )
    raw = jobs.run_deck(text, tmp_path / "both", kit)
    vectors = rawfile.read_vectors(raw, ["time", "v(q)", "v(q_n)"])
    levels = {when: (level(vectors, "Q", when * 1e-9), level(vectors, "Q_N", when * 1e-9))
              for when in (1.9, 3.9, 5.9, 11.9)}
    say(f"  Q, Q_N at 1.9 ns (reset), 3.9 (both), 5.9 (reset), 11.9 ns (both): {levels}")
    expected = {"H": 1, "L": 0}
    both = (expected[SDFBBP_1.state_group["clear_preset_var1"]], expected[SDFBBP_1.state_group["clear_preset_var2"]])
    assert levels[1.9] == (0, 1) and levels[5.9] == (0, 1)
    assert levels[3.9] == both and levels[11.9] == both


@pytest.mark.ngspice
@pytest.mark.parametrize("arc_name, data", [("CLK->Q[!SCE]", "D"), ("CLK->Q[SCE]", "SCD")])
def test_scan_flop_captures_the_selected_pin(kit, tmp_path, arc_name, data):
    say(f"sg13g2_sdfbbp_1 {arc_name}: Q takes {data} on each rising CLK, whatever the other data pin holds")
    vectors, windows = simulate_group(kit, tmp_path, SDFBBP_1, arc_name)
    assert [window["out_dir"] for window in windows] == [RISE, FALL, RISE, FALL]
    for window in windows:
        captured = 1 if window["out_dir"] == RISE else 0
        assert level(vectors, data, window["start"]) == captured, window["state"]
        assert level(vectors, "Q", window["start"]) == 1 - captured, window["state"]
        assert level(vectors, "Q", window["stop"]) == captured, window["state"]
        assert level(vectors, "Q_N", window["stop"]) == 1 - captured, window["state"]


@pytest.mark.ngspice
@pytest.mark.parametrize("arc_name", ["RESET_B->Q", "SET_B->Q"])
def test_scan_flop_asynchronous_pins_in_every_side_state(kit, tmp_path, arc_name):
    say(f"sg13g2_sdfbbp_1 {arc_name}: each of the 8 side states starts at the other rail and moves Q")
    vectors, windows = simulate_group(kit, tmp_path, SDFBBP_1, arc_name)
    edge = FALL if arc_name.startswith("RESET_B") else RISE
    assert len(windows) == 8 and {window["out_dir"] for window in windows} == {edge}
    for window in windows:
        after = 1 if edge == RISE else 0
        assert level(vectors, "Q", window["start"]) == 1 - after, window["state"]
        assert level(vectors, "Q", window["stop"]) == after, window["state"]
        assert level(vectors, "Q_N", window["stop"]) == 1 - after, window["state"]


# Clock gate definition


def test_clock_gate_groups_and_attributes():
    say("sg13g2_slgcp_1: a latch open while CLK is low, GCLK = CLK and the latched enable")
    assert SLGCP_1.state_group == {"kind": "latch", "variables": ("IQ", "IQN"), "enable": "!CLK",
                                   "data_in": "GATE+SCE"}
    assert SLGCP_1.functions == {"GCLK": "CLK*IQ"}
    assert dict(SLGCP_1.attributes) == {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
    assert {pin: dict(pairs) for pin, pairs in SLGCP_1.pin_attributes.items()} == {
        "CLK": {"clock_gate_clock_pin": "true"}, "GATE": {"clock_gate_enable_pin": "true"},
        "SCE": {"clock_gate_test_pin": "true"}, "GCLK": {"clock_gate_out_pin": "true"}}


def test_clock_gate_rules():
    say("GCLK must pulse where the enable is high at CLK rising, and must not move where it is low")
    rules_of = {item.name: item.rule for item in SLGCP_1.constraints}
    for pin in ("GATE", "SCE"):
        assert rules_of[f"{pin}/setup_rising/rise_constraint"] == PULSE
        assert rules_of[f"{pin}/hold_rising/fall_constraint"] == PULSE
        assert rules_of[f"{pin}/setup_rising/fall_constraint"] == NO_CHANGE
        assert rules_of[f"{pin}/hold_rising/rise_constraint"] == NO_CHANGE
    assert all(item.returns for item in SLGCP_1.constraints)


def test_pin_attribute_on_an_unknown_pin_fails():
    garbled = dataclasses.replace(SLGCP_1, pin_attributes={"ENABLE": (("clock_gate_enable_pin", "true"),)})
    with pytest.raises(CellError, match="ENABLE"):
        check_cell(garbled)


# Clock gate deck


def returning_trial_points(skew, high):
    item = next(item for item in SLGCP_1.constraints if item.name == "GATE/setup_rising/rise_constraint")
    header = kitmod.load_kit().header
    points = {pin: [(0.0, 0.0)] for pin in SLGCP_1.inputs}
    levels = dict(item.initial)
    slew = 0.1e-9
    return item, constraint.place_test(item, points, levels, 1e-9, CORNER.vdd, header, slew, slew, skew, 1e-9,
                                       high=high), header, slew


def test_returning_clock_falls_after_its_high_time():
    high = 0.5e-9
    item, block, header, slew = returning_trial_points(50e-12, high)
    clock = block.points["CLK"]
    say(f"CLK points of a returning trial: {clock}")
    rise_ramp = deck.ramp_time(slew, header, RISE)
    assert [value for _, value in clock] == [0.0, 0.0, CORNER.vdd, CORNER.vdd, 0.0]
    assert clock[3][0] - clock[2][0] == pytest.approx(high, rel=1e-12)
    assert clock[2][0] - clock[1][0] == pytest.approx(rise_ramp, rel=1e-12)
    assert block.stop == pytest.approx(clock[4][0] + 1e-9, rel=1e-12)


@pytest.mark.parametrize("high", [None, 0.0, -1e-12])
def test_returning_clock_without_a_high_time_fails(high):
    with pytest.raises(constraint.SearchError, match="high time"):
        returning_trial_points(50e-12, high)


def pwl_points(text, pin):
    found = re.search(rf"^v{pin.lower()} {pin.lower()} 0 pwl\(([^)]*)\)", text, re.MULTILINE)
    assert found, f"no PWL source of {pin}"
    values = [float(value) for value in found.group(1).split()]
    return list(zip(values[0::2], values[1::2]))


@pytest.mark.parametrize("high, expected", [(None, constraint.RETURN_HIGH_DELAYS * BASE_050.delay), (400e-9, 400e-9)])
def test_returning_clock_stays_high_until_the_latch_has_settled(kit, high, expected):
    say(f"sg13g2_slgcp_1 GATE/hold_rising/rise_constraint at 0.50 V: CLK stays high {expected * 1e9:.4g} ns after "
        f"its ramp ({'the method' if high is None else 'given'})")
    item = next(item for item in SLGCP_1.constraints if item.name == "GATE/hold_rising/rise_constraint")
    slew = 2.25617e-9
    job = constraint.trial_job(kit, SLGCP_1, item, CORNER_050, BASE_050, slew, slew, 0.0, slew, high=high)
    clock = pwl_points(job.deck, "CLK")
    assert [value for _, value in clock][-3:] == [CORNER_050.vdd, CORNER_050.vdd, 0.0]
    assert clock[-2][0] - clock[-3][0] == pytest.approx(expected, rel=1e-6)
    assert job.args["stop"] > clock[-1][0] + constraint.STEADY_TAIL_DELAYS * BASE_050.delay * 0.999


def gate_trial(kit, tmp_path, name, skew):
    item = next(item for item in SLGCP_1.constraints if item.name == name)
    slew = kit.slew_index[0]
    job = constraint.trial_job(kit, SLGCP_1, item, CORNER, BASE, slew, slew, skew, slew)
    raw = jobs.run_deck(job.deck, tmp_path / f"{name.replace('/', '_')}_{skew * 1e12:+.1f}", kit)
    return item, job.measure(raw, **job.args)


@pytest.mark.ngspice
def test_late_gate_with_a_doubled_delay_fails(kit, tmp_path):
    name = "GATE/setup_rising/rise_constraint"
    say(f"sg13g2_slgcp_1 {name}: a GATE so late that CLK to GCLK has doubled fails, and so does one whose GCLK "
        f"is late by more than 10 % while its width is still within 10 %")
    slew = kit.slew_index[0]
    item, reference = gate_trial(kit, tmp_path, name, constraint.long_skew(BASE, kit.header, slew, slew))
    assert reference["outcome"] == waveform.PASS
    assert rules.judge(item.rule, reference, reference).passed
    # Bisect the GATE arrival between no pulse and the long skew until GCLK pulses full height with at
    # least twice the long-skew delay, keeping every late trial on the way
    early, late = constraint.long_skew(BASE, kit.header, slew, slew), 0.0
    _, figures = gate_trial(kit, tmp_path, name, late)
    assert figures["outcome"] == waveform.NO_EDGE, "GATE at the CLK edge still opens the gate"
    doubled, narrow_enough = None, None
    for _ in range(40):
        skew = (early + late) / 2
        _, figures = gate_trial(kit, tmp_path, name, skew)
        say(f"  skew {skew * 1e12:+.4f} ps: {figures['outcome']}, delay "
            f"{(figures.get('delay') or 0) * 1e12:.1f} ps, width {(figures.get('width') or 0) * 1e12:.1f} ps")
        if figures["outcome"] != waveform.PASS:
            late = skew
            continue
        share = figures["delay"] / reference["delay"]
        width_share = abs(figures["width"] - reference["width"]) / reference["width"]
        if 1 + rules.PUSH_OUT < share and width_share < rules.PULSE_TOLERANCE and narrow_enough is None:
            narrow_enough = figures
        if share >= 2:
            doubled = figures
            break
        early = skew
    assert doubled is not None, "no GATE arrival gave a full pulse with a doubled delay"
    assert narrow_enough is not None, "no late trial kept its width within 10 %"
    for what, figures in (("width within 10 %", narrow_enough), ("doubled", doubled)):
        verdict = rules.judge(item.rule, figures, reference)
        say(f"  {what}: long-skew delay {reference['delay'] * 1e12:.1f} ps, trial {figures['delay'] * 1e12:.1f} ps, "
            f"width {figures['width'] * 1e12:.1f} against {reference['width'] * 1e12:.1f} ps: {verdict.outcome} "
            f"({verdict.detail})")
        assert not verdict.passed and verdict.outcome == waveform.LATE


@pytest.mark.ngspice
def test_gate_falling_too_soon_after_clk_fails(kit, tmp_path):
    name = "GATE/hold_rising/fall_constraint"
    say(f"sg13g2_slgcp_1 {name}: GATE falling long after CLK gives a full pulse; falling before CLK, none")
    slew = kit.slew_index[0]
    item, reference = gate_trial(kit, tmp_path, name, constraint.long_skew(BASE, kit.header, slew, slew))
    assert rules.judge(item.rule, reference, reference).passed
    _, early = gate_trial(kit, tmp_path, name, -100e-12)
    verdict = rules.judge(item.rule, early, reference)
    say(f"  at -100 ps: {verdict.outcome} ({verdict.detail})")
    assert not verdict.passed


@pytest.mark.ngspice
def test_gate_low_at_clk_keeps_gclk_low(kit, tmp_path):
    name = "GATE/setup_rising/fall_constraint"
    say(f"sg13g2_slgcp_1 {name}: GATE falling long before CLK leaves GCLK low; after CLK, GCLK pulses")
    item, steady = gate_trial(kit, tmp_path, name, 1e-9)
    assert rules.judge(item.rule, steady).passed
    _, late = gate_trial(kit, tmp_path, name, -100e-12)
    verdict = rules.judge(item.rule, late)
    say(f"  at -100 ps: {verdict.outcome} ({verdict.detail})")
    assert not verdict.passed and verdict.outcome == waveform.WRONG


@pytest.mark.ngspice
def test_gclk_follows_clk_in_every_enabled_state(kit, tmp_path):
    say("sg13g2_slgcp_1 CLK->GCLK: GCLK rises and falls with CLK when GATE, SCE or both enable it")
    vectors, windows = simulate_group(kit, tmp_path, SLGCP_1, "CLK->GCLK")
    assert [window["out_dir"] for window in windows] == [RISE, FALL] * 3
    for window in windows:
        after = 1 if window["out_dir"] == RISE else 0
        assert level(vectors, "GCLK", window["start"]) == 1 - after, window["state"]
        assert level(vectors, "GCLK", window["stop"]) == after, window["state"]


def test_test_cell_naming_an_unknown_pin_fails():
    garbled = dataclasses.replace(SDFBBP_1, test_cell={"next_state": "D", "signal_type": {"SI": "test_scan_in"}})
    with pytest.raises(CellError, match="test_cell names unknown SI"):
        check_cell(garbled)
    with pytest.raises(CellError, match="no next_state"):
        check_cell(dataclasses.replace(SDFBBP_1, test_cell={"signal_type": {}}))


# Committed clock-gate hold entries


def group_bodies(text, header):
    """Text inside the braces of every group whose header matches; none found fails."""
    bodies = []
    for found in re.finditer(header, text):
        start = text.index("{", found.end() - 1) + 1
        depth, at = 1, start
        while depth:
            at += 1
            assert at < len(text), f"group {header!r} never closes"
            depth += {"{": 1, "}": -1}.get(text[at - 1], 0)
        bodies.append(text[start:at - 1])
    assert bodies, f"no group {header!r}"
    return bodies


def group_body(text, header):
    return group_bodies(text, header)[0]


def numbers(text, name):
    found = re.search(rf"{name}\s*\(([^;]*)\);", text)
    assert found, f"no {name}"
    rows = re.findall(r'"([^"]*)"', found.group(1))
    return [[float(value) for value in row.split(",")] for row in rows]


def constraint_table(path, cell, pin, related, timing_type, kind):
    """index_1, index_2 and values in ns of one constraint table of a committed library."""
    # A test_cell group holds pins of the same names, without timing
    for body in group_bodies(group_body(path.read_text(), rf"cell \({cell}\) {{"), rf"pin \({pin}\) {{"):
        for timing in group_bodies(body, r"timing \(\) {") if "timing () {" in body else ():
            if f'related_pin : "{related}";' in timing and f"timing_type : {timing_type};" in timing:
                table = group_body(timing, rf"{kind} \(\w+\) {{")
                return numbers(table, "index_1")[0], numbers(table, "index_2")[0], numbers(table, "values")
    raise AssertionError(f"{cell} {pin} has no {timing_type} table against {related}")


def test_constraint_table_reader_passes_over_the_test_cell():
    index_1, index_2, values = constraint_table(RELEASE2_050, "sg13g2_sdfbbp_1", "D", "CLK", "setup_rising",
                                                "rise_constraint")
    assert len(index_1) == len(index_2) == len(values) == 9 and all(len(row) == 9 for row in values)


def test_constraint_table_reader_fails_on_a_missing_table():
    with pytest.raises(AssertionError, match="no hold_falling"):
        constraint_table(RELEASE2_050, "sg13g2_slgcp_1", "GATE", "CLK", "hold_falling", "rise_constraint")


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending arc:sg13g2_slgcp_1/hold/tt_0p50V_25C): the "
                                       "0.50 V library leaves the clock gate's hold class out")
def test_committed_gate_hold_entry_keeps_gclk_low_through_a_long_high_phase(kit, tmp_path):
    name, row, column, high = "GATE/hold_rising/rise_constraint", 1, 4, 400e-9
    item = next(item for item in SLGCP_1.constraints if item.name == name)
    index_1, index_2, values = constraint_table(RELEASE2_050, "sg13g2_slgcp_1", "GATE", "CLK", "hold_rising",
                                                "rise_constraint")
    constrained, related, entry = index_1[row] * 1e-9, index_2[column] * 1e-9, values[row][column] * 1e-9
    say(f"sg13g2_slgcp_1 {name} at 0.50 V, point {row},{column} (constrained {constrained * 1e9:.4g} ns, related "
        f"{related * 1e9:.4g} ns): GATE at the committed entry {entry * 1e12:.1f} ps, CLK high for "
        f"{high * 1e9:g} ns, keeps GCLK within {waveform.RAIL_BAND_PCT:g} % of ground")
    aux = characterise.corner_grid(kit, BASE_050).slews[0]
    job = constraint.trial_job(kit, SLGCP_1, item, CORNER_050, BASE_050, constrained, related, entry, aux, high=high)
    raw = jobs.run_deck(job.deck, tmp_path / "gate_hold", kit)
    figures = job.measure(raw, **job.args)
    verdict = rules.judge(item.rule, figures)
    say(f"  {verdict.outcome}: {verdict.detail}")
    assert verdict.passed
