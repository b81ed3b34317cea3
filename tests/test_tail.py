# Failure points in the tail without ngspice
import math

import numpy as np
import pytest

from fivmin.montecarlo import distributions
from fivmin.sim import waveform
from fivmin.vddmin import failpoints, tail
from fivmin.vddmin.yieldmodel import YieldError

CELL = "sg13g2_dfrbp_1"
UNIT = ("ns", 1e-9)
D = 8


def say(text):
    print(text, flush=True)


# Settle rule


def edge(out_dir, outcome, settle=50e-9):
    return {"out_dir": out_dir, "outcome": outcome, "settle": settle, "delay": settle}


def test_figures_of_each_outcome():
    found = tail.figures({"status": "ok", "figures": {"captures": [edge("rise", waveform.LATE, 80e-9),
                                                                   edge("fall", waveform.NO_EDGE, None)]}})
    assert found["rise"] == pytest.approx(math.log(80e-9)) and found["fall"] == math.inf
    found = tail.figures({"status": "ok", "figures": {"captures": [edge("rise", waveform.WRONG, None),
                                                                   edge("fall", waveform.PASS)]}})
    assert found["rise"] == math.inf
    assert tail.figures({"status": "error", "figures": None}) == {"rise": None, "fall": None}
    with pytest.raises(YieldError):
        tail.figures({"status": "ok", "figures": {"captures": [edge("rise", waveform.PASS)]}})
    with pytest.raises(YieldError):
        tail.figures({"status": "ok", "figures": {"captures": [edge("rise", "odd"), edge("fall", waveform.PASS)]}})


def test_a_settle_time_just_past_the_period_fails():
    limit = math.log(100e-9)
    verdict = tail.fails_at(limit)("fall")
    assert verdict({"fall": math.log(100e-9 * (1 + 1e-9))}) is True
    assert verdict({"fall": math.log(100e-9 * (1 - 1e-9))}) is False
    assert verdict({"fall": math.inf}) is True
    assert verdict({"fall": None}) is None


# Checks of the variables


def spread(values, scale):
    return np.array(values) * scale


def test_spread_check_band_just_inside_and_just_past():
    rng = np.random.default_rng(3)
    base = rng.normal(10.0, 1.0, 100)
    sweep = {"rise": base, "fall": base}
    # Same mean, sigma scaled: the ratio of sigma over mean follows the scale
    for factor, passed in ((1.299, True), (1.301, False), (0.771, True), (0.769, False)):
        scaled = 10.0 + (base - base.mean()) * factor + (base.mean() - 10.0)
        rows = tail.spread_rows({"rise": scaled, "fall": base}, sweep, 0.5, UNIT)
        ratio = next(row for row in rows if row["edge"] == "rise" and "sigma" in row["figure"])
        say(f"factor {factor}: {ratio['bound']}")
        assert ratio["passed"] is passed
        assert all(row["passed"] for row in rows if row["edge"] == "fall")


def test_spread_check_means_three_standard_errors_apart():
    base = np.random.default_rng(4).normal(10.0, 1.0, 100)
    error = math.sqrt(2 * np.var(base, ddof=1) / 100)
    for shift, passed in ((2.99, True), (3.01, False), (-3.01, False)):
        rows = tail.spread_rows({"rise": base + shift * error, "fall": base}, {"rise": base, "fall": base}, 0.5,
                                UNIT)
        mean = next(row for row in rows if row["edge"] == "rise" and row["figure"].startswith("settle mean"))
        assert mean["passed"] is passed
    with pytest.raises(YieldError, match="too few"):
        tail.spread_rows({"rise": base[:1], "fall": base}, {"rise": base, "fall": base}, 0.5, UNIT)


def test_z_zero_check_compares_printed_digits():
    reference = [edge("rise", waveform.PASS, 60.1234e-9), edge("fall", waveform.PASS, 63.2e-9)]
    same = [dict(item) for item in reference]
    rows = tail.zero_rows(reference, same, 0.41, UNIT)
    assert len(rows) == 4 and all(row["passed"] for row in rows)
    # A change in the seventh digit is not printed, one in the sixth is
    moved = [dict(item) for item in reference]
    moved[0]["settle"] = 60.12341e-9
    assert all(row["passed"] for row in tail.zero_rows(reference, moved, 0.41, UNIT))
    moved[0]["settle"] = 60.1235e-9
    rows = tail.zero_rows(reference, moved, 0.41, UNIT)
    assert [row["passed"] for row in rows] == [False, True, True, True]
    moved[0]["settle"] = None
    with pytest.raises(YieldError, match="no rise settle"):
        tail.zero_rows(reference, moved, 0.41, UNIT)


