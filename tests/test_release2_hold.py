# Scan-flop hold at 0.50 V, second release
"""Each scan-flop hold table that the 0.50 V library of the second release build writes must hold what its pin
moved to at the written setup entry, at grid point 0,0; a class that the library leaves out must stand on
signoff/pending by name."""
from pathlib import Path

import pytest

from fivmin.cells import SDFBBP_1
from fivmin.liberty import characterise, constraint
from fivmin.pending import read_pending
from fivmin.sim import jobs, rules
from fivmin.sim import kit as kitmod

from test_scan_gate import BASE_050, CORNER_050, RELEASE2_050, constraint_table

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
CLASS_ROW = "arc:sg13g2_sdfbbp_1/hold/tt_0p50V_25C"
LATE = [item for item in SDFBBP_1.constraints if item.lead]


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


def written(pin, kind):
    """The library's hold table of a pin, or None where the library leaves it out."""
    try:
        return constraint_table(RELEASE2_050, "sg13g2_sdfbbp_1", pin, "CLK", "hold_rising", kind)
    except AssertionError as error:
        if "no hold_rising" not in str(error):
            raise
        return None


def test_every_scan_flop_hold_table_has_a_late_history():
    names = sorted(item.table_name for item in LATE)
    say(f"late histories: {', '.join(names)}")
    assert names == sorted(f"{pin}/hold_rising/{kind}" for pin in ("D", "SCD", "SCE")
                           for kind in ("rise_constraint", "fall_constraint"))


@pytest.mark.ngspice
@pytest.mark.parametrize("late", LATE, ids=[item.table_name for item in LATE])
def test_written_hold_entry_holds_a_pulse_from_the_setup_entry(kit, tmp_path, late):
    row = column = 0
    pin, _, kind = late.table_name.split("/")
    hold = written(pin, kind)
    if hold is None:
        # Left out: the class must be listed
        keys = [item.key for item in read_pending(PENDING)]
        say(f"{late.table_name}: not written at 0.50 V; pending row {CLASS_ROW}: {CLASS_ROW in keys}")
        assert CLASS_ROW in keys
        return
    setup = next(item for item in SDFBBP_1.constraints if item.name == late.lead)
    lead_pin, lead_timing, lead_kind = late.lead.split("/")
    index_1, index_2, setups = constraint_table(RELEASE2_050, "sg13g2_sdfbbp_1", lead_pin, "CLK", lead_timing,
                                                lead_kind)
    constrained, related = index_1[row] * 1e-9, index_2[column] * 1e-9
    lead, entry = setups[row][column] * 1e-9, hold[2][row][column] * 1e-9
    say(f"sg13g2_sdfbbp_1 {late.table_name} at 0.50 V, point {row},{column} (constrained {constrained * 1e9:.4g} ns, "
        f"related {related * 1e9:.4g} ns): {pin} moves at the setup entry {lead * 1e12:.1f} ps and goes back at the "
        f"hold entry {entry * 1e12:.1f} ps; CLK to Q within {100 * rules.PUSH_OUT:g} % of the setup trial's")
    # STA passes that pulse, so the flop must take its level
    assert entry > -lead, f"the hold entry {entry * 1e12:.1f} ps comes before the move {-lead * 1e12:.1f} ps"
    aux = characterise.corner_grid(kit, BASE_050).slews[0]
    runs = []
    for item, skew, extra in ((setup, lead, {}), (late, entry, {"lead": lead})):
        job = constraint.trial_job(kit, SDFBBP_1, item, CORNER_050, BASE_050, constrained, related, skew, aux, **extra)
        raw = jobs.run_deck(job.deck, tmp_path / ("late" if extra else "setup"), kit)
        runs.append(job.measure(raw, **job.args))
    reference, figures = runs
    say(f"  setup trial at its entry: {reference['outcome']}, CLK to Q {reference['delay'] * 1e12:.1f} ps")
    assert reference["outcome"] == "pass", "the setup trial at the written entry does not capture"
    verdict = rules.judge(late.rule, figures, reference)
    say(f"  {verdict.outcome}: {verdict.detail}")
    assert verdict.passed
