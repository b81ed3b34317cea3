# Monte Carlo tests in ngspice
import dataclasses
import sys
import time
from pathlib import Path

import pytest

from fivmin.liberty import characterise
from fivmin.sim import deck, jobs, rawfile, waveform
from fivmin.montecarlo import distributions as montecarlo
from fivmin.cells import DFRBP_1, FALL, RISE

pytestmark = pytest.mark.ngspice

CELL = DFRBP_1.name
NS = 1e-9
# Columns that a rerun of the same deck must repeat exactly; the CPU time is the machine's
REPEATED = tuple(name for name in montecarlo.SAMPLE_COLUMNS if name != "cpu_s")
SETTLE_TOLERANCE = 0.005
PERIOD_TOLERANCE = 0.005

HELD_VDD = 0.40
HOLD = "rhold q mid 2k\nvmid mid 0 {mid:g}\n"

DRIFTING = Path(__file__).resolve().parent / "cases" / "mc_drifting_output.sp"
DRIFTING_CELL = "drifting_dfrbp_1"
# The case file's Q leaves its rail from about 0.60 to 0.80 of the short window, inside the half that the hold
# rule watches, and for good from 1.51 of it on
DRIFT_WINDOW = 20 * NS


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def kit():
    return jobs.kitmod.load_kit()


@pytest.fixture(scope="module")
def timebases(kit, tmp_path_factory):
    """Calibrated timebases by supply, from one calibration folder for the whole module."""
    pool = jobs.Pool(tmp_path_factory.mktemp("timebase"), workers=1, kit=kit, stream=sys.stdout)
    found = {}

    def get(vdd):
        if vdd not in found:
            began = time.monotonic()
            corner = deck.Corner(vdd, kit.header.nom_temperature)
            found[vdd] = (corner, characterise.timebase(pool, kit, corner))
            say(f"timebase {corner.name}: delay {found[vdd][1].delay * 1e12:.4g} ps, "
                f"took {time.monotonic() - began:.1f} s")
        return found[vdd]
    return get


def run_samples(kit, folder, corner, base, window, chosen, limit):
    """measure_samples in a build folder of its own, so that nothing comes from another test's store."""
    pool = jobs.Pool(folder, workers=1, kit=kit, stream=sys.stdout)
    say(f"{corner.name}: samples {[sample.label for sample in chosen]} in a {window / NS:.6g} ns window, "
        f"limit {limit / NS:g} ns, in {folder.name}")
    return montecarlo.measure_samples(pool, kit, DFRBP_1, corner, base, window, chosen, limit,
                                      f"{CELL} monte carlo {corner.name}")


def edge_row(rows, sample, edge):
    found = [row for row in rows if row["sample"] == sample and row["edge"] == edge]
    assert len(found) == 1, f"{len(found)} rows of sample {sample}, {edge}"
    return found[0]


def show(rows):
    for row in rows:
        say(f"  sample {row['sample']} {row['edge']}: {row['outcome']}, delay {row['delay']}, settle {row['settle']}, "
            f"window {row['window']:.6g} ns, reruns {row['reruns']}, captured {row['captured']}, "
            f"final {row['final_v']}")


# --------------------------------------------------------------------------
# Seeds


def test_one_seed_repeats_and_two_seeds_differ(kit, timebases, tmp_path):
    began = time.monotonic()
    corner, base = timebases(0.50)
    window = montecarlo.capture_window(base, [1 * NS])
    assert window == pytest.approx(montecarlo.WINDOW_DELAYS * base.delay)
    chosen = montecarlo.samples(CELL, 2)[1:]
    assert [sample.seed for sample in chosen] == [1, 2]

    # Run sample 0 in two build folders, and sample 1 beside it in the first
    first = run_samples(kit, tmp_path / "first", corner, base, window, chosen, 1 * NS)
    again = run_samples(kit, tmp_path / "again", corner, base, window, chosen[:1], 1 * NS)
    show(first + again)
    for edge in (RISE, FALL):
        one, other = edge_row(first, "0", edge), edge_row(again, "0", edge)
        assert one["outcome"] in montecarlo.MEASURED and one["delay"] is not None, one["detail"]
        assert one["reruns"] == 0
        for name in REPEATED:
            assert one[name] == other[name], f"{edge} {name}: {one[name]!r} then {other[name]!r}"

    # Sample 1 has other devices
    for edge in (RISE, FALL):
        zero, one = edge_row(first, "0", edge), edge_row(first, "1", edge)
        assert one["outcome"] in montecarlo.MEASURED, one["detail"]
        say(f"{edge}: seed 1 {zero['delay']:.6g} ns, seed 2 {one['delay']:.6g} ns, "
            f"apart by {100 * abs(one['delay'] / zero['delay'] - 1):.3g} %")
        assert abs(one["delay"] / zero["delay"] - 1) > 1e-3
    say(f"seeds took {time.monotonic() - began:.1f} s")


