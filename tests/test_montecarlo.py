# Monte Carlo tests without ngspice
import csv
import inspect
import math

import pytest

from fivmin import cli
from fivmin.sim import deck, waveform
from fivmin.montecarlo import distributions as montecarlo
from fivmin.sim import kit as kitmod
from fivmin.cells import FALL, RISE
from fivmin.montecarlo.distributions import MonteCarloError

CELL = "sg13g2_dfrbp_1"
UNIT = ("ns", 1e-9)
WINDOW_NS = 60.5


def say(text):
    print(text, flush=True)


def fake_base(delay=25e-12, transition=60e-12, nominal_transition=40e-12):
    return deck.Timebase(delay=delay, transition=transition, nominal_transition=nominal_transition)


def row(sample, delay, edge=RISE, supply=1.2, outcome=waveform.PASS, detail="", cell=CELL, **changes):
    """One samples.csv row as sample_rows makes it, times in ns; sample None is the nominal one."""
    nominal = sample is None
    measured = outcome in montecarlo.MEASURED
    entry = {
        "cell": cell, "supply_v": supply, "corner": deck.corner_name(supply),
        "sample": montecarlo.NOMINAL if nominal else str(sample),
        "seed": None if nominal else montecarlo.sample_seed(montecarlo.DEFAULT_SEED, cell, sample),
        "section": montecarlo.NOMINAL_SECTION if nominal else montecarlo.MISMATCH_SECTION,
        "edge": edge, "window": WINDOW_NS, "reruns": 0, "judged_in": montecarlo.LONG, "delay": delay,
        "transition": 0.125 if measured else None, "settle": None if delay is None else float(f"{delay * 1.25:.6g}"),
        "captured": (1 if edge == RISE else 0) if measured else None,
        "final_v": supply if edge == RISE else 0.0, "outcome": outcome, "detail": detail, "cpu_s": 2.5,
    }
    entry.update(changes)
    assert set(entry) == set(montecarlo.SAMPLE_COLUMNS)
    return entry


def entry_of(table, supply, edge=RISE, cell=CELL):
    """The statistics entry of one cell, supply and edge, or an empty dict when there is none."""
    found = [item for item in table if item["cell"] == cell and item["supply_v"] == supply and item["edge"] == edge]
    assert len(found) <= 1, f"{len(found)} entries for {cell} at {supply} V, {edge}"
    return found[0] if found else {}


# --------------------------------------------------------------------------
# Seeds and samples


@pytest.mark.parametrize("base, cell, k, seed", [
    (1, "sg13g2_dfrbp_1", 0, 1),
    (1, "sg13g2_dfrbp_1", 99, 100),
    (1, "sg13g2_dfrbpq_2", 0, 1001),
    (7, "sg13g2_dfrbpq_2", 5, 1012),
    (300, "sg13g2_dfrbp_1", 199, 499),
])
def test_sample_seed_is_base_plus_cell_block_plus_k(base, cell, k, seed):
    say(f"seed of {cell} sample {k} from base {base}: {montecarlo.sample_seed(base, cell, k)}")
    assert montecarlo.sample_seed(base, cell, k) == seed


def test_seed_has_no_supply_argument():
    # The seed of a sample is the same at every supply, because nothing about the supply reaches it
    assert list(inspect.signature(montecarlo.sample_seed).parameters) == ["base", "cell", "k"]
    assert list(inspect.signature(montecarlo.samples).parameters) == ["cell", "count", "base"]
    first = montecarlo.samples(CELL, 50, 3)
    second = montecarlo.samples(CELL, 50, 3)
    say(f"seeds of the first call: {[sample.seed for sample in first[:4]]} ...")
    assert first == second


def test_unknown_cell_has_no_seed():
    with pytest.raises(MonteCarloError, match="sg13g2_nosuchcell_1"):
        montecarlo.sample_seed(1, "sg13g2_nosuchcell_1", 0)
    with pytest.raises(MonteCarloError):
        montecarlo.samples("sg13g2_nosuchcell_1", 50)


def test_samples_put_the_nominal_first():
    chosen = montecarlo.samples("sg13g2_dfrbpq_2", 50, 2)
    assert len(chosen) == 51
    nominal = chosen[0]
    assert nominal.seed is None and nominal.index is None
    assert nominal.section == "mos_tt" and nominal.label == "nominal"
    for k, sample in enumerate(chosen[1:]):
        assert sample.index == k and sample.label == str(k)
        assert sample.seed == 2 + 1000 + k
        assert sample.section == "mos_tt_mismatch"


# --------------------------------------------------------------------------
# Sample count and command-line values


@pytest.mark.parametrize("count", [50, 100, 200])
def test_count_in_range_passes(count):
    assert montecarlo.check_count(count) == count


@pytest.mark.parametrize("count", [49, 201, 0, -100, 100.0, 50.5, True, "100", None])
def test_count_out_of_range_or_not_whole_fails(count):
    with pytest.raises(MonteCarloError):
        montecarlo.check_count(count)


@pytest.fixture
def no_sweep(monkeypatch):
    """Stops the command before any simulation, keeping the arguments that reached the sweep."""
    calls = []

    def sweep(pool, kit, cells, supplies, count, seed, periods, out):
        calls.append({"cells": [cell.name for cell in cells], "supplies": supplies, "count": count, "seed": seed,
                      "periods": periods, "out": out})
        return [], [], []
    monkeypatch.setattr(montecarlo, "sweep", sweep)
    return calls


