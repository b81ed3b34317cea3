# Hold histories end to end
"""The D hold fall table of sg13g2_dfrbp_1 at 1.20 V searched in its three histories with ngspice, on the first
two points of the kit's constraint index, with the setup rise table whose entries place the late move, and each
table at its one unseen point.  The CI sample does not search the flop's hold tables, so this is CI's ngspice run of
the table and unseen-point searches of every history."""
import dataclasses
import math
import sys

import numpy as np
import pytest

from fivmin.cells import DFRBP_1
from fivmin.liberty import characterise, constraint, survey
from fivmin.sim import jobs
from fivmin.sim import kit as kitmod

from test_scan_gate import BASE, CORNER

SETUP = "D/setup_rising/rise_constraint"
HOLD = "D/hold_rising/fall_constraint"
STATES = (SETUP, HOLD, f"{HOLD}/D-moved", f"{HOLD}/D-late")


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    kit = kitmod.load_kit()
    cell = dataclasses.replace(DFRBP_1, constraints=tuple(item for item in DFRBP_1.constraints
                                                          if item.table_name in (SETUP, HOLD)))
    slews = constraint.constraint_slews(kit, BASE)[:2]
    aux = characterise.corner_grid(kit, BASE).slews[0]
    say(f"sg13g2_dfrbp_1 at 1.20 V: {SETUP} and every history of {HOLD} on slews "
        f"{', '.join(f'{slew * 1e9:.4g}' for slew in slews)} ns")
    pool = jobs.Pool(tmp_path_factory.mktemp("late_search"), workers=2, kit=kit, stream=sys.stdout)
    found = constraint.constraint_tables(pool, kit, cell, CORNER, BASE, slews, aux)
    for name, table in found.items():
        say(f"  {name:40s} {np.round(table.values * 1e12, 1).tolist()} ps, misses {table.misses}")
    rows = constraint.unseen_points(pool, kit, cell, CORNER, BASE, slews, found, aux, survey.read_limits())
    for row in rows:
        say(f"  unseen {row['table']:40s} table {row['table_ps']:.2f} ps, direct {row['direct_ps']} ps, {row['error']}")
    return found, rows


@pytest.fixture(scope="module")
def searched(searches):
    return searches[0]


@pytest.mark.ngspice
def test_every_history_is_searched_at_every_point(searched):
    assert tuple(searched) == STATES
    for name, table in searched.items():
        assert table.misses == [], name
        assert table.values.shape == (2, 2) and np.isfinite(table.values).all(), name


@pytest.mark.ngspice
def test_late_move_is_placed_at_the_setup_entry_and_comes_first(searched):
    setup, late = searched[SETUP], searched[f"{HOLD}/D-late"]
    assert len(late.searches) == 4
    for search in late.searches:
        place = search.key[1]
        assert search.lead == setup.values[place]
        assert math.isclose(search.floor, -setup.values[place] + constraint.STOP_WIDTH)
        # The hold edge comes after the move by at least the search's resolution
        assert late.values[place] + setup.values[place] >= constraint.STOP_WIDTH - 1e-18


@pytest.mark.ngspice
def test_written_entry_is_the_greatest_history(searched):
    merged, dropped = constraint.merge_states([table for name, table in searched.items() if name != SETUP])
    assert dropped == [] and [table.constraint.table_name for table in merged] == [HOLD]
    histories = np.array([searched[name].values for name in STATES[1:]])
    say(f"  written {np.round(merged[0].values * 1e12, 1).tolist()} ps")
    assert np.array_equal(merged[0].values, histories.max(axis=0))


@pytest.mark.ngspice
def test_late_move_needs_the_most_hold_here(searched):
    # The release rebuild found the late entry the greatest at all 81 points of this table at 1.20 V
    late = searched[f"{HOLD}/D-late"].values
    for name in STATES[1:3]:
        say(f"  late over {name}: {np.round((late - searched[name].values) * 1e12, 1).tolist()} ps")
        assert (late > searched[name].values).all(), name


@pytest.mark.ngspice
def test_late_unseen_point_moves_at_the_direct_setup_value(searches):
    found, rows = searches
    by_table = {row["table"]: row for row in rows}
    assert sorted(by_table) == sorted(STATES) and len(rows) == 4
    for row in rows:
        assert row["error"] == "" and row["direct_ps"] is not None, row
    # The late test edge comes after a move at the direct setup value of the same point
    assert by_table[f"{HOLD}/D-late"]["direct_ps"] + by_table[SETUP]["direct_ps"] >= constraint.STOP_WIDTH * 1e12 - 1e-6
    assert by_table[f"{HOLD}/D-late"]["direct_ps"] > by_table[HOLD]["direct_ps"]