def test_explicit_seeds_lie_in_their_own_block():
    assert tail.explicit_seed(1, CELL, 0) == 1 + 20_000_000
    assert tail.explicit_seed(1, "sg13g2_dfrbpq_2", 9999) == 1 + 20_000_000 + 10_000 + 9999
    with pytest.raises(YieldError):
        tail.explicit_seed(1, CELL, 10_000)


@pytest.mark.parametrize("count", [0, tail.MAX_SUPPLIES + 1, 2.0, True])
def test_supply_count_limits(count):
    with pytest.raises(YieldError):
        tail.check_supplies(count)


def test_supply_count_inside_limits():
    assert tail.check_supplies(1) == 1 and tail.check_supplies(tail.MAX_SUPPLIES) == tail.MAX_SUPPLIES


# Walk


class FakePool:
    def __init__(self):
        self.lines = []

    def say(self, text):
        self.lines.append(text)
        print(text, flush=True)


def test_settle_limit_of_a_flop_and_a_latch():
    from fivmin.cells import CELLS
    assert tail.settle_limit(CELLS["sg13g2_dfrbp_1"], 100e-9) == 100e-9
    assert tail.settle_limit(CELLS["sg13g2_dlhrq_1"], 100e-9) == 50e-9
    with pytest.raises(YieldError):
        tail.settle_limit(type("Gate", (), {"name": "sg13g2_inv_1", "state_group": {}})(), 100e-9)


class FakeRunner:
    """Evaluates a linear rule in place of ngspice: log t = log t0(V) + g·z, steeper as the supply falls."""

    def __init__(self, nominal):
        from fivmin.cells import CELLS
        self.cell = CELLS[CELL]
        self.gradient_supplies = []
        self.pool = FakePool()
        self.nominal = nominal
        self.counts = {}
        self.direction = np.zeros(D)
        self.direction[2] = 1.0

    def slope(self, supply):
        return 0.1 + 2.0 * (0.50 - supply)

    def logs(self, supply, z):
        return {mode: self.nominal(supply, mode) + self.slope(supply) * float(self.direction @ z)
                for mode in tail.MODES}

    def evaluate(self, title):
        def evaluate(points):
            found = []
            for context, inner in points:
                tag = context
                while isinstance(inner, tuple):
                    tag, inner = tag + (inner[0],), inner[1]
                runs, cpu = self.counts.get(tag, (0, 0.0))
                self.counts[tag] = (runs + 1, cpu + 1.0)
                found.append(self.logs(context[0], inner))
            return found
        return evaluate

    def spent(self, match):
        chosen = [value for tag, value in self.counts.items() if tag[:len(match)] == match]
        return sum(runs for runs, _ in chosen), sum(cpu for _, cpu in chosen)


@pytest.fixture
def fake_checks(monkeypatch):
    def zero_check(runner, supply, unit):
        logs = runner.logs(supply, np.zeros(D))
        return [{"check": "z = 0", "supply_v": supply, "edge": mode, "figure": "settle ns", "explicit": 1.0,
                 "reference": 1.0, "bound": "printed digits", "passed": True} for mode in tail.MODES], logs

    def gradients(runner, supplies, zero_figures, cell):
        runner.gradient_supplies += list(supplies)
        return {supply: {mode: runner.slope(supply) * runner.direction for mode in tail.MODES}
                for supply in supplies}
    monkeypatch.setattr(tail, "zero_check", zero_check)
    monkeypatch.setattr(tail, "gradients", gradients)


