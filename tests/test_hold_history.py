# Hold entries after a late data move
import dataclasses
from pathlib import Path

import pytest

from fivmin import cells
from fivmin.cells import DFRBP_1, DLHRQ_1, DLLRQ_1, SDFBBP_1, SLGCP_1, Event
from fivmin.liberty import characterise, constraint
from fivmin.sim import deck, jobs, rules
from fivmin.sim import kit as kitmod

from test_scan_gate import BASE, BASE_050, CORNER, CORNER_050, constraint_table

LIB = Path(__file__).resolve().parents[1] / "lib"
RELEASE_050 = LIB / "release" / "fivmin_sg13g2_tt_0p50V_25C.lib"
RELEASE2_120 = LIB / "release2" / "fivmin_sg13g2_tt_1p20V_25C.lib"


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


def moved(cell, name):
    """A hold table's trial with its pin starting at the other level and reaching the held one last."""
    item = next(item for item in cell.constraints if item.name == name)
    prelude = tuple(event for event in item.prelude if event.pin != item.pin) + (Event(item.pin, 1 - item.level),)
    return dataclasses.replace(item, initial={**item.initial, item.pin: item.level}, prelude=prelude)


def trial(kit, tmp_path, cell, item, corner, base, constrained, related, skew, gap):
    """One trial of the build's deck with every prelude event `gap` after the one before."""
    aux = characterise.corner_grid(kit, base).slews[0]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(constraint, "PRELUDE_GAP_DELAYS", gap / base.delay)
        job = constraint.trial_job(kit, cell, item, corner, base, constrained, related, skew, aux)
    raw = jobs.run_deck(job.deck, tmp_path / f"skew_{skew * 1e12:.1f}", kit)
    return job.measure(raw, **job.args)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending arc:sg13g2_dlhrq_1/D/hold_falling/tt_0p50V_25C): "
                                       "lib/release leaves the latch's 0.50 V hold class out, so there is no entry to try")
def test_committed_latch_hold_entry_keeps_q_after_d_moved_40_ns_before(kit, tmp_path):
    name, row, column, gap = "D/hold_falling/rise_constraint", 1, 4, 40e-9
    item = moved(DLHRQ_1, name)
    index_1, index_2, values = constraint_table(RELEASE_050, "sg13g2_dlhrq_1", "D", "GATE", "hold_falling",
                                                "rise_constraint")
    constrained, related, entry = index_1[row] * 1e-9, index_2[column] * 1e-9, values[row][column] * 1e-9
    say(f"sg13g2_dlhrq_1 {name} at 0.50 V, point {row},{column} (constrained {constrained * 1e9:.4g} ns, related "
        f"{related * 1e9:.4g} ns): D falls {gap * 1e9:g} ns before the test edges, rises at the committed entry "
        f"{entry * 1e12:.1f} ps after GATE falls, and Q must stay low")
    figures = trial(kit, tmp_path, DLHRQ_1, item, CORNER_050, BASE_050, constrained, related, entry, gap)
    verdict = rules.judge(item.rule, figures)
    say(f"  {verdict.outcome}: {verdict.detail}")
    assert verdict.passed


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending arc:sg13g2_sdfbbp_1/hold/tt_1p20V_25C): "
                                       "lib/release2 leaves the scan flop's 1.20 V hold class out, so there is no "
                                       "entry to try")
def test_committed_scd_hold_entry_holds_after_scd_rose_5_ns_before(kit, tmp_path):
    name, row, column, gap = "SCD/hold_rising/fall_constraint", 1, 4, 5e-9
    item = moved(SDFBBP_1, name)
    index_1, index_2, values = constraint_table(RELEASE2_120, "sg13g2_sdfbbp_1", "SCD", "CLK", "hold_rising",
                                                "fall_constraint")
    constrained, related, entry = index_1[row] * 1e-9, index_2[column] * 1e-9, values[row][column] * 1e-9
    aux = characterise.corner_grid(kit, BASE).slews[0]
    # The reference is the same history with SCD falling long after CLK
    far = 2 * constraint.long_skew(BASE, kit.header, aux, related)
    say(f"sg13g2_sdfbbp_1 {name} at 1.20 V, point {row},{column} (constrained {constrained * 1e9:.4g} ns, related "
        f"{related * 1e9:.4g} ns): SCD rises {gap * 1e9:g} ns before the test edges and falls at the committed "
        f"entry {entry * 1e12:.1f} ps; CLK to Q within {100 * rules.PUSH_OUT:g} % of SCD falling "
        f"{far * 1e9:.3g} ns after CLK")
    reference = trial(kit, tmp_path, SDFBBP_1, item, CORNER, BASE, aux, related, far, gap)
    say(f"  reference: {reference['outcome']}, CLK to Q {reference['delay'] * 1e12:.2f} ps")
    figures = trial(kit, tmp_path, SDFBBP_1, item, CORNER, BASE, constrained, related, entry, gap)
    verdict = rules.judge(item.rule, figures, reference)
    delay = f"{figures['delay'] * 1e12:.2f} ps" if figures.get("delay") else "none"
    say(f"  {verdict.outcome}: CLK to Q {delay}; {verdict.detail}")
    assert verdict.passed


