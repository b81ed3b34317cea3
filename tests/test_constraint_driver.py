# Constraint driver tests
import re
from dataclasses import dataclass

import numpy as np
import pytest

from fivmin.liberty import constraint, writer as liberty
from fivmin.sim import deck
from fivmin.sim import kit as kitmod
from fivmin.cells import DFRBP_1, NO_CHANGE, WIDTH
from fivmin.liberty.constraint import FIRST_HALF_WIDTH, MAX_DOUBLINGS, STOP_WIDTH, Search, SearchError
from fivmin.sim.jobs import Job

PS = 1e-12
# Skews pass through 6-digit job names and float sums, so bounds allow a femtosecond
TOLERANCE = 1e-15
REFERENCE = {"outcome": "pass", "delay": 1e-10}
SETUP = DFRBP_1.constraints[0]
TITLE = "sg13g2_dfrbp_1 fake constraints"


@dataclass(frozen=True)
class Trial:
    key: object
    skew: float


def capture(skew, threshold):
    if skew >= threshold:
        figures = {"outcome": "pass", "delay": 1e-10, "detail": ""}
    else:
        figures = {"outcome": "no edge", "delay": None, "detail": ""}
    return {"status": "ok", "figures": figures, "cpu_s": 0.0}


class FakePool:
    """Answers each trial from a function of its job; records every call and progress line."""

    def __init__(self, answer):
        self.answer = answer
        self.calls = []
        self.lines = []

    def run(self, jobs, title="simulations", quiet=False):
        self.calls.append({"title": title, "quiet": quiet, "jobs": list(jobs)})
        return [self.answer(job) for job in jobs]

    def say(self, text):
        self.lines.append(text)
        print(text)

    def skews(self, key):
        """Skews tried for one search key, in order."""
        return [job.skew for call in self.calls for job in call["jobs"] if job.key == key]

    def rounds(self, key):
        return [index for index, call in enumerate(self.calls) if any(job.key == key for job in call["jobs"])]


def threshold_pool(thresholds, special=None):
    """A pool whose searches pass at or above their threshold; special maps a key to its own answer."""
    special = special or {}

    def answer(trial):
        if trial.key in special:
            return special[trial.key](trial.skew)
        return capture(trial.skew, thresholds[trial.key])
    return FakePool(answer)


def make_search(key, after=None, centre=None, floor=None):
    """A search, warmed by the one search `after` where that is given."""
    line = () if after is None else ((after, 10 * PS),)
    return Search(key, SETUP, 30 * PS, 75 * PS, dict(REFERENCE), line=line, line_slew=20 * PS, centre=centre,
                  floor=floor)


def make_job(search, skew):
    return Trial(search.key, skew)


def assert_found(search, threshold):
    assert not search.error, search.error
    assert search.bracket is not None
    assert threshold - TOLERANCE <= search.value <= threshold + STOP_WIDTH + TOLERANCE


# Bisection in step


def test_every_search_ends_just_above_its_threshold():
    thresholds = {"early": -83.17 * PS, "zero": 0.0, "late": 412.9 * PS, "far": 3.3e-9}
    pool = threshold_pool(thresholds)
    searches = [make_search(key) for key in thresholds]
    done = constraint.run_searches(pool, searches, make_job, TITLE)

    assert [search.key for search in done] == list(thresholds)
    for search in done:
        print(f"{search.key}: {search.value / PS:.4f} ps after {len(search.trials)} trials")
        assert_found(search, thresholds[search.key])
        assert len(search.trials) == len(pool.skews(search.key))
    assert all(call["quiet"] and call["title"] == TITLE for call in pool.calls)


def test_dependent_search_starts_around_its_neighbour():
    thresholds = {"first": 137.3 * PS, "second": 151.9 * PS}
    pool = threshold_pool(thresholds)
    first = make_search("first")
    second = make_search("second", after="first")
    constraint.run_searches(pool, [second, first], make_job, TITLE)

    assert_found(first, thresholds["first"])
    assert_found(second, thresholds["second"])
    half = FIRST_HALF_WIDTH * STOP_WIDTH
    assert half == pytest.approx(32 * STOP_WIDTH)
    assert pool.skews("second")[:2] == pytest.approx([first.value - half, first.value + half], abs=TOLERANCE)
    assert min(pool.rounds("second")) > max(pool.rounds("first"))
    print(f"second started at {pool.skews('second')[0] / PS:.4f} ps after {len(pool.skews('first'))} trials of first")


