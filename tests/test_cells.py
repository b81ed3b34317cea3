# Cell table tests
import dataclasses

import numpy as np
import pytest

from fivmin.liberty import characterise, constraint
from fivmin.sim import deck, jobs, rawfile, rules, waveform
from fivmin.sim import kit as kitmod
from fivmin.cells import (
    CELLS, DFRBP_1, DFRBPQ_2, DLHRQ_1, DLLRQ_1, FALL, RISE, CellError, Event, check_cell, get_cell, names_in,
)

# The 1.20 V calibration figures of the named runs, so that no test calibrates
BASE = deck.Timebase(delay=45.1e-12, transition=43.1e-12, nominal_transition=43.1e-12)
CORNER = deck.Corner(1.2)
LOAD = 10e-15
# An output within this share of the supply of a rail is at it
RAIL_SHARE = 0.05


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


# Definitions


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_cell_fits_the_kit_netlist(kit, name):
    say(f"{name}: ports, functions, arcs and sequences against the kit netlist")
    ports = kitmod.subckt_ports(kit.netlist, name)
    assert get_cell(name, ports).ports == ports


def test_names_in_a_function():
    assert names_in("!RESET_B") == ["RESET_B"]
    assert names_in("(IQ & !GATE_N)") == ["IQ", "GATE_N"]


def test_missing_port_fails():
    say("a cell whose ports lack an input is refused")
    garbled = dataclasses.replace(DLHRQ_1, ports=("Q", "D", "RESET_B", "VDD", "VSS"))
    with pytest.raises(CellError, match="lack \\['GATE'\\]"):
        check_cell(garbled)


def test_missing_power_port_fails():
    garbled = dataclasses.replace(DFRBPQ_2, ports=("Q", "CLK", "D", "RESET_B", "VDD"))
    with pytest.raises(CellError, match="VSS"):
        check_cell(garbled)


def test_port_twice_fails():
    garbled = dataclasses.replace(DFRBPQ_2, ports=("Q", "CLK", "CLK", "D", "RESET_B", "VDD", "VSS"))
    with pytest.raises(CellError, match="twice"):
        check_cell(garbled)


def test_function_naming_an_unknown_pin_fails():
    say("a function that names a pin the cell lacks is refused")
    garbled = dataclasses.replace(DLLRQ_1, functions={"Q": "IQ & ENABLE"})
    with pytest.raises(CellError, match="function of Q names unknown ENABLE"):
        check_cell(garbled)


def test_output_without_function_fails():
    garbled = dataclasses.replace(DFRBP_1, functions={"Q": "IQ"})
    with pytest.raises(CellError, match="Q_N has no function"):
        check_cell(garbled)


def test_state_group_naming_an_unknown_pin_fails():
    garbled = dataclasses.replace(DLHRQ_1, state_group={**DLHRQ_1.state_group, "enable": "G"})
    with pytest.raises(CellError, match="enable of the latch group names unknown G"):
        check_cell(garbled)


def test_sequence_naming_an_unknown_pin_fails():
    arc = DLHRQ_1.arcs[0]
    garbled_arc = dataclasses.replace(arc, sequence=arc.sequence + (Event("CLK", 1),))
    garbled = dataclasses.replace(DLHRQ_1, arcs=(garbled_arc,) + DLHRQ_1.arcs[1:])
    with pytest.raises(CellError, match="names unknown input CLK"):
        check_cell(garbled)


def test_constraint_on_an_unknown_output_fails():
    item = DLLRQ_1.constraints[0]
    garbled = dataclasses.replace(DLLRQ_1, constraints=(dataclasses.replace(item, output="Q_N"),))
    with pytest.raises(CellError, match="unknown output Q_N"):
        check_cell(garbled)


def test_ports_out_of_the_netlist_order_fail(kit):
    say("ports in another order than the kit's subcircuit are refused")
    ports = kitmod.subckt_ports(kit.netlist, "sg13g2_dlhrq_1")
    with pytest.raises(CellError, match="differ from the kit netlist"):
        get_cell("sg13g2_dlhrq_1", ports[1:] + ports[:1])


def test_cell_missing_from_the_netlist_fails(kit):
    with pytest.raises(kitmod.KitError, match="no subcircuit sg13g2_nosuchcell_1"):
        kitmod.subckt_ports(kit.netlist, "sg13g2_nosuchcell_1")


def test_subckt_ports_read_continuation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A Y VDD VSS\n.ends\n.subckt wide Q D\n+ GATE RESET_B VDD VSS\nXN1 Q D VSS VSS n\n.ends\n")
    assert kitmod.subckt_ports(netlist, "wide") == ("Q", "D", "GATE", "RESET_B", "VDD", "VSS")