# Moved side states


def moved_state(cell, name):
    return next((item for item in cell.constraints if item.name == f"{name}/{name.split('/')[0]}-moved"), None)


@pytest.mark.parametrize("cell", [DFRBP_1, DLHRQ_1, DLLRQ_1, SDFBBP_1, SLGCP_1], ids=lambda cell: cell.name)
def test_every_hold_table_has_its_pin_moving_last(cell):
    holds = [item for item in cell.constraints if item.timing_type.startswith("hold") and not item.state]
    assert holds
    for item in holds:
        state = moved_state(cell, item.name) or item
        held = 1 - item.level
        say(f"{cell.name} {state.name}: {item.pin} from {state.initial[item.pin]} to {held} last")
        assert state.initial[item.pin] == item.level
        assert state.prelude[-1] == Event(item.pin, held)
        assert [event for event in state.prelude if event.pin == item.pin] == [Event(item.pin, held)]


def test_no_moved_state_where_the_pin_already_moves_last():
    names = [item.name for item in DFRBP_1.constraints]
    say("sg13g2_dfrbp_1 hold rise already ends its prelude with D falling, hold fall gets a moved state")
    assert "D/hold_rising/rise_constraint/D-moved" not in names
    assert "D/hold_rising/fall_constraint/D-moved" in names


def test_moved_states_leave_other_tables_alone():
    for cell in (DFRBP_1, SDFBBP_1, SLGCP_1):
        moved_names = [item.name for item in cell.constraints if item.state.endswith("-moved")]
        say(f"{cell.name}: {len(moved_names)} moved states")
        assert all("/hold_" in name for name in moved_names)
        assert len(set(item.name for item in cell.constraints)) == len(cell.constraints)


def test_moved_state_of_a_table_without_prelude():
    item = next(item for item in SLGCP_1.constraints if item.name == "GATE/hold_rising/rise_constraint")
    state = moved_state(SLGCP_1, item.name)
    say(f"sg13g2_slgcp_1 {state.name}: {state.initial} then {state.prelude}")
    assert item.prelude == ()
    assert state.initial["GATE"] == 1 and state.prelude == (Event("GATE", 0),)


def test_a_moved_state_is_never_moved_again():
    item = next(item for item in SLGCP_1.constraints if item.state == "GATE-moved")
    again = cells._moved((item,))
    say(f"{item.name} passed through again: {[state.name for state in again]}")
    assert again == (item,)


# A move at the setup entry


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending arc:sg13g2_dllrq_1/D/hold_rising/tt_0p50V_25C): "
                                       "lib/release leaves the latch's 0.50 V hold class out, so there is no entry to try")