def test_ngspice_error_ends_search_and_neighbour_starts_cold():
    message = "ngspice failed on deck.sp (exit 1)"
    thresholds = {"after": 21.4 * PS, "other": -5.2 * PS}
    pool = threshold_pool(thresholds, {"broken": lambda skew: {"status": "error", "message": message}})
    broken = make_search("broken")
    after = make_search("after", after="broken")
    other = make_search("other")
    constraint.run_searches(pool, [broken, after, other], make_job, TITLE)

    print(f"broken: {broken.error}")
    assert "failed" in broken.error and message in broken.error
    assert broken.bracket is None and broken.value is None
    assert broken.trials[0]["outcome"] == "error"

    # Check the neighbour started around zero
    half = FIRST_HALF_WIDTH * STOP_WIDTH
    assert after.centre == 0.0
    assert pool.skews("after")[:2] == pytest.approx([-half, half], abs=TOLERANCE)
    assert_found(after, thresholds["after"])
    assert_found(other, thresholds["other"])


@pytest.mark.parametrize("figures, words", [
    (None, "garbled"),
    ({"outcome": "maybe", "delay": 1e-10, "detail": ""}, "garbled"),
    ({"outcome": "pass", "delay": None, "detail": ""}, "not a finite number"),
], ids=["no figures", "unknown outcome", "pass without delay"])
def test_garbled_trial_ends_only_its_search(figures, words):
    thresholds = {"left": 12.5 * PS, "right": -40.0 * PS}
    pool = threshold_pool(thresholds, {"garbled": lambda skew: {"status": "ok", "figures": figures, "cpu_s": 0.0}})
    searches = [make_search("left"), make_search("garbled"), make_search("right")]
    constraint.run_searches(pool, searches, make_job, TITLE)

    garbled = searches[1]
    print(f"garbled: {garbled.error}")
    assert words in garbled.error
    assert garbled.bracket is None
    assert_found(searches[0], thresholds["left"])
    assert_found(searches[2], thresholds["right"])


@pytest.mark.parametrize("threshold, floor, words", [
    (1e-3, None, f"no bracket after {MAX_DOUBLINGS} doublings"),
    (-1e-3, None, f"no bracket after {MAX_DOUBLINGS} doublings"),
    (-1e-3, STOP_WIDTH, "passes at the floor"),
], ids=["always fails", "always passes", "passes at floor"])
def test_unbracketed_search_ends_with_error(threshold, floor, words):
    # Beyond the widest bracket of 2^16 doublings
    assert abs(threshold) > FIRST_HALF_WIDTH * STOP_WIDTH * 2 ** MAX_DOUBLINGS
    thresholds = {"lost": threshold, "found": 77.7 * PS}
    pool = threshold_pool(thresholds)
    lost = make_search("lost", floor=floor)
    found = make_search("found")
    constraint.run_searches(pool, [lost, found], make_job, TITLE)

    print(f"lost after {len(pool.skews('lost'))} trials: {lost.error}")
    assert words in lost.error
    assert lost.bracket is None
    assert_found(found, thresholds["found"])


def test_missing_neighbour_is_refused():
    pool = threshold_pool({"orphan": 0.0})
    with pytest.raises(SearchError, match="never run"):
        constraint.run_searches(pool, [make_search("orphan", after="nobody")], make_job, TITLE)


def test_progress_names_searches_and_ends_done():
    thresholds = {f"point {index}": index * 9.1 * PS for index in range(7)}
    pool = threshold_pool(thresholds)
    searches = [make_search(key) for key in thresholds]
    constraint.run_searches(pool, searches, make_job, TITLE)

    assert len(pool.lines) >= 2
    assert f"{len(searches)} searches" in pool.lines[0]
    assert "searches done" in pool.lines[-1]
    assert f"{len(searches)}/{len(searches)} searches done" in pool.lines[-1]


