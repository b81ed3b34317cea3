# Hold entries after a late data move
import dataclasses
from pathlib import Path

import pytest

from fivmin.cells import DLHRQ_1, SDFBBP_1, Event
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
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending miss:hold-history:sg13g2_dlhrq_1): the "
                                       "committed entry was found with D at rest from the operating point")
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
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending miss:hold-history:sg13g2_sdfbbp_1): the "
                                       "committed entry was found with SCD high from the operating point")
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
