# Functional floor tests
import pytest

from fivmin.vddmin import floor
from fivmin.montecarlo import distributions as montecarlo

CELL = "sg13g2_dfrbp_1"


def say(text):
    print(text, flush=True)


def rows_at(supply, outcomes=None, count=4, nominal="pass"):
    """Rows of one supply: every sample passes unless outcomes names {(sample, edge): outcome}."""
    outcomes = outcomes or {}
    rows = []
    for label in ["nominal"] + [str(k) for k in range(count)]:
        for edge in ("rise", "fall"):
            outcome = nominal if label == "nominal" else outcomes.get((label, edge), "pass")
            rows.append({"cell": CELL, "supply_v": supply, "sample": label, "edge": edge, "outcome": outcome,
                         "seed": None if label == "nominal" else 1 + int(label)})
    return rows


def sweep(broken_at=(), failures=None, supplies=(0.40, 0.35, 0.30, 0.25, 0.20)):
    failures = failures or {("2", "fall"): "wrong"}
    rows = []
    for supply in supplies:
        rows += rows_at(supply, failures if supply in broken_at else None)
    return rows


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_floor_is_the_lowest_clean_supply_in_either_order(order):
    say(f"clean to 0.25 V and a wrong capture at 0.20 V, rows {order}")
    rows = sweep(broken_at=(0.20,))
    if order == "low first":
        rows = rows[::-1]
    found = floor.functional_floor(floor.supply_verdicts(rows, CELL))
    assert (found["kind"], found["floor_v"], found["first_failure_v"]) == (floor.VALUE, 0.25, 0.20)
    assert found["failures"] == [("2", "fall", "wrong")]


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_unequal_failures_pick_the_highest_failing_supply(order):
    say(f"a no-edge at 0.30 V and a wrong capture at 0.20 V, rows {order}: the floor is 0.35 V")
    rows = []
    for supply in (0.40, 0.35, 0.30, 0.25, 0.20):
        failures = {0.30: {("1", "rise"): "no edge"}, 0.20: {("3", "fall"): "wrong"}}.get(supply)
        rows += rows_at(supply, failures)
    if order == "low first":
        rows = rows[::-1]
    found = floor.functional_floor(floor.supply_verdicts(rows, CELL))
    assert (found["floor_v"], found["first_failure_v"]) == (0.35, 0.30)
    assert found["failures"] == [("1", "rise", "no edge")]
    assert found["clean_below"] == [0.25]


def test_a_cell_that_never_fails_is_a_bound():
    say("every sample captures down to 0.20 V: '0.20 V or lower', never a value")
    found = floor.functional_floor(floor.supply_verdicts(sweep(), CELL))
    assert found["kind"] == floor.BOUND and found["first_failure_v"] is None
    assert floor.describe(found) == "0.20 V or lower"


def test_a_failure_at_the_highest_supply_has_no_floor():
    say("a wrong capture at the highest supply gives no floor")
    found = floor.functional_floor(floor.supply_verdicts(sweep(broken_at=(0.40,)), CELL))
    assert found["kind"] == floor.NOT_MET and found["floor_v"] is None
    assert "0.40 V, the highest supply" in floor.describe(found)


def test_a_failure_at_the_top_of_the_extended_sweep():
    say("the first failure at 0.35 V, the extended sweep's highest supply, leaves the floor at 0.40 V")
    found = floor.functional_floor(floor.supply_verdicts(sweep(broken_at=(0.35, 0.30, 0.25, 0.20)), CELL))
    assert (found["kind"], found["floor_v"], found["first_failure_v"]) == (floor.VALUE, 0.40, 0.35)
    assert floor.refine_supplies(found) == [0.39, 0.38, 0.37, 0.36]


def test_late_is_clean_and_error_is_unknown():
    say("a late edge is no functional failure, an ngspice error makes the floor unknown")
    rows = sweep(broken_at=(0.25,), failures={("0", "rise"): "late"}) + rows_at(0.15, {("1", "rise"): "wrong"})
    assert floor.functional_floor(floor.supply_verdicts(rows, CELL))["floor_v"] == 0.20
    rows = sweep(broken_at=(0.25,), failures={("0", "rise"): "error"})
    found = floor.functional_floor(floor.supply_verdicts(rows, CELL))
    assert found["kind"] == floor.UNKNOWN and found["first_failure_v"] == 0.25
    assert floor.describe(found) == "unknown, because ngspice failed at 0.25 V"


def test_nominal_flop_is_judged_apart():
    say("a failing nominal flop moves its own floor, not the samples'")
    rows = sweep()
    for row in rows:
        if row["sample"] == "nominal" and row["supply_v"] == 0.25:
            row["outcome"] = "no edge"
    found = floor.floors(rows, CELL)
    assert found[floor.SAMPLES]["kind"] == floor.BOUND
    assert (found[floor.NOMINAL_FLOP]["floor_v"], found[floor.NOMINAL_FLOP]["first_failure_v"]) == (0.30, 0.25)


@pytest.mark.parametrize("garble, message", [
    (lambda rows: rows[:-1], "not one rise and one fall"),
    (lambda rows: [dict(row, outcome="odd") if index == 3 else row for index, row in enumerate(rows)], "unknown outcome"),
    (lambda rows: [], "no mismatch samples"),
])
def test_garbled_rows_fail(garble, message):
    say(f"garbled rows must fail with '{message}'")
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        floor.supply_verdicts(garble(sweep()), CELL)


