# Push-out curve tests
import pytest

from fivmin.liberty import constraint
from fivmin.sim import rules
from fivmin.cells import DFRBP_1
from fivmin.liberty.constraint import SearchError, push_out_crossing
from fivmin.liberty.survey import read_limits

PS = 1e-12


def test_crossing_is_linear_between_the_points_around_it():
    skews = [100 * PS, 60 * PS, 40 * PS, 30 * PS]
    delays = [200 * PS, 205 * PS, 215 * PS, 260 * PS]
    # 220 ps lies a ninth of the way from 215 ps to 260 ps, between 40 and 30 ps of skew
    assert push_out_crossing(skews, delays, 220 * PS) == pytest.approx(40 * PS - 10 * PS / 9)


def test_crossing_does_not_depend_on_the_sweep_order():
    skews = [30 * PS, 100 * PS, 40 * PS, 60 * PS]
    delays = [260 * PS, 200 * PS, 215 * PS, 205 * PS]
    assert push_out_crossing(skews, delays, 220 * PS) == pytest.approx(40 * PS - 10 * PS / 9)


def test_missing_capture_ends_the_curve_half_way():
    skews = [100 * PS, 50 * PS, 49 * PS, 48 * PS]
    delays = [200 * PS, 210 * PS, None, 300 * PS]
    assert push_out_crossing(skews, delays, 220 * PS) == pytest.approx(49.5 * PS)


def test_first_crossing_from_the_long_side_is_taken():
    # A later dip back under the limit at shorter skew does not move the crossing
    skews = [100 * PS, 50 * PS, 40 * PS, 30 * PS]
    delays = [200 * PS, 230 * PS, 210 * PS, 400 * PS]
    assert push_out_crossing(skews, delays, 220 * PS) == pytest.approx(100 * PS - 50 * PS * 20 / 30)


@pytest.mark.parametrize("skews, delays, limit", [
    ([100 * PS], [200 * PS], 220 * PS),
    ([100 * PS, 50 * PS], [200 * PS], 220 * PS),
    ([100 * PS, 50 * PS], [None, 200 * PS], 220 * PS),
    ([100 * PS, 50 * PS], [230 * PS, 240 * PS], 220 * PS),
    ([100 * PS, 50 * PS], [200 * PS, 210 * PS], 220 * PS),
    ([100 * PS, 100 * PS], [200 * PS, 300 * PS], 220 * PS),
    ([100 * PS, 50 * PS], [200 * PS, 300 * PS], 0.0),
])
def test_garbled_or_uncrossed_curves_fail(skews, delays, limit):
    with pytest.raises(SearchError):
        push_out_crossing(skews, delays, limit)


# Second method against the bisection, in ngspice


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    import sys

    from fivmin.liberty import characterise
    from fivmin.sim import deck, jobs

    kit = jobs.kitmod.load_kit()
    pool = jobs.Pool(tmp_path_factory.mktemp("pushout"), workers=2, kit=kit, stream=sys.stdout)
    corner = deck.Corner(kit.header.nom_voltage, kit.header.nom_temperature)
    base = characterise.timebase(pool, kit, corner)
    slews = constraint.constraint_slews(kit, base)
    aux = kit.slew_index[0] * base.slew_scale
    return kit, pool, corner, base, slews, aux


def sweep(bench, chosen, reference, skews):
    kit, pool, corner, base, slews, aux = bench
    jobs = [constraint.trial_job(kit, DFRBP_1, chosen, corner, base, slews[0], slews[0], skew, aux) for skew in skews]
    results = pool.run(jobs, title=f"push-out sweep {chosen.name}")
    delays = []
    for skew, result in zip(skews, results):
        assert result["status"] == "ok", result.get("message")
        figures = result["figures"]
        delays.append(figures["delay"] if figures["outcome"] == "pass" else None)
    return delays


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["D/setup_rising/rise_constraint", "D/hold_rising/rise_constraint"])
def test_push_out_crossing_agrees_with_bisection(bench, name):
    kit, pool, corner, base, slews, aux = bench
    chosen = next(item for item in DFRBP_1.constraints if item.name == name)

    # Find the constraint by bisection
    figures, misses = constraint.references(pool, kit, DFRBP_1, corner, base, chosen, [slews[0]], aux)
    assert not misses
    reference = figures[slews[0]]
    search = constraint.Search((name, (0, 0)), chosen, slews[0], slews[0], reference, centre=0.0)
    constraint.run_searches(pool, [search], constraint.job_maker(kit, DFRBP_1, corner, base, aux), "bisection")
    assert not search.error, search.error

    # Sweep coarse, then finely across the step that crosses the limit
    limit = (1 + rules.PUSH_OUT) * reference["delay"]
    coarse = [step * 25 * PS for step in range(-12, 13)]
    coarse_delays = sweep(bench, chosen, reference, coarse)
    rough = constraint.push_out_crossing(coarse, coarse_delays, limit)
    low = max(skew for skew in coarse if skew < rough)
    fine = [low + step * PS for step in range(0, 26)]
    crossing = constraint.push_out_crossing(fine, sweep(bench, chosen, reference, fine), limit)

    bound = constraint.bound(crossing, read_limits())
    print(f"{name}: bisection {search.value / PS:.2f} ps, push-out crossing {crossing / PS:.2f} ps, "
          f"bound {bound / PS:.2f} ps", flush=True)
    assert abs(search.value - crossing) <= bound