# Tables of a cell


BASE = deck.Timebase(delay=50e-12, transition=40e-12, nominal_transition=40e-12)
CORNER = deck.Corner(1.2)
AUX_SLEW = 100 * PS
NAMES = [item.name for item in DFRBP_1.constraints]
JOB_NAME = re.compile(r"^(\S+) (\S+) (\S+) constrained (\S+) related (\S+) skew (\S+)$")


def table_threshold(name, row, column):
    """Fake threshold of one table entry; pulse widths stay positive."""
    index = NAMES.index(name)
    if column is None:
        return (40.13 + 15 * row + 5 * index) * PS
    return (-30.37 + 11 * index + 9 * row - 4 * column) * PS


class CellPool(FakePool):
    """Answers real trial jobs by decoding the table entry and skew from each job name."""

    def __init__(self, slews):
        super().__init__(self.trial)
        self.places = {f"{slew:.3g}": index for index, slew in enumerate(slews)}
        self.rules = {item.name: item for item in DFRBP_1.constraints}

    def trial(self, job):
        assert isinstance(job, Job)
        assert job.args["start"] < job.args["stop"]
        match = JOB_NAME.match(job.name)
        assert match, job.name
        name, constrained, related, skew = match.group(2), match.group(4), match.group(5), float(match.group(6))
        item = self.rules[name]

        # Long-skew trials run with the auxiliary slew on the other pin and always pass
        if item.placement == WIDTH:
            threshold = table_threshold(name, self.places[constrained], None)
        elif constrained in self.places:
            threshold = table_threshold(name, self.places[constrained], self.places[related])
        else:
            threshold = 0.0
        if item.rule == NO_CHANGE:
            outcome = "pass" if skew >= threshold else "wrong"
            return {"status": "ok", "figures": {"outcome": outcome, "detail": ""}, "cpu_s": 0.0}
        return capture(skew, threshold)


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit()


@pytest.fixture(scope="module")
def tables_run(kit):
    slews = constraint.constraint_slews(kit, BASE)
    pool = CellPool(slews)
    found = constraint.constraint_tables(pool, kit, DFRBP_1, CORNER, BASE, slews, AUX_SLEW)
    trials = sum(len(call["jobs"]) for call in pool.calls)
    print(f"{len(found)} tables from {len(pool.calls)} pool calls, {trials} trials")
    return slews, pool, found


def test_tables_have_their_shapes(tables_run):
    slews, _, found = tables_run
    assert len(slews) == 4
    assert sorted(found) == sorted(NAMES)
    for name, table in found.items():
        assert table.values.shape == ((4,) if table.constraint.placement == WIDTH else (4, 4)), name
        assert not table.misses, table.misses
        assert not np.isnan(table.values).any(), name


def test_table_entries_sit_above_thresholds(tables_run):
    _, _, found = tables_run
    for name, table in found.items():
        for place, value in np.ndenumerate(table.values):
            row, column = (place[0], None) if len(place) == 1 else place
            threshold = table_threshold(name, row, column)
            assert threshold - TOLERANCE <= value <= threshold + STOP_WIDTH + TOLERANCE, (name, place, value)
        print(f"{name}: {table.values.size} entries, {sum(len(search.trials) for search in table.searches)} trials")