def test_a_period_whose_nominal_sample_fails_is_not_sampled(fake_checks):
    # The nominal flop settles in 120 ns at 0.41 V and in 80 ns at 0.43 V
    nominal = lambda supply, mode: math.log((120e-9 if supply < 0.42 else 80e-9) * (1.05 if mode == "fall" else 1))
    runner = FakeRunner(nominal)
    rows, checks, reason = tail.walk(runner, [], CELL, {100.0: 0.41}, [100.0], 1e-8, 3, UNIT)
    assert reason is None
    first = [row for row in rows if row["supply_v"] == 0.41]
    assert [row["status"] for row in first] == [tail.NOMINAL_FAILS] * 2
    assert all(row["runs"] == 0 and row["distance"] is None for row in first)
    assert not any(tag[0] == 0.41 and len(tag) > 2 for tag in runner.counts)
    assert 0.41 not in runner.gradient_supplies and runner.gradient_supplies[0] == pytest.approx(0.43)
    assert all(row["gradient_length"] is None for row in first)
    found = [row for row in rows if row["supply_v"] == pytest.approx(0.43)]
    assert [row["status"] for row in found] == [failpoints.RESOLVED] * 2


def test_the_walk_stops_once_the_first_order_figure_is_below_its_share(fake_checks):
    # log T - log t0 = 0.4, so the distance is 0.4 / slope: 1.1 at 0.41 V, rising by about 0.2 every 20 mV
    nominal = lambda supply, mode: math.log(100e-9) - 0.4 - (0.05 if mode == "rise" else 0.0)
    runner = FakeRunner(nominal)
    need = 1e-2
    rows, _, reason = tail.walk(runner, [], CELL, {100.0: 0.41}, [100.0], need, 8, UNIT)
    nearer = [row for row in rows if row["nearer"]]
    figures = [row["first_order"] for row in nearer]
    say("walk: " + ", ".join(f"{row['supply_v']:.2f} V d {row['distance']:.3f} Phi {row['first_order']:.3g}"
                             for row in nearer))
    assert reason is None and all(row["edge"] == "fall" for row in nearer)
    assert all(value > tail.WALK_SHARE * need for value in figures[:-1])
    assert figures[-1] <= tail.WALK_SHARE * need
    assert len(nearer) < 8


def test_the_walk_stops_at_its_supply_count(fake_checks):
    nominal = lambda supply, mode: math.log(100e-9) - 0.4
    runner = FakeRunner(nominal)
    rows, _, _ = tail.walk(runner, [], CELL, {100.0: 0.41, 50.0: 0.44}, [50.0, 100.0], 1e-30, 2, UNIT)
    supplies = {period: sorted({row["supply_v"] for row in rows if row["period_ns"] == period})
                for period in (50.0, 100.0)}
    say(f"two supplies a period: {supplies}")
    assert supplies == {50.0: [0.44, pytest.approx(0.46)], 100.0: [0.41, pytest.approx(0.43)]}
    assert any("stops at its limit of 2 supplies" in line for line in runner.pool.lines)
    # Every search run is counted on its own row, and the rows hold them all
    searched = sum(runs for tag, (runs, _) in runner.counts.items() if len(tag) == 4)
    assert all(row["runs"] > 0 and row["cpu_s"] == row["runs"] for row in rows if row["status"] != tail.NOMINAL_FAILS)
    assert sum(row["runs"] for row in rows) == searched


def test_walk_goes_on_just_above_the_share_and_stops_just_below():
    need = 1e-8
    distance = -_probit(tail.WALK_SHARE * need)
    assert tail.walk_goes_on({"distance": distance * (1 - 1e-6)}, need)
    assert not tail.walk_goes_on({"distance": distance * (1 + 1e-6)}, need)
    assert not tail.walk_goes_on(None, need)


def _probit(value):
    from scipy.stats import norm
    return float(norm.ppf(value))


# Files