def test_latch_groups():
    assert DLHRQ_1.state_group["enable"] == "GATE" and DLLRQ_1.state_group["enable"] == "!GATE_N"
    for cell in (DLHRQ_1, DLLRQ_1):
        assert cell.state_group["kind"] == "latch"
        assert cell.state_group["data_in"] == "D" and cell.state_group["clear"] == "!RESET_B"
    types = {arc.name: (arc.timing_type, arc.timing_sense) for arc in DLLRQ_1.arcs}
    assert types == {"GATE_N->Q": ("falling_edge", "non_unate"), "D->Q": ("combinational", "positive_unate"),
                     "RESET_B->Q": ("clear", "positive_unate")}
    assert {arc.name: arc.timing_type for arc in DLHRQ_1.arcs}["GATE->Q"] == "rising_edge"


def test_latch_constraints_close_on_the_enable():
    for cell, suffix, close in ((DLHRQ_1, "_falling", FALL), (DLLRQ_1, "_rising", RISE)):
        for item in cell.constraints:
            if item.related != item.pin:
                assert item.timing_type.endswith(suffix) and item.related_dir == close, (cell.name, item.name)
    widths = {item.pin: item.table for item in DLLRQ_1.constraints if item.timing_type == "min_pulse_width"}
    assert widths == {"GATE_N": "fall_constraint", "RESET_B": "fall_constraint"}


def test_latch_reset_states():
    say("the latch's reset arc is measured from a stored 1 with the latch opaque and transparent, and on release")
    arc = next(arc for arc in DLHRQ_1.arcs if arc.related == "RESET_B")
    states = [(event.measured, event.state) for event in arc.sequence if event.measured]
    assert states == [(FALL, "GATE=0 D=0"), (FALL, "GATE=0 D=1"), (FALL, "GATE=1 D=1"), (RISE, "GATE=1 D=1")]


# Sequences against the waveform


def simulate_arc(kit, tmp_path, cell, related):
    """One delay deck of the arcs of a related pin at the first slew and 10 fF, and its waveforms."""
    group = next(group for group in characterise.arc_groups(cell) if group[0].related == related)
    slew = kit.slew_index[0]
    job = characterise.delay_job(kit, cell, group, CORNER, BASE, slew, LOAD, slew)
    raw = jobs.run_deck(job.deck, tmp_path / related.lower(), kit)
    names = sorted({f"v({pin.lower()})" for pin in (related, "Q")})
    vectors = rawfile.read_vectors(raw, ["time"] + names)
    windows = job.args["arcs"][group[0].name]["windows"]
    return vectors, windows


def level_at(vectors, pin, when):
    value = float(np.interp(when, vectors["time"], vectors[f"v({pin.lower()})"]))
    if value > (1 - RAIL_SHARE) * CORNER.vdd:
        return 1
    if value < RAIL_SHARE * CORNER.vdd:
        return 0
    return None


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", [DLHRQ_1, DLLRQ_1], ids=lambda cell: cell.name)
def test_latch_is_transparent_in_its_phase_and_holds_in_the_other(kit, tmp_path, cell):
    enable = cell.clock
    say(f"{cell.name}: Q follows D while {enable} is active, and holds while it is not")
    vectors, windows = simulate_arc(kit, tmp_path, cell, "D")
    # D rises then falls with the latch open: Q follows each edge
    assert [window["out_dir"] for window in windows] == [RISE, FALL]
    assert level_at(vectors, "Q", windows[0]["stop"]) == 1
    assert level_at(vectors, "Q", windows[1]["stop"]) == 0

    vectors, windows = simulate_arc(kit, tmp_path, cell, enable)
    active = cell.state_group["enable"] == enable
    # Q is 1 after the first opening; D falls while closed and Q holds it until the second opening
    assert level_at(vectors, enable, windows[0]["stop"]) == int(active)
    assert level_at(vectors, "Q", windows[0]["stop"]) == 1
    before = windows[1]["start"] - 0.1 * BASE.delay
    assert level_at(vectors, enable, before) == int(not active)
    assert level_at(vectors, "Q", before) == 1
    assert level_at(vectors, "Q", windows[1]["stop"]) == 0


@pytest.mark.ngspice
def test_flop_captures_on_the_rising_clock_only(kit, tmp_path):
    say("sg13g2_dfrbpq_2: Q takes D on the rising CLK edge and holds it while CLK falls and D moves")
    vectors, windows = simulate_arc(kit, tmp_path, DFRBPQ_2, "CLK")
    assert level_at(vectors, "Q", windows[0]["start"]) == 0
    assert level_at(vectors, "Q", windows[0]["stop"]) == 1
    # CLK fell and D fell before the second rising edge
    before = windows[1]["start"] - 0.1 * BASE.delay
    assert level_at(vectors, "CLK", before) == 0
    assert level_at(vectors, "Q", before) == 1
    assert level_at(vectors, "Q", windows[1]["stop"]) == 0