def test_latch_keeps_d_that_rose_at_the_setup_entry_and_fell_within_hold(kit, tmp_path):
    row, column = 1, 4
    from fivmin.cells import RISE
    from fivmin.sim.jobs import Pool
    lib = RELEASE_050
    setup = next(item for item in DLLRQ_1.constraints if item.name == "D/setup_rising/rise_constraint")
    index_1, index_2, setups = constraint_table(lib, "sg13g2_dllrq_1", "D", "GATE_N", "setup_rising", "rise_constraint")
    holds = constraint_table(lib, "sg13g2_dllrq_1", "D", "GATE_N", "hold_rising", "fall_constraint")[2]
    constrained, related = index_1[row] * 1e-9, index_2[column] * 1e-9
    setup_entry, hold_entry = setups[row][column] * 1e-9, holds[row][column] * 1e-9
    ramp = deck.ramp_time(constrained, kit.header, RISE)
    # D falls once its rise has reached the rail, and never before the hold entry
    back = max(hold_entry, -setup_entry + ramp)
    say(f"sg13g2_dllrq_1 at 0.50 V, point {row},{column} (constrained {constrained * 1e9:.4g} ns, related "
        f"{related * 1e9:.4g} ns): D rises {-setup_entry * 1e9:.3f} ns after GATE_N rises (setup entry "
        f"{setup_entry * 1e12:.1f} ps) and falls {back * 1e9:.3f} ns after it (hold entry {hold_entry * 1e12:.1f} ps)")
    original = constraint.place_test

    def with_return(item, points, levels, now, vdd, header, constrained_slew, related_slew, skew, settle, high=None):
        block = original(item, points, levels, now, vdd, header, constrained_slew, related_slew, skew, settle, high)
        t_related = block.points["GATE_N"][-1][0] - deck.ramp_time(related_slew, header, RISE) / 2
        start = t_related + back - ramp / 2
        block.points["D"] += [(start, vdd), (start + ramp, 0.0)]
        return constraint.TrialBlock(block.points, block.start, max(block.stop, start + ramp + settle))

    aux = characterise.corner_grid(kit, BASE_050).slews[0]
    pool = Pool(tmp_path / "build", workers=1, kit=kit)
    figures_long, misses = constraint.references(pool, kit, DLLRQ_1, CORNER_050, BASE_050, setup, [constrained], aux)
    assert not misses, misses
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(constraint, "place_test", with_return)
        job = constraint.trial_job(kit, DLLRQ_1, setup, CORNER_050, BASE_050, constrained, related, setup_entry, aux)
    raw = jobs.run_deck(job.deck, tmp_path / "late_move", kit)
    figures = job.measure(raw, **job.args)
    verdict = rules.judge(setup.rule, figures, figures_long[constrained])
    say(f"  {verdict.outcome}: {verdict.detail}")
    assert verdict.passed


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending arc:sg13g2_dllrq_1/D/hold_rising/tt_0p50V_25C): "
                                       "lib/release leaves the latch's 0.50 V hold class out, so there is no entry to try")
def test_committed_latch_hold_entry_holds_after_d_rose_at_the_setup_entry(kit, tmp_path):
    row, column = 1, 4
    late = next(item for item in DLLRQ_1.constraints if item.name == "D/hold_rising/fall_constraint/D-late")
    setup = next(item for item in DLLRQ_1.constraints if item.name == late.lead)
    index_1, index_2, setups = constraint_table(RELEASE_050, "sg13g2_dllrq_1", "D", "GATE_N", "setup_rising",
                                                "rise_constraint")
    holds = constraint_table(RELEASE_050, "sg13g2_dllrq_1", "D", "GATE_N", "hold_rising", "fall_constraint")[2]
    constrained, related = index_1[row] * 1e-9, index_2[column] * 1e-9
    lead, entry = setups[row][column] * 1e-9, holds[row][column] * 1e-9
    say(f"sg13g2_dllrq_1 at 0.50 V, point {row},{column} (constrained {constrained * 1e9:.4g} ns, related "
        f"{related * 1e9:.4g} ns): D rises at the setup entry {lead * 1e12:.1f} ps and falls at the hold entry "
        f"{entry * 1e12:.1f} ps; D to Q within {100 * rules.PUSH_OUT:g} % of the setup trial's")
    # STA passes D falling at the hold entry, so the cell must hold what rose at the setup entry
    assert entry > -lead, f"the hold entry {entry * 1e12:.1f} ps comes before the move {-lead * 1e12:.1f} ps"
    aux = characterise.corner_grid(kit, BASE_050).slews[0]
    runs = []
    for item, skew, extra in ((setup, lead, {}), (late, entry, {"lead": lead})):
        job = constraint.trial_job(kit, DLLRQ_1, item, CORNER_050, BASE_050, constrained, related, skew, aux, **extra)
        raw = jobs.run_deck(job.deck, tmp_path / (item.state.lower().replace("-", "_") or "setup"), kit)
        runs.append(job.measure(raw, **job.args))
    reference, figures = runs
    say(f"  setup trial at its entry: {reference['outcome']}, D to Q {reference['delay'] * 1e12:.1f} ps")
    verdict = rules.judge(late.rule, figures, reference)
    say(f"  {verdict.outcome}: {verdict.detail}")
    assert verdict.passed