def point_row(supply=0.41, period=100.0, mode="fall", status=failpoints.RESOLVED, distance=3.7, nearer=True):
    resolved = status == failpoints.RESOLVED
    return {"cell": CELL, "supply_v": supply, "period_ns": period, "edge": mode, "status": status,
            "nearer": nearer, "nominal_settle": 63.2, "gradient_length": 0.115, "log_sigma": 0.114,
            "linear_distance": None if status == tail.NOMINAL_FAILS else 4.01,
            "distance_first": 3.9 if resolved else None, "distance_step1": 3.75 if resolved else None,
            "turn_step1": 11.0, "distance_step2": distance if resolved else None, "turn_step2": 8.0,
            "distance": distance if resolved else None,
            "first_order": failpoints.first_order(distance) if resolved else None, "one_sided": 0, "runs": 600,
            "cpu_s": 2400.5, "gradient_runs": 272, "gradient_cpu_s": 1000.0, "reason": "",
            "point": np.linspace(-1, 1, D) if resolved else None}


def test_points_round_trip_and_garbled_files_fail(tmp_path):
    rows = [point_row(), point_row(mode="rise", distance=6.1, nearer=False),
            point_row(supply=0.39, status=tail.NOMINAL_FAILS, nearer=False)]
    path = tail.write_points(tmp_path / tail.POINTS_FILE, rows, "ns")
    found = tail.read_points(path, "ns")
    assert [row["distance"] for row in found] == [3.7, 6.1, None]
    assert found[0]["nearer"] is True and found[2]["status"] == tail.NOMINAL_FAILS
    text = path.read_text()
    cases = {
        "missing": None,
        "cut": "\n".join(text.splitlines()[:-1]) + "\n",
        "status": text.replace(",resolved,", ",settled,", 1),
        "number": text.replace(",600,", ",6o0,", 1),
        "first order": text.replace(f"{failpoints.first_order(3.7):.9g}", "0.5", 1),
        "twice": text.replace(",rise,", ",fall,", 1),
    }
    for name, garbled in cases.items():
        bad = tmp_path / f"{name.replace(' ', '_')}.csv"
        if garbled is not None:
            bad.write_text(garbled)
        with pytest.raises(YieldError):
            tail.read_points(bad, "ns")
        say(f"tail points {name}: fails")


def test_variables_round_trip_and_garbled_files_fail(tmp_path):
    names = [f"XN{index}:{z}" for index in range(2) for z in ("zw", "zl", "zvt", "zu")]
    rows = [point_row(), point_row(status=tail.NOMINAL_FAILS, supply=0.39)]
    path = tail.write_variables(tmp_path / tail.VARIABLES_FILE, rows, names)
    found = tail.read_variables(path)
    assert list(found) == [(CELL, 0.41, 100.0, "fall")]
    assert [name for name, _ in found[(CELL, 0.41, 100.0, "fall")]] == names
    assert np.allclose([value for _, value in found[(CELL, 0.41, 100.0, "fall")]], np.linspace(-1, 1, D))
    text = path.read_text()
    for name, garbled in (("twice", text.replace("XN0:zl", "XN0:zw", 1)), ("value", text.replace(",-1", ",-x", 1)),
                          ("cut", "\n".join(text.splitlines()[:-1]))):
        bad = tmp_path / f"{name}.csv"
        bad.write_text(garbled)
        with pytest.raises(YieldError):
            tail.read_variables(bad)
    with pytest.raises(YieldError):
        tail.read_variables(tmp_path / "missing.csv")


def test_checks_round_trip_and_garbled_files_fail(tmp_path):
    rows = tail.zero_rows([edge("rise", waveform.PASS), edge("fall", waveform.PASS)],
                          [edge("rise", waveform.PASS), edge("fall", waveform.PASS)], 0.5, UNIT)
    path = tail.write_checks(tmp_path / tail.CHECKS_FILE, rows, CELL)
    assert [row["passed"] for row in tail.read_checks(path)] == [True] * 4
    path.write_text(path.read_text().replace(",yes", ",maybe", 1))
    with pytest.raises(YieldError):
        tail.read_checks(path)


# Leading variables


@pytest.mark.parametrize("order", [1, -1])
def test_leading_variables_in_both_orders(order):
    variables = [("XN1:zvt", 2.0), ("XP3:zu", -1.0), ("XN2:zw", 0.5), ("XN4:zl", 0.1), ("XP5:zvt", -3.0),
                 ("XN6:zvt", 0.05)][::order]
    found = tail.leading(variables, 5)
    assert [(device, parameter, sign) for device, parameter, sign, _ in found] == [
        ("XP5", "delvto", "-"), ("XN1", "delvto", "+"), ("XP3", "factuo", "-"), ("XN2", "w", "+"), ("XN4", "l", "+")]
    total = 4.0 + 1.0 + 0.25 + 0.01 + 9.0 + 0.0025
    assert found[0][3] == pytest.approx(9.0 / total)
    with pytest.raises(YieldError):
        tail.leading([("XN1:zq", 1.0)])
    with pytest.raises(YieldError):
        tail.leading([("XN1:zw", 0.0)])