@pytest.mark.ngspice
def test_latch_reset_clears_and_its_release_passes_d(kit, tmp_path):
    say("sg13g2_dlhrq_1: RESET_B clears Q in every side state, and its release with the latch open brings D back")
    vectors, windows = simulate_arc(kit, tmp_path, DLHRQ_1, "RESET_B")
    assert [window["out_dir"] for window in windows] == [FALL, FALL, FALL, RISE]
    for window in windows:
        assert level_at(vectors, "Q", window["start"]) == (1 if window["out_dir"] == FALL else 0), window["state"]
        assert level_at(vectors, "Q", window["stop"]) == (0 if window["out_dir"] == FALL else 1), window["state"]


# Pass rules on latch trials


def latch_trial(kit, tmp_path, name, skew):
    """One trial of a constraint of sg13g2_dlhrq_1 at the first slew, and its figures."""
    item = next(item for item in DLHRQ_1.constraints if item.name == name)
    slew = kit.slew_index[0]
    job = constraint.trial_job(kit, DLHRQ_1, item, CORNER, BASE, slew, slew, skew, slew)
    raw = jobs.run_deck(job.deck, tmp_path / f"trial_{skew * 1e12:+.0f}", kit)
    return item, job.measure(raw, **job.args)


@pytest.mark.ngspice
def test_latch_capture_passes_long_and_fails_late(kit, tmp_path):
    name = "RESET_B/recovery_falling/rise_constraint"
    say(f"sg13g2_dlhrq_1 {name}: a release long before GATE falls captures; 12 ps after it, Q rises late")
    slew = kit.slew_index[0]
    item, reference = latch_trial(kit, tmp_path, name, constraint.long_skew(BASE, kit.header, slew, slew))
    assert rules.judge(item.rule, reference, reference).passed
    _, late = latch_trial(kit, tmp_path, name, -12e-12)
    verdict = rules.judge(item.rule, late, reference)
    say(f"  long-skew delay {reference['delay'] * 1e12:.2f} ps, at -12 ps {late['delay'] * 1e12:.2f} ps: {verdict.outcome}")
    assert not verdict.passed and verdict.outcome == waveform.LATE


@pytest.mark.ngspice
def test_latch_no_change_passes_long_and_fails_on_a_glitch(kit, tmp_path):
    name = "D/hold_falling/rise_constraint"
    say(f"sg13g2_dlhrq_1 {name}: D rising long after GATE falls leaves Q low; 300 ps before, Q moves")
    item, steady = latch_trial(kit, tmp_path, name, 1e-9)
    assert rules.judge(item.rule, steady).passed
    _, moved = latch_trial(kit, tmp_path, name, -300e-12)
    verdict = rules.judge(item.rule, moved)
    say(f"  at -300 ps: {verdict.outcome} ({verdict.detail})")
    assert not verdict.passed and verdict.outcome == waveform.WRONG


def test_extra_port_fails():
    garbled = dataclasses.replace(DFRBPQ_2, ports=("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"))
    with pytest.raises(CellError, match="neither input nor output \\['Q_N'\\]"):
        check_cell(garbled)


def test_initial_state_missing_an_input_fails():
    arc = DLHRQ_1.arcs[1]
    garbled_arc = dataclasses.replace(arc, initial={"GATE": 0, "D": 0})
    garbled = dataclasses.replace(DLHRQ_1, arcs=(DLHRQ_1.arcs[0], garbled_arc, DLHRQ_1.arcs[2]))
    with pytest.raises(CellError, match="not every input"):
        check_cell(garbled)


def test_capacitance_states_missing_an_input_fail():
    states = {pin: value for pin, value in DLLRQ_1.capacitance_states.items() if pin != "D"}
    with pytest.raises(CellError, match="capacitance states cover"):
        check_cell(dataclasses.replace(DLLRQ_1, capacitance_states=states))


def test_timing_type_against_the_wrong_related_edge_fails():
    print("a setup_falling table whose related edge rises is refused", flush=True)
    item = DLHRQ_1.constraints[0]
    garbled = dataclasses.replace(DLHRQ_1, constraints=(dataclasses.replace(item, related_edge=RISE),))
    with pytest.raises(CellError, match="timed against a rise edge of GATE"):
        check_cell(garbled)


def test_netlist_ports_in_lower_case_pass():
    assert check_cell(DLLRQ_1, tuple(port.lower() for port in DLLRQ_1.ports)) is DLLRQ_1


def test_subckt_ports_skip_comments_and_indented_continuations(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt wide Q D\n* inputs\n  + GATE RESET_B\n+ VDD VSS\n.ends\n")
    assert kitmod.subckt_ports(netlist, "wide") == ("Q", "D", "GATE", "RESET_B", "VDD", "VSS")