@pytest.mark.parametrize("option, value, words", [
    ("--samples", "49", "outside 50 to 200"),
    ("--samples", "201", "outside 50 to 200"),
    ("--samples", "100.0", "not a whole number"),
    ("--seed", "0", "below 1"),
    ("--seed", "-3", "below 1"),
    ("--period", "0", "not positive"),
    ("--period", "-10", "not positive"),
    ("--period", "nan", "not positive"),
])
def test_mc_option_out_of_range_is_a_usage_error(tmp_path, capsys, no_sweep, option, value, words):
    say(f"fivmin mc {option} {value}")
    with pytest.raises(SystemExit) as stop:
        cli.main(["--build", str(tmp_path), "-j", "1", "mc", option, value])
    assert stop.value.code == 2
    assert words in capsys.readouterr().err
    assert not no_sweep


def test_mc_options_reach_the_sweep(tmp_path, no_sweep):
    status = cli.main(["--build", str(tmp_path), "-j", "1", "mc", "--samples", "50", "--seed", "3", "--period", "10",
                       "--period", "2.5", "--supply", "0.5"])
    assert status == 0
    assert len(no_sweep) == 1
    call = no_sweep[0]
    say(f"sweep called with {call}")
    assert call["count"] == 50 and call["seed"] == 3
    assert call["periods"] == pytest.approx([10e-9, 2.5e-9])
    assert call["supplies"] == [0.5] and call["cells"] == list(cli.DEFAULT_CELLS) and call["cells"][0] == CELL
    assert call["out"] == tmp_path / "mc"


# --------------------------------------------------------------------------
# Capture window


def test_window_is_the_longest_period_when_that_exceeds_40_delays():
    base = fake_base(delay=1e-9)
    assert montecarlo.capture_window(base, [100e-9]) == 100e-9
    assert montecarlo.capture_window(base, [10e-9, 100e-9]) == 100e-9
    assert montecarlo.capture_window(base, [100e-9, 10e-9]) == 100e-9