# Whole run


@pytest.mark.parametrize("factor, stops", [(1.0, False), (1.35, True)])
def test_a_missed_check_stops_the_run_before_any_point(tmp_path, monkeypatch, factor, stops):
    from fivmin.cells import DFRBP_1
    from fivmin.sim import kit as kitmod
    kit = kitmod.load_kit()
    base = np.random.default_rng(5).normal(10.0, 1.0, 100)
    wide = base.mean() + (base - base.mean()) * factor
    zero = tail.zero_rows([edge("rise", waveform.PASS), edge("fall", waveform.PASS)],
                          [edge("rise", waveform.PASS), edge("fall", waveform.PASS)], 0.5, UNIT)
    monkeypatch.setattr(tail.estimates, "sweep_shape", lambda rows, cell: (100, 1))
    monkeypatch.setattr(tail, "starts", lambda records, cell: ({100.0: 0.41}, {}))
    monkeypatch.setattr(tail, "zero_check", lambda runner, supply, unit: (zero, {"rise": 0.0, "fall": 0.0}))
    monkeypatch.setattr(tail, "spread_check", lambda runner, samples, supply, seed, count, unit: tail.spread_rows(
        {"rise": base, "fall": wide}, {"rise": base, "fall": base}, supply, unit))
    walked = []
    monkeypatch.setattr(tail, "walk", lambda *args: walked.append(args) or ([point_row()], [], None))
    pool = FakePool()
    if stops:
        with pytest.raises(YieldError, match="tail run stopped"):
            tail.run(pool, kit, DFRBP_1, [], [], [100e-9], [1000000], 0.99, tmp_path)
        assert not walked and not (tmp_path / "yield" / tail.POINTS_FILE).exists()
    else:
        points, _, _, _ = tail.run(pool, kit, DFRBP_1, [], [], [100e-9], [1000000], 0.99, tmp_path)
        assert len(walked) == 1 and points[0]["distance"] == 3.7
    checks = tail.read_checks(tmp_path / "yield" / tail.CHECKS_FILE)
    say(f"factor {factor}: " + ", ".join(f"{row['edge']} {row['figure']} {row['passed']}" for row in checks))
    assert [row["passed"] for row in checks if row["figure"] == "settle sigma over mean"] == [True, not stops]


def test_a_check_sample_that_ngspice_failed_stops_the_spread_check():
    from types import SimpleNamespace
    from fivmin.cells import DFRBP_1
    from fivmin.sim import kit as kitmod
    good = {"status": "ok", "name": "good", "figures": {"captures": [edge("rise", waveform.PASS),
                                                                     edge("fall", waveform.PASS)]}}
    bad = {"status": "error", "name": "sample 1", "message": "ngspice failed", "figures": None}
    for results, stops in (([good, good, good], False), ([good, bad, good], True)):
        runner = SimpleNamespace(cell=DFRBP_1, kit=kitmod.load_kit(), pool=FakePool(),
                                 job=lambda supply, z, label: label, corner=lambda supply: SimpleNamespace(name="c"),
                                 run=lambda jobs, title, tags, found=results: found)
        samples = [{"cell": CELL, "supply_v": 0.5, "sample": str(k), "edge": mode, "outcome": waveform.PASS,
                    "settle": 50.0 + k} for k in range(3) for mode in tail.MODES]
        if stops:
            with pytest.raises(YieldError, match="sample 1: ngspice failed"):
                tail.spread_check(runner, samples, 0.5, 1, 3, UNIT)
        else:
            rows = tail.spread_check(runner, samples, 0.5, 1, 3, UNIT)
            assert len(rows) == 4
            assert any("rise 3 of 3 explicit and 3 sweep samples" in line for line in runner.pool.lines)