# --------------------------------------------------------------------------
# Window rule


def test_window_just_short_of_the_settle_time_is_rerun(kit, timebases, tmp_path):
    began = time.monotonic()
    corner, base = timebases(1.20)
    nominal = montecarlo.samples(CELL, 1)[0]
    limit = 2 * NS

    # Read the settle time in a generous window
    wide = run_samples(kit, tmp_path / "wide", corner, base, 2 * NS, [nominal], limit)
    show(wide)
    rise, fall = edge_row(wide, montecarlo.NOMINAL, RISE), edge_row(wide, montecarlo.NOMINAL, FALL)
    assert rise["outcome"] == fall["outcome"] == waveform.PASS, (rise["detail"], fall["detail"])
    settle = rise["settle"]
    # The fall must settle sooner, or it, not the rise, would decide the rerun
    assert fall["settle"] < settle / 1.01, f"fall settles in {fall['settle']} ns, rise in {settle} ns"

    # A window a hundredth short of it misses the edge, so the sample is rerun in four times the window
    short = settle * NS / 1.01
    rows = run_samples(kit, tmp_path / "short", corner, base, short, [nominal], limit)
    show(rows)
    rerun = edge_row(rows, montecarlo.NOMINAL, RISE)
    assert rerun["reruns"] == 1
    assert rerun["window"] == pytest.approx(montecarlo.RERUN_FACTOR * short / NS, rel=1e-12)
    assert rerun["outcome"] == waveform.PASS, rerun["detail"]
    say(f"rerun settle {rerun['settle']:.6g} ns against {settle:.6g} ns: "
        f"{100 * abs(rerun['settle'] / settle - 1):.3g} % apart")
    assert abs(rerun["settle"] / settle - 1) <= SETTLE_TOLERANCE
    assert rerun["captured"] == 1

    # A window a hundredth longer holds it
    longer = settle * NS * 1.01
    rows = run_samples(kit, tmp_path / "long", corner, base, longer, [nominal], limit)
    show(rows)
    for edge in (RISE, FALL):
        row = edge_row(rows, montecarlo.NOMINAL, edge)
        assert row["reruns"] == 0 and row["window"] == pytest.approx(longer / NS, rel=1e-12)
        assert row["outcome"] == waveform.PASS, row["detail"]
    kept = edge_row(rows, montecarlo.NOMINAL, RISE)["settle"]
    assert abs(kept / settle - 1) <= SETTLE_TOLERANCE
    say(f"window rule took {time.monotonic() - began:.1f} s")


# --------------------------------------------------------------------------
# Period


def test_statistics_do_not_depend_on_the_period(kit, timebases, tmp_path):
    began = time.monotonic()
    corner, base = timebases(0.40)
    chosen = montecarlo.samples(CELL, 3)
    tables = {}
    for period in (100 * NS, 800 * NS):
        window = montecarlo.capture_window(base, [period])
        rows = run_samples(kit, tmp_path / f"period_{period / NS:g}", corner, base, window, chosen, period)
        show(rows)
        tables[period] = montecarlo.statistics(rows)
    assert montecarlo.capture_window(base, [100 * NS]) == pytest.approx(montecarlo.WINDOW_DELAYS * base.delay)
    assert montecarlo.capture_window(base, [800 * NS]) == 800 * NS

    apart = []
    for edge in (RISE, FALL):
        short = next(entry for entry in tables[100 * NS] if entry["edge"] == edge)
        long = next(entry for entry in tables[800 * NS] if entry["edge"] == edge)
        assert short["measured"] == long["measured"] == 3, (short["left_out"], long["left_out"])
        for name in ("mean", "sigma", "nominal"):
            difference = abs(long[name] / short[name] - 1)
            say(f"{edge} {name}: {short[name]:.6g} ns at 100 ns, {long[name]:.6g} ns at 800 ns, "
                f"{100 * difference:.3g} % apart")
            if difference > PERIOD_TOLERANCE:
                apart.append(f"{edge} {name} {short[name]:.6g} against {long[name]:.6g} ns")
    say(f"periods took {time.monotonic() - began:.1f} s")
    assert not apart, f"more than {100 * PERIOD_TOLERANCE:g} % apart: {'; '.join(apart)}"


