# Unseen-point verdict tests
import pytest

from fivmin.constraint import SearchError, class_verdicts

LIMITS = (5.0, 2e-12)


def row(table, direct, error, kind="setup", failed=""):
    return {"class": kind, "table": table, "direct_ps": direct, "error_ps": error, "error": failed}


def test_class_within_its_bound_passes():
    verdicts = class_verdicts([row("D/setup_rising/rise_constraint", 120.0, 1.5)], {"setup": 4.0}, LIMITS)
    print(verdicts, flush=True)
    assert verdicts["setup"]["passed"] and verdicts["setup"]["worst_ps"] == 1.5


@pytest.mark.parametrize("error, passed", [(4.0, True), (-4.0, True), (4.01, False), (-4.01, False)])
def test_error_just_past_the_bound_fails(error, passed):
    verdicts = class_verdicts([row("D/hold_rising/fall_constraint", 30.0, error, kind="hold")], {"hold": 4.0}, LIMITS)
    assert verdicts["hold"]["passed"] is passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_table_in_either_order(order):
    rows = [row("D/setup_rising/rise_constraint", 100.0, 1.0), row("D/setup_rising/fall_constraint", 100.0, -3.0)]
    verdict = class_verdicts([rows[index] for index in order], {"setup": 2.0}, LIMITS)["setup"]
    assert verdict["worst_ps"] == -3.0 and verdict["table"] == "D/setup_rising/fall_constraint"
    assert not verdict["passed"] and "-3.000 ps" in verdict["reason"]


@pytest.mark.parametrize("bound, passed", [(100.0, True), (100.5, False)])
def test_bound_may_be_twice_the_specification_at_most(bound, passed):
    # 5 % of 1000 ps is 50 ps, so twice the specification's bound is 100 ps
    verdict = class_verdicts([row("RESET_B/recovery_rising/rise_constraint", -1000.0, 10.0, kind="recovery")],
                             {"recovery": bound}, LIMITS)["recovery"]
    assert verdict["passed"] is passed
    assert verdict["ceiling_ps"] == pytest.approx(100.0)
    if not passed:
        assert "over twice" in verdict["reason"]


def test_ceiling_is_the_least_over_the_class():
    # The 2 ps floor rules at a value near zero, so the ceiling is 4 ps there
    rows = [row("D/hold_rising/rise_constraint", 1000.0, 1.0, kind="hold"),
            row("D/hold_rising/fall_constraint", 3.0, 1.0, kind="hold")]
    verdict = class_verdicts(rows, {"hold": 5.0}, LIMITS)["hold"]
    assert verdict["ceiling_ps"] == pytest.approx(4.0) and not verdict["passed"]


def test_failed_search_missing_bound_and_missing_point_fail():
    rows = [row("D/setup_rising/rise_constraint", None, None, failed="ngspice error"),
            row("RESET_B/removal_rising/rise_constraint", -100.0, 0.5, kind="removal")]
    verdicts = class_verdicts(rows, {"setup": 4.0, "min_pulse_width": 4.0}, LIMITS)
    assert not verdicts["setup"]["passed"] and "ngspice error" in verdicts["setup"]["reason"]
    assert not verdicts["removal"]["passed"] and "no bound" in verdicts["removal"]["reason"]
    assert not verdicts["min_pulse_width"]["passed"] and "no unseen point" in verdicts["min_pulse_width"]["reason"]


def test_garbled_row_fails():
    garbled = row("D/setup_rising/rise_constraint", 100.0, 1.0)
    del garbled["error_ps"]
    with pytest.raises(SearchError, match="error_ps"):
        class_verdicts([garbled], {"setup": 4.0}, LIMITS)