def test_window_is_40_delays_when_that_exceeds_the_period():
    base = fake_base(delay=1e-9)
    assert montecarlo.capture_window(base, [10e-9]) == pytest.approx(40e-9, rel=1e-12)
    assert montecarlo.capture_window(base, [1e-9, 10e-9]) == pytest.approx(40e-9, rel=1e-12)
    assert montecarlo.capture_window(base, [10e-9, 1e-9]) == pytest.approx(40e-9, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_window_just_past_its_limit_each_way(order):
    base = fake_base(delay=2.5e-9)
    limit = 40 * 2.5e-9
    above = [limit * 1.001, 10e-9]
    below = [limit * 0.999, 10e-9]
    above = [above[index] for index in order]
    below = [below[index] for index in order]
    say(f"40 delays {limit * 1e9:g} ns: periods {above} give {montecarlo.capture_window(base, above)}, "
        f"{below} give {montecarlo.capture_window(base, below)}")
    assert montecarlo.capture_window(base, above) == limit * 1.001
    assert montecarlo.capture_window(base, below) == pytest.approx(limit, rel=1e-12)


@pytest.mark.parametrize("periods", [[], (), [0.0], [-10e-9], [10e-9, 0.0], [10e-9, -1e-9], [math.nan]])
def test_window_refuses_empty_or_non_positive_periods(periods):
    with pytest.raises(MonteCarloError):
        montecarlo.capture_window(fake_base(), periods)


# --------------------------------------------------------------------------
# Sample plan


def ramps(points):
    """(start, end, from, to) of every segment of a piecewise-linear source that changes its value."""
    return [(t0, t1, v0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def crossing(ramp, level):
    t0, t1, v0, v1 = ramp
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


@pytest.fixture(scope="module")
def header():
    return kitmod.load_kit().header


@pytest.mark.parametrize("vdd, window", [(1.2, 2e-9), (0.5, 60e-9), (0.4, 800e-9)])
def test_sample_plan_places_each_capture(header, vdd, window):
    base = fake_base()
    points, captures, stop = montecarlo.sample_plan(header, vdd, base, window)
    say(f"{vdd} V, window {window * 1e9:g} ns: captures {captures}, stop {stop * 1e9:.6g} ns")
    assert [capture["out_dir"] for capture in captures] == [RISE, FALL]
    assert [capture["level"] for capture in captures] == [1, 0]
    for pin, pairs in points.items():
        times = [time for time, _ in pairs]
        assert times == sorted(times) and len(set(times)) == len(times), f"{pin} times {times}"

    clock, data = ramps(points["CLK"]), ramps(points["D"])
    assert [(v0, v1) for _, _, v0, v1 in clock] == [(0.0, vdd), (vdd, 0.0), (0.0, vdd)]
    assert [(v0, v1) for _, _, v0, v1 in data] == [(0.0, vdd), (vdd, 0.0)]
    rises = [clock[0], clock[2]]
    setup = montecarlo.SETUP_DELAYS * base.delay
    assert setup == pytest.approx(20 * base.delay)
    middle = header.input_pct[RISE] / 100.0 * vdd
    for capture, rise, data_edge in zip(captures, rises, data):
        # The data edge ends 20 calibration delays before the clock edge starts
        assert data_edge[3] == pytest.approx(capture["level"] * vdd)
        assert capture["start"] == rise[0]
        assert rise[0] - data_edge[1] == pytest.approx(setup, rel=1e-9)
        # The window ends exactly its length after the clock's 50 % crossing
        assert capture["stop"] - crossing(rise, middle) == pytest.approx(window, rel=1e-12)

    first, second = captures
    assert second["start"] > first["stop"]
    # Neither the clock's fall nor the next data edge comes inside the first window
    assert clock[1][0] >= first["stop"] and data[1][0] > first["stop"]
    assert stop > second["stop"]


def test_sample_job_names_section_and_seed(header):
    from fivmin.cells import DFRBP_1

    kit = kitmod.load_kit()
    corner = deck.Corner(0.5)
    base = fake_base()
    chosen = montecarlo.samples(CELL, 50)
    nominal = montecarlo.sample_job(kit, DFRBP_1, corner, base, 2e-9, chosen[0], 1e-9)
    mismatch = montecarlo.sample_job(kit, DFRBP_1, corner, base, 2e-9, chosen[3], 1e-9)
    say(nominal.deck)
    assert ".lib cornerMOSlv.lib mos_tt\n" in nominal.deck and "seed" not in nominal.deck
    assert ".lib cornerMOSlv.lib mos_tt_mismatch\n" in mismatch.deck
    assert ".option seed=3\n" in mismatch.deck
    assert nominal.args["limit"] == 1e-9 and len(nominal.args["captures"]) == 2


# --------------------------------------------------------------------------
# Statistics


def test_sigma_over_mean_by_hand():
    rows = [row(k, delay) for k, delay in enumerate([1.0, 2.0, 3.0, 4.0, 5.0])]
    entry = entry_of(montecarlo.statistics(rows), 1.2)
    # Mean (1 + 2 + 3 + 4 + 5) / 5 = 3; squares about it 4 + 1 + 0 + 1 + 4 = 10; over n - 1 = 4 that is 2.5
    mean, sigma = 3.0, math.sqrt(2.5)
    say(f"mean {entry['mean']}, sigma {entry['sigma']}, sigma/mean {entry['sigma_over_mean']} "
        f"(by hand {mean}, {sigma}, {sigma / mean})")
    assert entry["mean"] == pytest.approx(mean, rel=1e-12)
    assert entry["sigma"] == pytest.approx(sigma, rel=1e-12)
    assert entry["sigma_over_mean"] == pytest.approx(0.5270462766947299, rel=1e-12)
    assert entry["samples"] == 5 and entry["measured"] == 5 and entry["pass"] == 5
    assert entry["left_out"] == ""


def test_statistics_do_not_depend_on_the_order():
    delays = [0.7, 2.9, 1.3, 1.31, 5.2, 0.03]
    forward = [row(k, delay) for k, delay in enumerate(delays)]
    forward += [row(k, delay * 2, edge=FALL) for k, delay in enumerate(delays)]
    backward = list(reversed(forward))
    first, second = montecarlo.statistics(forward), montecarlo.statistics(backward)
    say(f"forward {[(item['edge'], item['mean'], item['sigma']) for item in first]}")
    assert [(item["edge"], item["supply_v"]) for item in first] == [(RISE, 1.2), (FALL, 1.2)]
    assert len(second) == len(first)
    for one, other in zip(first, second):
        for name in ("mean", "sigma", "sigma_over_mean", "settle_mean", "settle_sigma"):
            assert one[name] == pytest.approx(other[name], rel=1e-12), name
        assert one["samples"] == other["samples"] == 6
    assert entry_of(first, 1.2, FALL)["mean"] == pytest.approx(2 * entry_of(first, 1.2, RISE)["mean"], rel=1e-12)


def test_failed_sample_is_left_out_counted_and_named():
    rows = [row(k, delay) for k, delay in enumerate([1.0, 2.0, 3.0, 4.0, 5.0])]
    # A wrong edge may still carry the delay of its crossing, which must not count
    rows.append(row(5, 100.0, outcome=waveform.WRONG, detail="output crosses and comes back"))
    entry = entry_of(montecarlo.statistics(rows), 1.2)
    say(f"left out: {entry['left_out']}")
    assert entry["samples"] == 6 and entry["measured"] == 5
    assert entry["wrong"] == 1 and entry["pass"] == 5
    assert entry["mean"] == pytest.approx(3.0, rel=1e-12)
    assert entry["sigma_over_mean"] == pytest.approx(math.sqrt(2.5) / 3.0, rel=1e-12)
    assert entry["left_out"] == "5: wrong: output crosses and comes back"


def test_late_sample_counts():
    rows = [row(k, delay) for k, delay in enumerate([1.0, 2.0, 3.0, 4.0])]
    rows.append(row(4, 5.0, outcome=waveform.LATE, detail="settles later than the limit"))
    entry = entry_of(montecarlo.statistics(rows), 1.2)
    assert entry["measured"] == 5 and entry["late"] == 1
    assert entry["mean"] == pytest.approx(3.0, rel=1e-12)


def test_every_sample_failed_gives_none():
    rows = [row(0, None, outcome=waveform.NO_EDGE, detail="output stops between the rails"),
            row(1, None, outcome=waveform.ERROR, detail="ngspice failed"),
            row(2, 2.0, outcome=waveform.WRONG, detail="crosses and comes back"),
            row(3, None, outcome=waveform.NO_EDGE, detail="output stays at its starting rail")]
    entry = entry_of(montecarlo.statistics(rows), 1.2)
    say(f"all failed: {entry}")
    assert entry["mean"] is None and entry["sigma"] is None and entry["sigma_over_mean"] is None
    assert entry["settle_mean"] is None and entry["settle_sigma"] is None
    assert entry["samples"] == 4 and entry["measured"] == 0
    assert entry["no edge"] == 2 and entry["error"] == 1 and entry["wrong"] == 1 and entry["pass"] == 0
    for k in range(4):
        assert f"{k}: " in entry["left_out"]


def test_one_measured_sample_has_no_sigma():
    rows = [row(0, 2.0), row(1, None, outcome=waveform.NO_EDGE, detail="between the rails")]
    entry = entry_of(montecarlo.statistics(rows), 1.2)
    assert entry["mean"] == 2.0 and entry["sigma"] is None and entry["sigma_over_mean"] is None


def test_nominal_sample_is_shown_but_not_counted():
    rows = [row(None, 40.0)] + [row(k, delay) for k, delay in enumerate([1.0, 2.0, 3.0, 4.0, 5.0])]
    rows.append(row(None, 50.0, edge=FALL))
    table = montecarlo.statistics(rows)
    rise = entry_of(table, 1.2, RISE)
    say(f"with a nominal sample: {rise}")
    assert rise["nominal"] == 40.0
    assert rise["samples"] == 5 and rise["mean"] == pytest.approx(3.0, rel=1e-12)
    assert rise["sigma"] == pytest.approx(math.sqrt(2.5), rel=1e-12)
    # A nominal sample alone makes no statistics entry
    assert entry_of(table, 1.2, FALL) == {}


@pytest.mark.parametrize("outcome", [waveform.NO_EDGE, waveform.WRONG])
def test_failed_nominal_sample_shows_no_delay(outcome):
    rows = [row(None, 47.862, outcome=outcome, detail="output stops between the rails")]
    rows += [row(k, delay) for k, delay in enumerate([56.0, 57.0, 58.0])]
    entry = entry_of(montecarlo.statistics(rows), 1.2)
    say(f"nominal sample {outcome} with a crossing at 47.862 ns: statistics give nominal {entry['nominal']}")
    assert entry["nominal"] is None


def test_statistics_keep_supplies_apart():
    fast = [1.0, 1.1, 1.2, 1.3, 1.4]
    slow = [10.0, 11.0, 12.0, 13.0, 14.0]
    rows = [row(k, delay, supply=1.2) for k, delay in enumerate(fast)]
    rows += [row(k, delay, supply=0.5) for k, delay in enumerate(slow)]
    rows += [row(None, 1.2, supply=1.2), row(None, 12.0, supply=0.5)]
    table = montecarlo.statistics(rows)
    # 1.0 to 1.4 ns: mean 1.2, squares 0.04 + 0.01 + 0 + 0.01 + 0.04 = 0.1, over 4 is 0.025
    # 10 to 14 ns: mean 12, squares 4 + 1 + 0 + 1 + 4 = 10, over 4 is 2.5
    expected = {1.2: (1.2, math.sqrt(0.025)), 0.5: (12.0, math.sqrt(2.5))}
    for supply, (mean, sigma) in expected.items():
        entry = entry_of(table, supply)
        say(f"{supply} V: mean {entry.get('mean')}, sigma {entry.get('sigma')}, "
            f"sigma/mean {entry.get('sigma_over_mean')} (by hand {mean}, {sigma:.6g}, {sigma / mean:.6g})")
        assert entry.get("mean") == pytest.approx(mean, rel=1e-9)
        assert entry.get("sigma") == pytest.approx(sigma, rel=1e-9)
        assert entry.get("sigma_over_mean") == pytest.approx(sigma / mean, rel=1e-9)
        assert entry.get("samples") == 5 and entry.get("nominal") == mean
    assert [item["supply_v"] for item in table] == [1.2, 0.5]


def test_statistics_keep_cells_apart():
    rows = [row(k, delay) for k, delay in enumerate([1.0, 2.0, 3.0])]
    rows += [row(k, delay, cell="sg13g2_dfrbpq_2") for k, delay in enumerate([7.0, 8.0, 9.0])]
    table = montecarlo.statistics(rows)
    assert entry_of(table, 1.2)["mean"] == pytest.approx(2.0)
    assert entry_of(table, 1.2, cell="sg13g2_dfrbpq_2")["mean"] == pytest.approx(8.0)


# --------------------------------------------------------------------------
# samples.csv


def good_rows():
    return [
        row(None, 0.235435984, detail='settles 0.279914 ns after the input (limit 1 ns); ends at 1.2 V'),
        row(None, 0.214817306, edge=FALL, detail="a detail, with a comma and \"quotes\""),
        row(0, 0.234327455, reruns=1, window=4 * WINDOW_NS),
        row(0, None, edge=FALL, outcome=waveform.NO_EDGE, captured=None, final_v=0.61, settle=None,
            detail="output stops between the rails: ends at 0.61 V"),
        row(1, None, supply=0.5, outcome=waveform.ERROR, captured=None, final_v=None, settle=None, cpu_s=None,
            detail="ngspice failed on deck.sp (exit 1)"),
        row(1, 12.5, edge=FALL, supply=0.5, outcome=waveform.LATE, detail="settles later than the limit"),
        row(2, 3.5, outcome=waveform.WRONG, captured=0, detail="output crosses and comes back"),
    ]


def test_samples_round_trip(tmp_path):
    rows = good_rows()
    path = montecarlo.write_samples(tmp_path / "mc" / "samples.csv", rows, "ns")
    say(path.read_text())
    back = montecarlo.read_samples(path, "ns")
    assert len(back) == len(rows)
    for written, read in zip(rows, back):
        for name in montecarlo.SAMPLE_COLUMNS:
            assert read[name] == written[name], f"{name}: wrote {written[name]!r}, read {read[name]!r}"
            assert type(read[name]) is type(written[name]), name
    assert path.read_text().splitlines()[-1] == f"# rows {len(rows)}"
    assert not list(path.parent.glob(".*tmp*"))


def test_full_precision_time_keeps_nine_digits(tmp_path):
    value = 1 / 3
    path = montecarlo.write_samples(tmp_path / "samples.csv", [row(0, value)], "ns")
    back = montecarlo.read_samples(path, "ns")[0]
    assert back["delay"] == pytest.approx(value, rel=5e-9)


def fake_result(captures=None, status="ok", cpu_s=3.25, message=""):
    if status != "ok":
        return {"status": status, "figures": None, "message": message}
    return {"status": "ok", "figures": {"captures": captures}, "cpu_s": cpu_s}


def capture_figures(out_dir, outcome=waveform.PASS, delay=0.25e-9, settle=0.3e-9, final=None, captured=None):
    final = (1.2 if out_dir == RISE else 0.0) if final is None else final
    return {"out_dir": out_dir, "outcome": outcome, "detail": f"{outcome} detail", "delay": delay,
            "settle": settle, "transition": 0.05e-9, "final": final, "captured": captured}


def test_sample_rows_scale_times_to_the_unit():
    from fivmin.cells import DFRBP_1

    corner = deck.Corner(1.2)
    sample = montecarlo.samples(CELL, 50)[1]
    result = fake_result([capture_figures(RISE, captured=1), capture_figures(FALL, captured=0)])
    rows = montecarlo.sample_rows(DFRBP_1, corner, sample, 2e-9, 0, result, UNIT)
    say(f"rows: {rows}")
    assert [item["edge"] for item in rows] == [RISE, FALL]
    first = rows[0]
    assert first["delay"] == pytest.approx(0.25) and first["settle"] == pytest.approx(0.3)
    assert first["transition"] == pytest.approx(0.05) and first["window"] == pytest.approx(2.0)
    assert first["seed"] == 1 and first["section"] == "mos_tt_mismatch" and first["cpu_s"] == 3.25

    failed = montecarlo.sample_rows(DFRBP_1, corner, sample, 2e-9, 1,
                                    fake_result(status="error", message="ngspice failed on deck.sp (exit 1)"), UNIT)
    assert [item["edge"] for item in failed] == [RISE, FALL]
    for item in failed:
        assert item["outcome"] == waveform.ERROR and item["delay"] is None and item["captured"] is None
        assert item["detail"] == "ngspice failed on deck.sp (exit 1)" and item["reruns"] == 1


def test_sample_rows_round_trip_through_the_file(tmp_path):
    from fivmin.cells import DFRBP_1

    corner = deck.Corner(1.2)
    result = fake_result([capture_figures(RISE, captured=1), capture_figures(FALL, captured=0)])
    rows = []
    for sample in montecarlo.samples(CELL, 50)[:2]:
        rows += montecarlo.sample_rows(DFRBP_1, corner, sample, 2e-9, 0, result, UNIT)
    back = montecarlo.read_samples(montecarlo.write_samples(tmp_path / "samples.csv", rows, "ns"), "ns")
    differences = [(item["sample"], name, item[name], other[name]) for item, other in zip(rows, back)
                   for name in montecarlo.SAMPLE_COLUMNS
                   if not (item[name] == other[name] or (isinstance(item[name], float)
                                                          and other[name] == pytest.approx(item[name], rel=5e-9)))]
    say(f"differences after the round trip: {differences}")
    assert not differences


def rewrite(path, change):
    """Apply change(header, body, footer) to the lines of a good file."""
    lines = path.read_text().splitlines()
    header, body, footer = lines[0], lines[1:-1], lines[-1]
    path.write_text("\n".join(change(header, body, footer)) + "\n")


def set_field(line_index, name, value):
    """A change that sets one field of one body row."""
    def change(header, body, footer):
        fields = next(csv.reader([body[line_index]]))
        fields[montecarlo.SAMPLE_COLUMNS.index(name)] = value
        body = list(body)
        body[line_index] = ",".join(f'"{field}"' if "," in field or '"' in field else field for field in fields)
        return [header] + body + [footer]
    return change


GARBLES = {
    "footer cut off": lambda header, body, footer: [header] + body,
    "count too high": lambda header, body, footer: [header] + body + [f"# rows {len(body) + 1}"],
    "count too low": lambda header, body, footer: [header] + body + [f"# rows {len(body) - 1}"],
    "count garbled": lambda header, body, footer: [header] + body + ["# rows seven"],
    "row lost": lambda header, body, footer: [header] + body[:-1] + [footer],
    "row short": lambda header, body, footer: [header] + body[:2] + [body[2].rsplit(",", 3)[0]] + body[3:] + [footer],
    "header only": lambda header, body, footer: [header],
    "no header": lambda header, body, footer: body + [footer],
    "delay garbled": set_field(0, "delay", "0.23.5"),
    "supply garbled": set_field(2, "supply_v", "1,2"),
    "seed not whole": set_field(2, "seed", "1.5"),
    "reruns garbled": set_field(2, "reruns", "once"),
    "captured garbled": set_field(2, "captured", "high"),
    "outcome unknown": set_field(1, "outcome", "maybe"),
    "outcome in capitals": set_field(1, "outcome", "PASS"),
    "edge unknown": set_field(1, "edge", "up"),
    "judging window unknown": set_field(1, "judged_in", "medium"),
    "window missing": set_field(1, "window", ""),
    "pass without delay": set_field(0, "delay", ""),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_samples_file_fails(tmp_path, garble):
    path = montecarlo.write_samples(tmp_path / "samples.csv", good_rows(), "ns")
    montecarlo.read_samples(path, "ns")
    rewrite(path, GARBLES[garble])
    with pytest.raises(MonteCarloError) as error:
        montecarlo.read_samples(path, "ns")
    say(f"{garble}: {error.value}")


@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.77, 0.99])
def test_file_cut_in_a_row_fails(tmp_path, fraction):
    path = montecarlo.write_samples(tmp_path / "samples.csv", good_rows(), "ns")
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    # Cut inside the fourth row, away from its ends
    start = sum(len(line) for line in lines[:4])
    cut = start + max(1, int(fraction * (len(lines[4]) - 2)))
    path.write_text(text[:cut])
    with pytest.raises(MonteCarloError, match="cut short") as error:
        montecarlo.read_samples(path, "ns")
    say(f"cut at byte {cut}: {error.value}")


@pytest.mark.parametrize("text", ["", "\n"])
def test_empty_samples_file_fails(tmp_path, text):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    with pytest.raises(MonteCarloError):
        montecarlo.read_samples(path, "ns")


def test_missing_samples_file_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no such file"):
        montecarlo.read_samples(tmp_path / "samples.csv", "ns")


def test_times_in_another_unit_fail(tmp_path):
    path = montecarlo.write_samples(tmp_path / "samples.csv", good_rows(), "ps")
    say(path.read_text().splitlines()[0])
    with pytest.raises(MonteCarloError, match="times in ns"):
        montecarlo.read_samples(path, "ns")
    assert len(montecarlo.read_samples(path, "ps")) == len(good_rows())


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_delay_that_is_not_finite_fails(tmp_path, value):
    path = montecarlo.write_samples(tmp_path / "samples.csv", good_rows(), "ns")
    rewrite(path, set_field(2, "delay", value))
    try:
        rows = montecarlo.read_samples(path, "ns")
    except MonteCarloError as error:
        say(f"delay {value}: {error}")
        return
    table = montecarlo.statistics(rows)
    say(f"delay {value} read as {rows[2]['delay']}; statistics at 1.2 V rise: mean {entry_of(table, 1.2)['mean']}")
    pytest.fail(f"a delay of {value} was read as {rows[2]['delay']}")


# --------------------------------------------------------------------------
# Histogram


def histogram_lines(monkeypatch, tmp_path, rows):
    """Vertical lines that plot_histogram draws, as values by the edge of their axis."""
    from matplotlib.axes import Axes

    drawn = []
    original = Axes.axvline

    def record(axis, x=0, *args, **kwargs):
        drawn.append((axis, x))
        return original(axis, x, *args, **kwargs)

    monkeypatch.setattr(Axes, "axvline", record)
    path = montecarlo.plot_histogram(tmp_path / "histogram.png", rows, montecarlo.statistics(rows), UNIT[0])
    assert path.is_file()

    # Name each axis by its title, which is set after the line is drawn
    lines = {edge: [x for axis, x in drawn if axis.get_title().startswith(f"Q {edge}:")] for edge in (RISE, FALL)}
    assert sum(len(values) for values in lines.values()) == len(drawn)
    return lines


def mismatch_rows():
    rows = [row(k, delay) for k, delay in enumerate([1.0, 1.1, 1.2, 1.3, 1.4])]
    return rows + [row(k, delay, edge=FALL) for k, delay in enumerate([0.9, 1.0, 1.1, 1.2, 1.3])]


@pytest.mark.parametrize("nominal, expected", [
    ([row(None, 1.25), row(None, 1.05, edge=FALL)], {RISE: [1.25], FALL: [1.05]}),
    ([row(None, 1.25), row(None, 1.05, edge=FALL, outcome=waveform.NO_EDGE)], {RISE: [1.25], FALL: []}),
    ([], {RISE: [], FALL: []}),
], ids=["both edges", "rise only", "none"])
def test_histogram_marks_the_nominal_sample(monkeypatch, tmp_path, nominal, expected):
    assert histogram_lines(monkeypatch, tmp_path, nominal + mismatch_rows()) == expected


# --------------------------------------------------------------------------
# Merging, reruns


def test_merge_replaces_only_the_same_cell_and_supply():
    old = [row(0, 1.0, supply=1.2), row(0, 1.5, edge=FALL, supply=1.2), row(0, 10.0, supply=0.5),
           row(0, 2.0, supply=1.2, cell="sg13g2_dfrbpq_2"), row(0, 3.0, supply=0.55)]
    new = [row(0, 1.1, supply=1.2 + 1e-12), row(0, 1.6, edge=FALL, supply=1.2 + 1e-12)]
    merged = montecarlo.merge_rows(old, new)
    say(f"merged: {[(item['cell'], item['supply_v'], item['edge'], item['delay']) for item in merged]}")
    assert [(item["cell"], item["supply_v"], item["delay"]) for item in merged] == [
        (CELL, 0.5, 10.0), ("sg13g2_dfrbpq_2", 1.2, 2.0), (CELL, 0.55, 3.0),
        (CELL, 1.2 + 1e-12, 1.1), (CELL, 1.2 + 1e-12, 1.6)]
    assert montecarlo.merge_rows([], new) == new
    assert montecarlo.merge_rows(old, []) == old


@pytest.mark.parametrize("outcomes, rerun", [
    ((waveform.PASS, waveform.PASS), False),
    ((waveform.PASS, waveform.NO_EDGE), True),
    ((waveform.NO_EDGE, waveform.LATE), True),
    ((waveform.NO_EDGE, waveform.NO_EDGE), True),
    ((waveform.LATE, waveform.LATE), False),
    ((waveform.WRONG, waveform.PASS), False),
    ((waveform.PASS, waveform.WRONG), False),
])
def test_rerun_only_for_a_missing_edge(outcomes, rerun):
    result = fake_result([capture_figures(RISE, outcome=outcomes[0]), capture_figures(FALL, outcome=outcomes[1])])
    assert montecarlo.needs_rerun(result) is rerun


def test_ngspice_error_is_not_rerun():
    result = fake_result(status="error", message="ngspice failed on deck.sp (exit 1)")
    assert montecarlo.needs_rerun(result) is False


# --------------------------------------------------------------------------
# Nominal check


def direct_result(rise, fall, outcome=waveform.PASS):
    """A delay deck's result whose CLK->Q arc has the given delays, in seconds."""
    events = [{"state": "", "in_dir": RISE, "out_dir": RISE, "outcome": outcome, "detail": "", "delay": rise,
               "transition": 0.05e-9},
              {"state": "", "in_dir": RISE, "out_dir": FALL, "outcome": outcome, "detail": "", "delay": fall,
               "transition": 0.05e-9}]
    return {"status": "ok", "figures": {"arcs": {"CLK->Q": {"events": events}}}, "cpu_s": 1.0}


def delay_checks(rows, result, unit):
    """The delay checks of nominal_errors, rise then fall."""
    return [check for check in montecarlo.nominal_errors(rows, result, unit) if check["figure"] == "delay"]


@pytest.mark.parametrize("direct_ns, bound_ns", [(2.0, 0.1), (0.01, 0.002)], ids=["5 % rules", "2 ps rules"])
@pytest.mark.parametrize("sign", [1, -1], ids=["slow", "fast"])
@pytest.mark.parametrize("fraction, passed", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_nominal_bound_each_branch(direct_ns, bound_ns, sign, fraction, passed):
    error = sign * fraction * bound_ns
    rows = [row(None, direct_ns + error), row(None, direct_ns + error, edge=FALL)]
    checks = delay_checks(rows, direct_result(direct_ns * 1e-9, direct_ns * 1e-9), UNIT)
    assert [check["edge"] for check in checks] == [RISE, FALL]
    for check in checks:
        say(f"direct {check['direct']:.6g} ns, sample {check['sample']:.6g} ns, error {check['error']:+.6g} ns, "
            f"bound {check['bound']:.6g} ns: {'pass' if check['passed'] else 'miss'}")
        assert check["bound"] == pytest.approx(bound_ns, rel=1e-9)
        assert check["error"] == pytest.approx(error, rel=1e-6)
        assert check["passed"] is passed


def test_nominal_bound_where_both_branches_meet():
    # 2 ps is 5 % of 40 ps
    rows = [row(None, 0.04), row(None, 0.04, edge=FALL)]
    checks = delay_checks(rows, direct_result(0.04e-9, 0.04e-9), UNIT)
    assert all(check["bound"] == pytest.approx(0.002, rel=1e-9) for check in checks)


def test_nominal_check_without_a_direct_run():
    rows = [row(None, 0.25), row(None, 0.21, edge=FALL)]
    failed = {"status": "error", "figures": None, "message": "ngspice failed on deck.sp (exit 1)"}
    for check in delay_checks(rows, failed, UNIT):
        say(f"{check}")
        assert check["passed"] is False and check["error"] is None and check["direct"] is None
        assert check["sample"] is not None


def test_nominal_check_with_a_failed_direct_edge():
    rows = [row(None, 0.25), row(None, 0.21, edge=FALL)]
    checks = delay_checks(rows, direct_result(0.25e-9, 0.21e-9, outcome=waveform.NO_EDGE), UNIT)
    assert all(check["passed"] is False and check["error"] is None for check in checks)


@pytest.mark.parametrize("outcome", [waveform.NO_EDGE, waveform.WRONG, waveform.ERROR])
def test_nominal_sample_that_did_not_pass(outcome):
    rows = [row(None, 0.25, outcome=outcome), row(None, 0.21, edge=FALL)]
    checks = delay_checks(rows, direct_result(0.25e-9, 0.21e-9), UNIT)
    rise, fall = checks
    say(f"{outcome}: {rise}")
    assert rise["passed"] is False and rise["error"] is None and rise["sample"] is None
    assert fall["passed"] is True and fall["error"] == pytest.approx(0.0, abs=1e-12)


def test_nominal_check_ignores_mismatch_samples():
    rows = [row(0, 0.25), row(0, 0.21, edge=FALL)]
    checks = delay_checks(rows, direct_result(0.25e-9, 0.21e-9), UNIT)
    assert all(check["passed"] is False and check["sample"] is None for check in checks)


# 5 % of the direct deck's 0.05 ns transition is 2.5 ps, above the 2 ps floor
@pytest.mark.parametrize("sample_ns, passed", [(0.05 + 0.0025 * 0.999, True), (0.05 + 0.0025 * 1.001, False),
                                               (0.05 - 0.0025 * 1.001, False)])
def test_nominal_transition_check(sample_ns, passed):
    rows = [row(None, 0.25, transition=sample_ns), row(None, 0.21, edge=FALL, transition=0.05)]
    checks = [check for check in montecarlo.nominal_errors(rows, direct_result(0.25e-9, 0.21e-9), UNIT)
              if check["figure"] == "transition"]
    say(f"transition {sample_ns:.6g} ns against 0.05 ns direct: {[check['passed'] for check in checks]}")
    assert [check["edge"] for check in checks] == [RISE, FALL]
    assert checks[0]["passed"] is passed and checks[1]["passed"] is True
    assert checks[0]["bound"] == pytest.approx(0.0025, rel=1e-9)


def test_capture_pin_of_each_kind():
    from fivmin.cells import DFRBPQ_2, DLHRQ_1, DLLRQ_1, INV_1
    say("a flop captures on CLK rising, the latches when their enable opens, an inverter has no sequence")
    assert montecarlo.capture_pin(DFRBPQ_2) == ("CLK", 1)
    assert montecarlo.capture_pin(DLHRQ_1) == ("GATE", 1)
    assert montecarlo.capture_pin(DLLRQ_1) == ("GATE_N", 0)
    with pytest.raises(montecarlo.MonteCarloError, match="neither a flop nor a latch"):
        montecarlo.capture_pin(INV_1)
    import dataclasses
    without_q = dataclasses.replace(DLHRQ_1, outputs=("Q_N",))
    with pytest.raises(montecarlo.MonteCarloError, match="output Q"):
        montecarlo.capture_pin(without_q)


def test_capture_pin_of_the_scan_flop_and_the_clock_gate():
    from fivmin.cells import SDFBBP_1, SLGCP_1
    say("the scan flop captures on CLK with SCE, SCD and SET_B held; the clock gate's GCLK follows CLK")
    assert montecarlo.capture_pin(SDFBBP_1) == ("CLK", 1)
    assert montecarlo.capture_arc(SDFBBP_1) == "CLK->Q[!SCE]"
    assert montecarlo.measured_output(SDFBBP_1) == "Q"
    assert montecarlo.capture_pin(SLGCP_1) == ("CLK", 1)
    assert montecarlo.capture_arc(SLGCP_1) == "CLK->GCLK"
    assert montecarlo.measured_output(SLGCP_1) == "GCLK"


def test_scan_flop_without_held_pins_has_no_sequence():
    import dataclasses
    from fivmin.cells import SDFBBP_1
    loose = dataclasses.replace(SDFBBP_1, held={"SCE": 0})
    with pytest.raises(montecarlo.MonteCarloError, match="besides those it holds"):
        montecarlo.capture_pin(loose)


@pytest.mark.parametrize("vdd, window", [(1.2, 2e-9), (0.5, 60e-9)])
def test_gate_plan_follows_clk_up_and_down(header, vdd, window):
    say(f"{vdd} V: GATE rises, then CLK rises and falls, each followed by its window")
    base = fake_base()
    points, captures, stop = montecarlo.gate_plan(header, vdd, base, window)
    assert set(points) == {"CLK", "GATE"}
    clock, gate = ramps(points["CLK"]), ramps(points["GATE"])
    assert [(v0, v1) for _, _, v0, v1 in clock] == [(0.0, vdd), (vdd, 0.0)]
    assert [(v0, v1) for _, _, v0, v1 in gate] == [(0.0, vdd)]
    assert [(capture["out_dir"], capture["in_dir"], capture["level"]) for capture in captures] == [
        (RISE, RISE, 1), (FALL, FALL, 0)]
    # GATE has settled 20 calibration delays before CLK rises
    assert clock[0][0] - gate[0][1] == pytest.approx(montecarlo.SETUP_DELAYS * base.delay, rel=1e-9)
    for capture, edge, direction in zip(captures, clock, (RISE, FALL)):
        level = header.input_pct[direction] / 100.0 * vdd
        assert capture["start"] == edge[0]
        assert capture["stop"] - crossing(edge, level) == pytest.approx(window, rel=1e-12)
        assert capture["hold"] == pytest.approx(capture["stop"] - window / 2, rel=1e-12)
    # CLK falls only once the first window has ended
    assert clock[1][0] == captures[0]["stop"] and stop > captures[1]["stop"]


def test_sample_jobs_of_the_new_cells_hold_their_pins(header):
    from fivmin.cells import SDFBBP_1, SLGCP_1
    kit = kitmod.load_kit()
    vdd = 1.2
    scan = montecarlo.sample_job(kit, SDFBBP_1, deck.Corner(vdd), fake_base(), 2e-9, montecarlo.Sample(None, None), 1e-8)
    say(scan.deck)
    assert "vsce sce 0 pwl(0 0)" in scan.deck and "vscd scd 0 pwl(0 0)" in scan.deck
    assert f"vset_b set_b 0 pwl(0 {vdd:g})" in scan.deck
    assert [capture["rails"] for capture in scan.args["captures"]] == [{"Q": 1, "Q_N": 0}, {"Q": 0, "Q_N": 1}]
    gate = montecarlo.sample_job(kit, SLGCP_1, deck.Corner(vdd), fake_base(), 2e-9, montecarlo.Sample(None, None), 1e-8)
    assert "vsce sce 0 pwl(0 0)" in gate.deck
    assert gate.args["output"] == "GCLK" and gate.args["related"] == "CLK"
    assert [capture["rails"] for capture in gate.args["captures"]] == [{"GCLK": 1}, {"GCLK": 0}]


@pytest.mark.parametrize("vdd, window", [(1.2, 2e-9), (0.5, 60e-9)])
def test_sample_plan_opens_a_low_enable(header, vdd, window):
    say(f"{vdd} V: GATE_N starts high, falls to capture, and D moves only while it is high")
    base = fake_base()
    points, captures, stop = montecarlo.sample_plan(header, vdd, base, window, "GATE_N", 0)
    assert set(points) == {"GATE_N", "D", "RESET_B"}
    enable, data = ramps(points["GATE_N"]), ramps(points["D"])
    assert points["GATE_N"][0] == (0.0, vdd)
    assert [(v0, v1) for _, _, v0, v1 in enable] == [(vdd, 0.0), (0.0, vdd), (vdd, 0.0)]
    assert [capture["in_dir"] for capture in captures] == [FALL, FALL]
    level = header.input_pct[FALL] / 100.0 * vdd
    for capture, opening in zip(captures, (enable[0], enable[2])):
        assert capture["start"] == opening[0]
        assert capture["stop"] - crossing(opening, level) == pytest.approx(window, rel=1e-12)
    # D falls after the enable has closed and before it opens again
    assert enable[1][1] <= data[1][0] and data[1][1] <= enable[2][0]


def test_sample_job_of_a_latch_watches_its_enable(header):
    from fivmin.cells import DLLRQ_1
    kit = kitmod.load_kit()
    job = montecarlo.sample_job(kit, DLLRQ_1, deck.Corner(1.2), fake_base(), 2e-9, montecarlo.Sample(None, None),
                                1e-8)
    assert job.args["related"] == "GATE_N" and job.args["outputs"] == ["Q"]
    assert "write out.raw v(gate_n) v(q)" in job.deck