# --------------------------------------------------------------------------
# Output held away from its rail


def test_output_held_between_the_rails(kit, timebases, tmp_path):
    began = time.monotonic()
    corner, base = timebases(HELD_VDD)
    nominal = montecarlo.samples(CELL, 1)[0]
    window = montecarlo.capture_window(base, [100 * NS])
    plain = montecarlo.sample_job(kit, DFRBP_1, corner, base, window, nominal, 100 * NS)
    assert plain.deck.count(".control") == 1
    text = plain.deck.replace(".control", HOLD.format(mid=HELD_VDD / 2) + ".control")
    held = jobs.Job(f"{plain.name} held at {HELD_VDD / 2:g} V", text, plain.measure, plain.args)
    say(f"held deck:\n{text}")

    pool = jobs.Pool(tmp_path / "held", workers=1, kit=kit, stream=sys.stdout)
    held_result, plain_result = pool.run([held, plain], title=f"{CELL} held output {corner.name}")
    band = waveform.RAIL_BAND_PCT / 100.0 * HELD_VDD
    assert held_result["status"] == "ok", held_result.get("message")
    assert montecarlo.needs_rerun(held_result)
    rows = montecarlo.sample_rows(DFRBP_1, corner, nominal, window, 0, held_result, montecarlo.time_unit(kit.header))
    show(rows)
    for row in rows:
        assert row["outcome"] == waveform.NO_EDGE, row["detail"]
        assert "between the rails" in row["detail"]
        assert row["captured"] is None and row["settle"] is None
        assert band < row["final_v"] < HELD_VDD - band, f"Q ends at {row['final_v']:.4g} V"

    # The same deck without the hold captures both values
    assert plain_result["status"] == "ok", plain_result.get("message")
    rows = montecarlo.sample_rows(DFRBP_1, corner, nominal, window, 0, plain_result, montecarlo.time_unit(kit.header))
    show(rows)
    assert [(row["edge"], row["outcome"], row["captured"]) for row in rows] == [
        (RISE, waveform.PASS, 1), (FALL, waveform.PASS, 0)]
    assert all(row["settle"] is not None and row["settle"] >= row["delay"] for row in rows)
    assert abs(rows[0]["final_v"] - HELD_VDD) <= band and abs(rows[1]["final_v"]) <= band
    say(f"held output took {time.monotonic() - began:.1f} s")


# --------------------------------------------------------------------------
# Output that leaves its rail in the short window and drifts off it after


def drifting_job(job, tau):
    """The same sample with the case file's drifting flop in place of the kit's."""
    include = ".include sg13g2_stdcell.spice\n"
    instance = f"xdut q q_n clk d reset_b vdd vss {CELL}\n"
    assert job.deck.count(include) == 1 and job.deck.count(instance) == 1, job.deck
    text = job.deck.replace(include, f"{include}.include {DRIFTING}\n")
    text = text.replace(instance, f"xdut q q_n clk d reset_b vdd vss {DRIFTING_CELL} tau={tau:.6g}\n")
    return dataclasses.replace(job, name=f"{job.name} {DRIFTING_CELL}", deck=text)


def run_samples_in(kit, folder, corner, base, sample, short):
    pool = jobs.Pool(folder, workers=1, kit=kit, stream=sys.stdout)
    say(f"{corner.name}: sample {sample.label} in {short / NS:.4g} ns, then {DRIFT_WINDOW / NS:g} ns, "
        f"in {folder.name}")
    return montecarlo.measure_samples(pool, kit, DFRBP_1, corner, base, DRIFT_WINDOW, [sample], DRIFT_WINDOW,
                                      f"{CELL} monte carlo {corner.name}", short)


def check_judged(rows, judged, reruns, window, outcome):
    """Both edges of the nominal sample came from the deck of one window, with one outcome."""
    show(rows)
    for edge in (RISE, FALL):
        row = edge_row(rows, montecarlo.NOMINAL, edge)
        say(f"  sample {row['sample']} {edge}: judged in {row['judged_in']}, {row['detail']}")
        assert row["judged_in"] == judged and row["reruns"] == reruns, (row["judged_in"], row["reruns"])
        assert row["window"] == pytest.approx(window / NS, rel=1e-12)
        assert row["outcome"] == outcome, row["detail"]