@pytest.mark.parametrize("floor_v, first, added", [
    (0.20, 0.15, [0.19, 0.18, 0.17, 0.16]),
    (0.20, 0.19, []),
    (0.20, 0.18, [0.19]),
])
def test_refined_supplies_fill_the_gap(floor_v, first, added):
    say(f"floor {floor_v} V, first failure {first} V: add {added}")
    found = {"kind": floor.VALUE, "floor_v": floor_v, "first_failure_v": first}
    assert floor.refine_supplies(found) == added


@pytest.mark.parametrize("bound, lower", [(0.20, 0.15), (0.15, 0.10), (0.149, None), (0.10, None)])
def test_search_goes_down_to_its_lowest_supply_only(bound, lower):
    say(f"every sample clean down to {bound} V: next supply {lower}")
    assert floor.lower_supply({"kind": floor.BOUND, "floor_v": bound}) == lower
    assert floor.lower_supply({"kind": floor.VALUE, "floor_v": bound}) is None


class FakePool:
    def __init__(self):
        self.lines = []

    def say(self, text):
        self.lines.append(text)


def test_search_goes_down_then_fills_the_gap(monkeypatch, tmp_path):
    say("clean to 0.20 V: the search adds 0.15 V, finds failures there, and fills 0.19 to 0.16 V")
    swept = []

    def fake_sweep(pool, kit, cells, supplies, count, seed, periods, out):
        swept.append(list(supplies))
        new = []
        for supply in supplies:
            low = supply <= 0.165
            new += rows_at(supply, {("1", "rise"): "no edge"} if low else None, nominal="wrong" if low else "pass")
        fake_sweep.rows = montecarlo.merge_rows(fake_sweep.rows, new)
        return fake_sweep.rows, None, None

    fake_sweep.rows = sweep()
    monkeypatch.setattr(montecarlo, "sweep", fake_sweep)
    cell = type("Cell", (), {"name": CELL})()
    found, added, _ = floor.search(FakePool(), None, cell, fake_sweep.rows, [1e-7], tmp_path)
    assert swept == [[0.15], [0.19, 0.18, 0.17, 0.16]]
    assert (found[floor.SAMPLES]["floor_v"], found[floor.SAMPLES]["first_failure_v"]) == (0.17, 0.16)
    assert added == [0.19, 0.18, 0.17, 0.16, 0.15]


def written(tmp_path):
    found = floor.floors(sweep(broken_at=(0.20,)), CELL)
    return floor.write_floors(tmp_path / "floor.csv", [(CELL, found, [0.24, 0.23])])


def test_floor_file_round_trip(tmp_path):
    say("floor.csv reads back")
    records = floor.read_floors(written(tmp_path))
    record = records[(CELL, floor.SAMPLES)]
    assert (record["kind"], record["floor_v"], record["first_failure_v"]) == (floor.VALUE, 0.25, 0.20)
    assert record["added"] == [0.24, 0.23] and record["text"] == "0.25 V"
    assert records[(CELL, floor.NOMINAL_FLOP)]["kind"] == floor.BOUND


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",value,", ",guess,"), "unknown floor kind"),
    (lambda text: text.replace(",value,0.25,0.2,", ",value,0.25,0.3,"), "at or above the floor"),
    (lambda text: text.replace(",value,0.25,", ",value,,"), "value floor"),
    (lambda text: text.replace("0.24 0.23", "0.24 x"), "garbled supply list"),
    (lambda text: text.rsplit("#", 1)[0], "row count"),
    (lambda text: text.replace(",0.25 V\n", ",0.40 V\n"), "does not follow"),
    (lambda text: text.replace(",value,0.25,0.2,1,", ",value,0.25,0.2,2,"), "failed samples"),
])
def test_garbled_floor_file_fails(tmp_path, change, message):
    say(f"a garbled floor file must fail with '{message}'")
    path = written(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        floor.read_floors(path)


def test_missing_floor_file_fails(tmp_path):
    say("a missing floor file must fail")
    with pytest.raises(montecarlo.MonteCarloError, match="no such file"):
        floor.read_floors(tmp_path / "floor.csv")


@pytest.mark.parametrize("broken, kind", [({0.25: "error"}, floor.UNKNOWN), ({0.40: "wrong"}, floor.NOT_MET)])
def test_floor_that_is_no_value_round_trip(tmp_path, broken, kind):
    say(f"a {kind} floor is written with no floor supply and reads back")
    rows = []
    for supply in (0.40, 0.35, 0.30, 0.25, 0.20):
        rows += rows_at(supply, {("1", "rise"): broken[supply]} if supply in broken else None)
    found = floor.floors(rows, CELL)
    assert found[floor.SAMPLES]["kind"] == kind and found[floor.SAMPLES]["floor_v"] is None
    path = floor.write_floors(tmp_path / "floor.csv", [(CELL, found, [])])
    record = floor.read_floors(path)[(CELL, floor.SAMPLES)]
    assert (record["kind"], record["floor_v"], record["first_failure_v"]) == (kind, None, min(broken))