def test_long_skew_trials_come_first(kit, tables_run):
    slews, pool, found = tables_run
    titles = [call["title"] for call in pool.calls]
    references = [index for index, title in enumerate(titles) if "long-skew" in title]
    searches = [index for index, title in enumerate(titles) if "long-skew" not in title]

    # Check the order and count of the calls
    measured = [item for item in DFRBP_1.constraints if item.rule != NO_CHANGE and not item.lead]
    assert len(references) == len(measured)
    assert searches and max(references) < min(searches)
    assert all(call["quiet"] for call in pool.calls)

    # Check the skews of the long-skew trials and their doubles
    for index, item in zip(references, measured):
        call = pool.calls[index]
        assert item.name in call["title"]
        assert len(call["jobs"]) == 2 * len(slews)
        for slew, pair in zip(slews, zip(call["jobs"][::2], call["jobs"][1::2])):
            constrained, related = (slew, AUX_SLEW) if item.placement == WIDTH else (AUX_SLEW, slew)
            skew = constraint.long_skew(BASE, kit.header, constrained, related)
            for job, expected in zip(pair, (skew, 2 * skew)):
                match = JOB_NAME.match(job.name)
                assert match.group(2) == item.name
                assert match.group(4, 5, 6) == (f"{constrained:.3g}", f"{related:.3g}", f"{expected:.6g}")

    # Check every search holds the long-skew figures, a late history the setup trial at its lead
    for table in found.values():
        for search in table.searches:
            if table.constraint.rule == NO_CHANGE:
                assert search.reference is None
            elif table.constraint.lead:
                assert search.reference["outcome"] == "pass" and "reference_change" not in search.reference
                assert search.lead == found[table.constraint.lead].values[search.key[1]]
            else:
                assert search.reference["outcome"] == "pass" and search.reference["delay"] == 1e-10
                assert search.reference["reference_change"] == 0.0


def test_late_history_runs_after_its_setup_tables_at_their_entries(tables_run):
    _, pool, found = tables_run
    titles = [call["title"] for call in pool.calls]
    late = [index for index, title in enumerate(titles) if "late" in title or "at the leads" in title]
    print(f"{len(late)} late calls of {len(titles)}: {sorted(set(titles[index] for index in late))}")
    assert late and min(late) > max(index for index in range(len(titles)) if index not in late)

    # Each reference trial is the setup trial at an entry of its table
    leads = [pool.calls[index] for index in late if "at the leads" in titles[index]]
    assert len(leads) == 2
    for call in leads:
        assert len(call["jobs"]) == 16
        for job in call["jobs"]:
            match = JOB_NAME.match(job.name)
            assert match.group(2).startswith("D/setup_rising/")
            assert match.group(6) in {f"{value:.6g}" for value in found[match.group(2)].values.ravel()}


def test_tables_feed_liberty_timings(kit, tables_run):
    slews, _, found = tables_run
    time_scale = kit.header.time_scale
    # The library takes each table merged over its side states, as characterise_constraints does
    merged, dropped = constraint.merge_states(list(found.values()))
    assert dropped == []
    hold_fall = next(table for table in merged if table.constraint.table_name == "D/hold_rising/fall_constraint")
    states = [found[name].values for name in ("D/hold_rising/fall_constraint", "D/hold_rising/fall_constraint/D-moved",
                                              "D/hold_rising/fall_constraint/D-late")]
    assert np.array_equal(hold_fall.values, np.max(states, axis=0))
    assert not np.array_equal(states[0], states[1]) and not np.array_equal(states[1], states[2])
    groups = liberty.constraint_timings("D", merged, slews, time_scale)
    text = "\n".join(str(group) for group in groups)
    assert len(groups) == 2
    assert "setup_rising" in text and "hold_rising" in text
    assert text.count("rise_constraint") == 2 and text.count("fall_constraint") == 2


def _table(name, values, state=""):
    from fivmin.cells import DFRBP_1
    item = next(item for item in DFRBP_1.constraints if item.table_name == name and item.state == state)
    return constraint.ConstraintTable(item, np.array(values, float), [])


@pytest.mark.parametrize("order", [0, 1])
def test_side_states_merge_to_the_greatest_entry(order):
    print("two side states of one pulse width table give each entry the greater of the two, in either order", flush=True)
    name = "RESET_B/min_pulse_width/fall_constraint"
    low, high = _table(name, [80.0, 120.0, 90.0]), _table(name, [85.0, 110.0, 95.0], "CLK=1")
    tables = [low, high] if order == 0 else [high, low]
    other = _table("CLK/min_pulse_width/rise_constraint", [1.0, 2.0, 3.0])
    merged, dropped = constraint.merge_states(tables + [other])
    assert dropped == [] and len(merged) == 2
    assert merged[0].values.tolist() == [85.0, 120.0, 95.0]
    assert merged[0].constraint.table_name == name
    assert merged[1].constraint is other.constraint and merged[1].values.tolist() == [1, 2, 3]