def test_output_drifting_off_its_rail_is_judged_in_the_long_window(kit, timebases, tmp_path, monkeypatch):
    began = time.monotonic()
    corner, base = timebases(1.20)
    nominal = montecarlo.samples(CELL, 1)[0]
    short = montecarlo.short_window(base)
    assert short < DRIFT_WINDOW
    # Set the slow node's time constant to the short window
    tau = short
    say(f"{corner.name}: short window {short / NS:.4g} ns, long window {DRIFT_WINDOW / NS:g} ns, tau {tau / NS:.4g} ns")

    # Run the kit flop in both windows
    plain = run_samples_in(kit, tmp_path / "plain", corner, base, nominal, short)
    check_judged(plain, montecarlo.SHORT, 0, short, waveform.PASS)

    # Swap in the drifting flop
    original = montecarlo.sample_job

    def sample_job(*args, **kwargs):
        return drifting_job(original(*args, **kwargs), tau)
    monkeypatch.setattr(montecarlo, "sample_job", sample_job)

    # Run the short deck alone and keep its raw file
    pool = jobs.Pool(tmp_path / "short", workers=1, kit=kit, keep_raw=True, stream=sys.stdout)
    job = montecarlo.sample_job(kit, DFRBP_1, corner, base, short, nominal, DRIFT_WINDOW)
    say(f"drifting deck:\n{job.deck}")
    result, = pool.run([job], title=f"{DRIFTING_CELL} short window {corner.name}")
    assert result["status"] == "ok", result.get("message")
    edges = result["figures"]["captures"]
    for edge in edges:
        say(f"  short {edge['out_dir']}: {edge['outcome']}, delay {edge['delay']}, held {edge['held']}, "
            f"{edge['hold_detail']}")

    # Expect a pass from the short deck's own outcome, which the hold rule overrules
    assert not montecarlo.held(result)
    for edge in edges:
        assert edge["outcome"] == waveform.PASS, edge["detail"]
        assert not edge["held"] and edge["hold_detail"].startswith("Q leaves"), edge["hold_detail"]

    # Check that Q settled at its rail, left it in the watched half and came back
    raw = pool.results / f"{job.key(kit)}.raw"
    vectors = rawfile.read_vectors(raw, ["time", "v(clk)", "v(q)"])
    vdd = corner.vdd
    band = waveform.RAIL_BAND_PCT / 100.0 * vdd
    for capture, edge in zip(job.args["captures"], edges):
        assert edge["delay"] is not None, edge["detail"]
        crossing = waveform.first_crossing(vectors["time"], vectors["v(clk)"], vdd / 2, RISE, capture["start"])
        rail = capture["rails"]["Q"] * vdd
        settled = waveform.settle_time(vectors["time"], vectors["v(q)"], vdd, rail, crossing, capture["hold"])
        steady = waveform.classify_steady(vectors["time"], vectors["v(q)"], vdd, rail, capture["hold"],
                                          capture["stop"])
        assert settled is not None and settled < capture["hold"], f"Q never settles at {rail:g} V"
        assert steady.outcome == waveform.WRONG, steady.detail
        edge_of_band = rail + band if rail == 0.0 else rail - band
        crossings = waveform.crossings(vectors["time"], vectors["v(q)"], edge_of_band, None, capture["hold"],
                                       capture["stop"])
        assert len(crossings) == 2, f"Q crosses its band edge {len(crossings)} times in the watched half"
        left, back = crossings
        say(f"  short {edge['out_dir']}: Q in the band of {rail:g} V from {(settled - crossing) / NS:.4g} ns "
            f"after CLK, out of it from {(left - crossing) / short:.3g} to {(back - crossing) / short:.3g} of the "
            f"short window, ends at {steady.final:.4g} V")
        assert capture["hold"] < left < back < capture["stop"]
        assert waveform.rail_level(steady.final, vdd) == capture["rails"]["Q"]

    # Judge the sample in the long window
    rows = run_samples_in(kit, tmp_path / "drifting", corner, base, nominal, short)
    check_judged(rows, montecarlo.LONG, 1, DRIFT_WINDOW, waveform.WRONG)
    say(f"drifting output took {time.monotonic() - began:.1f} s")
