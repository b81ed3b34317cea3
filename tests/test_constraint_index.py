# Added constraint index point tests
import math
import re

import numpy as np
import pytest

from fivmin.liberty import constraint
from fivmin.sim import deck
from fivmin.sim import kit as kitmod
from fivmin.cells import DFRBP_1, NO_CHANGE, WIDTH
from fivmin.liberty.constraint import STOP_WIDTH, SearchError

from test_constraint_driver import TOLERANCE, FakePool, capture

PS = 1e-12
BASE = deck.Timebase(delay=50e-12, transition=80e-12, nominal_transition=40e-12)
CORNER = deck.Corner(1.2)
AUX_SLEW = 77 * PS
ADDED = (0.1e-9, 0.25e-9)
JOB_NAME = re.compile(r"^(\S+) (\S+) (\S+) constrained (\S+) related (\S+) skew (\S+)$")


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


def threshold(name, constrained, related):
    """A constraint that bends with slew, so no plane fits any four entries; a late history ends after its move."""
    items = {item.name: item for item in DFRBP_1.constraints}
    index = list(items).index(name)
    x = constrained / 1e-9
    if related is None:
        return (60 + 7 * index + 90 * x + 35 * x * x) * PS
    y = related / 1e-9
    value = (-20 + 5 * index + 80 * x - 30 * y + 25 * x * x + 11 * x * y) * PS
    if items[name].lead:
        value = max(value, 10 * PS - threshold(items[name].lead, constrained, related))
    return value


class SlewPool(FakePool):
    """Answers each trial from the slews in its job name; long-skew trials always pass."""

    def __init__(self, slews):
        super().__init__(self.trial)
        self.slews = {f"{slew:.3g}": slew for slew in slews}
        self.rules = {item.name: item for item in DFRBP_1.constraints}

    def trial(self, job):
        match = JOB_NAME.match(job.name)
        name, constrained, related, skew = match.group(2), match.group(4), match.group(5), float(match.group(6))
        item = self.rules[name]
        if item.placement == WIDTH:
            limit = threshold(name, self.slews[constrained], None) if related == f"{AUX_SLEW:.3g}" else 0.0
        elif constrained in self.slews and related in self.slews:
            limit = threshold(name, self.slews[constrained], self.slews[related])
        else:
            limit = -math.inf
        if item.rule == NO_CHANGE:
            return {"status": "ok", "figures": {"outcome": "pass" if skew >= limit else "wrong", "detail": ""},
                    "cpu_s": 0.0}
        return capture(skew, limit)


@pytest.fixture(scope="module")
def added_run(kit):
    slews = constraint.constraint_slews(kit, BASE, ADDED)
    pool = SlewPool(slews)
    found = constraint.constraint_tables(pool, kit, DFRBP_1, CORNER, BASE, slews, AUX_SLEW)
    return slews, found


def test_added_points_join_the_scaled_kit_index(kit):
    slews = constraint.constraint_slews(kit, BASE, ADDED)
    expected = sorted(kit.constraint_index + ADDED)
    print(f"index: {[f'{slew / PS:.1f}' for slew in slews]} ps")
    assert len(slews) == 6
    assert slews == pytest.approx([value * BASE.slew_scale for value in expected])
    assert slews[0] == pytest.approx(kit.constraint_index[0] * 2) and slews[-1] == pytest.approx(kit.constraint_index[-1] * 2)


def test_repeated_kit_point_is_not_doubled(kit):
    assert len(constraint.constraint_slews(kit, BASE, (kit.constraint_index[1],))) == 4


@pytest.mark.parametrize("point", [0.0, -1e-10, math.nan, math.inf])
def test_unusable_added_point_fails(kit, point):
    with pytest.raises(SearchError):
        constraint.constraint_slews(kit, BASE, (point,))


def test_tables_keep_their_corner_values(added_run):
    slews, found = added_run
    for name, table in found.items():
        assert not table.misses, table.misses
        assert table.values.shape == ((6,) if table.constraint.placement == WIDTH else (6, 6))
        for place, value in np.ndenumerate(table.values):
            related = None if len(place) == 1 else slews[place[1]]
            expected = threshold(name, slews[place[0]], related)
            assert expected - TOLERANCE <= value <= expected + STOP_WIDTH + TOLERANCE, (name, place)
        ends = [table.values[0], table.values[-1]] if table.values.ndim == 1 else \
            [table.values[0, 0], table.values[0, -1], table.values[-1, 0], table.values[-1, -1]]
        assert len({round(value / PS, 3) for value in ends}) == len(ends), name


def by_hand(values, slews, constrained, related):
    row = int(np.searchsorted(slews, constrained)) - 1
    column = int(np.searchsorted(slews, related)) - 1
    x = (constrained - slews[row]) / (slews[row + 1] - slews[row])
    y = (related - slews[column]) / (slews[column + 1] - slews[column])
    return ((1 - x) * (1 - y) * values[row, column] + (1 - x) * y * values[row, column + 1]
            + x * (1 - y) * values[row + 1, column] + x * y * values[row + 1, column + 1])


@pytest.mark.parametrize("where", ["added cell", "last interval"])
def test_tables_with_added_points_interpolate_off_the_grid(added_run, where):
    slews, found = added_run
    table = found["D/setup_rising/rise_constraint"]
    if where == "added cell":
        # A third of the way across the first added interval, two thirds across the second
        constrained = slews[1] + (slews[2] - slews[1]) / 3
        related = slews[2] + 2 * (slews[3] - slews[2]) / 3
    else:
        constrained = slews[-2] + 0.7 * (slews[-1] - slews[-2])
        related = slews[-2] + 0.4 * (slews[-1] - slews[-2])
    value = constraint.interpolate(table.values, slews, constrained, related)
    print(f"{where}: {value / PS:.4f} ps at {constrained / PS:.2f}, {related / PS:.2f} ps")
    assert value == pytest.approx(by_hand(table.values, slews, constrained, related), rel=1e-12)
    assert constraint.interpolate(table.values, slews, related, constrained) != pytest.approx(value, rel=1e-6)


def test_pulse_width_with_added_points_interpolates_in_the_last_interval(added_run):
    slews, found = added_run
    table = found["CLK/min_pulse_width/rise_constraint"]
    point = slews[-2] + 0.25 * (slews[-1] - slews[-2])
    expected = 0.75 * table.values[-2] + 0.25 * table.values[-1]
    assert constraint.interpolate(table.values, slews, point, None) == pytest.approx(expected, rel=1e-12)