def test_a_left_out_state_takes_its_table_with_it():
    name = "RESET_B/min_pulse_width/fall_constraint"
    merged, dropped = constraint.merge_states([_table(name, [80.0, 90.0], "CLK=1")], left_out={name})
    assert merged == [] and dropped == [f"{name}/CLK=1"]


def test_side_states_of_other_shapes_fail():
    name = "RESET_B/min_pulse_width/fall_constraint"
    with pytest.raises(constraint.SearchError, match="shapes"):
        constraint.merge_states([_table(name, [80.0, 90.0]), _table(name, [80.0, 90.0, 100.0], "CLK=1")])


# Late history searches


@pytest.mark.parametrize("floor, centre", [(199 * PS, 0.0), (200 * PS, 400 * PS), (300 * PS, 500 * PS)],
                         ids=["floor-inside", "floor-at-the-end", "floor-beyond"])
def test_late_first_bracket_reaches_past_its_floor(floor, centre):
    late = next(item for item in DFRBP_1.constraints if item.lead)
    search = constraint.late_search(("late", (0, 0)), late, 30 * PS, 75 * PS, None, -floor + STOP_WIDTH, BASE)
    search.floor = floor
    found = constraint._first_bracket(search, {})
    print(f"floor {floor / PS:g} ps: centre {found[0] / PS:.3f} ps, half-width {found[1] / PS:.3f} ps", flush=True)
    assert found[0] == pytest.approx(centre) and found[0] + found[1] > floor


def test_late_search_finds_its_entry_above_the_move():
    late = next(item for item in DFRBP_1.constraints if item.lead)
    # A move 40 ps before the edge: the floor lies 40 ps before it, the entry 25 ps after it
    search = constraint.late_search("late", late, 30 * PS, 75 * PS, dict(REFERENCE), 40 * PS, BASE)
    pool = threshold_pool({"late": 25 * PS})
    constraint.run_searches(pool, [search], make_job, TITLE)
    print(f"floor {search.floor / PS:.2f} ps, entry {search.value / PS:.2f} ps", flush=True)
    assert search.floor == pytest.approx(-40 * PS + STOP_WIDTH)
    assert_found(search, 25 * PS)


def test_late_search_passing_at_its_floor_fails():
    late = next(item for item in DFRBP_1.constraints if item.lead)
    search = constraint.late_search("late", late, 30 * PS, 75 * PS, dict(REFERENCE), 40 * PS, BASE)
    constraint.run_searches(threshold_pool({"late": -100 * PS}), [search], make_job, TITLE)
    print(search.error, flush=True)
    assert search.value is None and "passes at the floor" in search.error


def test_late_unseen_point_without_a_direct_setup_value_fails_its_class(kit):
    slews = constraint.constraint_slews(kit, BASE)
    items = {item.name: item for item in DFRBP_1.constraints}
    setup, late = items["D/setup_rising/rise_constraint"], items["D/hold_rising/fall_constraint/D-late"]
    shape = (len(slews), len(slews))
    # The setup table failed a point, so it has no direct values to place the late history's move
    found = {setup.name: constraint.ConstraintTable(setup, np.zeros(shape), [], ["a failed point"]),
             late.name: constraint.ConstraintTable(late, np.full(shape, 50 * PS), [])}
    rows = constraint.unseen_points(CellPool(slews), kit, DFRBP_1, CORNER, BASE, slews, found, AUX_SLEW, (5.0, 2e-12))
    print(f"{len(rows)} rows: {sorted({row['error'] for row in rows})}", flush=True)
    assert rows and all(row["table"] == late.name and row["direct_ps"] is None for row in rows)
    assert all(row["error"] == "no direct D/setup_rising/rise_constraint value places the move" for row in rows)
    verdicts = constraint.class_verdicts(rows, {"hold"}, (5.0, 2e-12))
    assert not verdicts["hold"]["passed"]
