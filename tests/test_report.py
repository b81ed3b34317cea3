# Report tests
import csv
import math
from types import SimpleNamespace

import pytest

from fivmin import cli, report
from fivmin.vddmin import deep, floor, estimates as vddmin
from fivmin.montecarlo import distributions as montecarlo

CELL = "sg13g2_dfrbp_1"
COUNT = 60
PERIODS = (10.0, 20.0, 50.0, 100.0)
KIT = SimpleNamespace(header=SimpleNamespace(time_unit="1ns", time_scale=1e-9, nom_voltage=1.2))


def say(text):
    print(text, flush=True)


def settle_ns(supply, shift):
    """A law of known shape: alpha 2.5, threshold 0.15 V shifted per sample."""
    return 1.45 * supply / (supply - 0.15 - shift) ** 2.5


def sample_row(supply, label, edge, settle, outcome="pass"):
    measured = outcome in ("pass", "late")
    return {"cell": CELL, "supply_v": supply, "corner": f"tt_{supply:.2f}V", "sample": label,
            "seed": None if label == "nominal" else 1 + int(label), "section": "mos_tt",
            "edge": edge, "window": 1e5, "reruns": 0, "judged_in": "long",
            "delay": 0.9 * settle if measured else None, "transition": 0.2 * settle if measured else None,
            "settle": settle if measured else None, "captured": 1 if edge == "rise" else 0,
            "final_v": supply if edge == "rise" else 0.0, "outcome": outcome, "detail": "", "cpu_s": 1.0}


def synthetic_rows():
    """Every supply of both sweeps; at 1.20 V the rising delays are half 1.35 and half 1.41 ns, and at 0.20 V
    sample 3 captures the wrong value on the falling edge."""
    rows = []
    for supply in montecarlo.SUPPLIES + floor.SUPPLIES:
        for index in range(-1, COUNT):
            label = "nominal" if index < 0 else str(index)
            shift = 0.0 if index < 0 else 0.008 * ((index * 37) % COUNT - COUNT / 2) / (COUNT / 2)
            for edge, factor in (("rise", 1.0), ("fall", 1.2)):
                wrong = supply == 0.20 and label == "3" and edge == "fall"
                row = sample_row(supply, label, edge, factor * settle_ns(supply, shift),
                                 "wrong" if wrong else "pass")
                if supply == 1.20 and edge == "rise" and index >= 0:
                    row["delay"] = 1.35 if index % 2 else 1.41
                # A nominal delay far off, so that a mean that took it in would show
                if supply == 0.50 and edge == "fall" and index < 0:
                    row["delay"] *= 10.0
                rows.append(row)
    return rows


def synthetic_build(folder):
    """The files of fivmin mc --floor and fivmin vddmin, from the same functions, without ngspice."""
    mc, out = folder / "mc", folder / "yield"
    mc.mkdir(parents=True)
    out.mkdir()
    rows = synthetic_rows()
    table = montecarlo.statistics(rows)
    montecarlo.write_samples(mc / "samples.csv", rows, "ns")
    montecarlo.write_statistics(mc / "statistics.csv", table, "ns")
    floor.write_floors(mc / "floor.csv", [(CELL, floor.floors(rows, CELL), [])])
    (mc / "models.txt").write_text("model file: cornerMOSlv.lib\nnominal section: mos_tt\n"
                                   "mismatch section: mos_tt_mismatch\n")
    montecarlo.write_nominal(mc / "nominal.csv", [])
    fits = vddmin.fit_laws(table, CELL)
    laws = vddmin.read_fits(vddmin.write_fits(out / "alphapower.csv", CELL, fits))
    records = vddmin.read_estimates(vddmin.write_estimates(out / "estimates.csv",
                                                           vddmin.estimates(rows, table, laws, CELL, PERIODS)))
    checks = vddmin.alpha_checks(records, laws, CELL, PERIODS)
    lines = vddmin.miss_lines(CELL, vddmin.gaussian_misses(records), checks, vddmin.score_misses(CELL, fits))
    (out / "misses.txt").write_text("".join(f"{line}\n" for line in lines))
    return folder


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = synthetic_build(tmp_path_factory.mktemp("build"))
    summary, paths, misses = report.write(folder, KIT)
    return folder, summary, paths, misses


def table_row(summary, start):
    found = [line for line in summary.read_text().splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} summary rows start with {start!r}"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_mean_and_spread_against_a_hand_calculation(built):
    say("1.20 V rise: 30 delays of 1.35 ns and 30 of 1.41 ns give 1.38 ns and 0.030253/1.38 = 2.19 %")
    _, summary, _, _ = built
    cells = table_row(summary, "| 1.20 | rise |")
    assert cells[2] == f"{COUNT}/{COUNT}"
    assert cells[3].startswith("1.38 [")
    # sigma = 0.03 * sqrt(60 / 59) by hand
    assert cells[4].startswith("2.19 [")


def test_mean_and_interval_against_samples_file(built):
    say("the 0.50 V fall mean and sigma interval of the report against the delays of samples.csv, by hand")
    folder, summary, _, _ = built
    with open(folder / "mc" / "samples.csv") as handle:
        delays = [float(row["delay_ns"]) for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                  if row["supply_v"] == "0.5" and row["edge"] == "fall" and row["sample"] != "nominal"]
    assert len(delays) == COUNT
    mean = sum(delays) / COUNT
    sigma = math.sqrt(sum((delay - mean) ** 2 for delay in delays) / (COUNT - 1))
    shown = float(table_row(summary, "| 0.50 | fall |")[3].split(" [")[0])
    assert shown == pytest.approx(mean, rel=6e-4)

    # Chi-square quantiles of 59 degrees of freedom, from a printed table
    with open(folder / "report" / "statistics.csv") as handle:
        entry = next(row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                     if row["supply_v"] == "0.5" and row["edge"] == "fall")
    assert float(entry["mean_ns"]) == pytest.approx(mean, rel=1e-8)
    assert entry["interval"] == "chi-square"
    assert float(entry["sigma_over_mean_low"]) == pytest.approx(sigma / mean * math.sqrt(59 / 82.117), rel=1e-4)
    assert float(entry["sigma_over_mean_high"]) == pytest.approx(sigma / mean * math.sqrt(59 / 39.662), rel=1e-4)


def test_floor_and_its_failure_are_reported(built):
    say("the floor is 0.25 V with sample 3's wrong fall at 0.20 V")
    _, summary, _, _ = built
    cells = table_row(summary, f"| {COUNT} mismatch samples |")
    assert cells[1:4] == ["0.25 V", "0.20 V", "1"] and cells[4] == "3 fall wrong"
    assert table_row(summary, "| nominal flop |")[1] == "0.20 V or lower"
    assert "different circuits" in summary.read_text()


def test_side_by_side_errors_are_model_less_monte_carlo(built):
    say("every error in the VDDmin table is the model's supply less the Monte Carlo one")
    folder, _, _, _ = built
    records = vddmin.read_estimates(folder / "yield" / "estimates.csv")
    laws = vddmin.read_fits(folder / "yield" / "alphapower.csv")
    rows = report.vddmin_rows(records, laws, CELL, PERIODS)
    compared = [row for row in rows if row["gaussian_error_v"] is not None]
    assert compared, "no row where both the Gaussian tail and Monte Carlo give a value"
    for row in compared:
        assert row["gaussian_error_v"] == pytest.approx(row["gaussian_v"] - row["monte_carlo_v"])
    for row in rows:
        if row["monte_carlo_kind"] != vddmin.VALUE:
            assert row["gaussian_error_v"] is None and row["alpha_power_error_v"] is None


def test_files_and_plots_are_written(built):
    say("summary, four tables and four plots")
    folder, summary, paths, _ = built
    names = sorted(path.name for path in paths)
    assert names == sorted(["alpha.csv", "floor.csv", "statistics.csv", "vddmin.csv", f"{CELL}_mean_delay.png",
                            f"{CELL}_spread.png", f"{CELL}_failure_ratio.png", f"{CELL}_vddmin.png"])
    assert all(path.stat().st_size > 0 for path in paths)
    assert summary.read_text().count("](") == 4


@pytest.mark.parametrize("name, change, message", [
    ("mc/statistics.csv", None, "statistics.csv: no such file"),
    ("mc/statistics.csv", lambda text: text.replace(",60,60,", ",60,x,", 1), "not a number"),
    ("mc/statistics.csv", lambda text: text.rsplit("#", 1)[0], "closing row count"),
    ("mc/statistics.csv", lambda text: text.splitlines()[0] + "\n# rows 0\n", "no rows"),
    ("mc/floor.csv", None, "run fivmin mc --floor first"),
    ("yield/estimates.csv", None, "run fivmin vddmin first"),
    ("yield/misses.txt", None, "run fivmin vddmin first"),
    ("mc/models.txt", lambda text: "", "model file line"),
])
def test_missing_or_garbled_input_fails(tmp_path, name, change, message):
    say(f"{name} {'missing' if change is None else 'garbled'}: the report must fail with '{message}'")
    folder = synthetic_build(tmp_path)
    path = folder / name
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    with pytest.raises(report.ReportError, match=message):
        report.write(folder, KIT)
    assert not (folder / "report" / "summary.md").exists()


def test_command_without_inputs_fails(tmp_path, capsys):
    say("fivmin report on an empty build folder fails with the file it lacks")
    assert cli.main(["--build", str(tmp_path), "report"]) == 1
    assert "statistics.csv: no such file" in capsys.readouterr().err


def test_failed_report_leaves_no_summary(tmp_path):
    say("a report that fails after a good one leaves no summary behind")
    folder = synthetic_build(tmp_path)
    summary, _, _ = report.write(folder, KIT)
    assert summary.exists()
    (folder / "mc" / "statistics.csv").write_text("cell\n")
    with pytest.raises(report.ReportError):
        report.write(folder, KIT)
    assert not summary.exists()


def test_cell_without_vddmin_keeps_its_distributions_and_floor(tmp_path):
    say("a second cell with samples and a floor but no VDDmin keeps its own sections and is named as a miss")
    folder = synthetic_build(tmp_path)
    other = "sg13g2_dfrbpq_2"
    rows = [dict(row, cell=other) for row in synthetic_rows()]
    table = montecarlo.read_statistics(folder / "mc" / "statistics.csv", "ns") + montecarlo.statistics(rows)
    montecarlo.write_statistics(folder / "mc" / "statistics.csv", table, "ns")
    records = list(floor.read_floors(folder / "mc" / "floor.csv").items())
    floor.write_floors(folder / "mc" / "floor.csv", [(CELL, floor.floors(synthetic_rows(), CELL), []),
                                                      (other, floor.floors(rows, other), [])])
    assert records
    summary, _, misses = report.write(folder, KIT)
    text = summary.read_text()
    assert f"## {other}" in text and f"fivmin vddmin has not been run for {other}" in text
    assert any(line.startswith(f"{other}: no failure ratio") for line in misses)
    section = text.split(f"## {other}")[1]
    assert "| 0.50 | fall |" in section and "| nominal flop |" in section


@pytest.mark.parametrize("broken, kind, text", [
    ({0.25: "error"}, floor.UNKNOWN, "unknown, because ngspice failed at 0.25 V"),
    ({1.20: "wrong"}, floor.NOT_MET, "none: a sample fails at 1.20 V, the highest supply"),
])
def test_floor_that_is_no_value_reaches_the_misses(tmp_path, broken, kind, text):
    say(f"a {kind} floor goes through floor.csv into the report's misses")
    folder = synthetic_build(tmp_path)
    rows = synthetic_rows()
    for row in rows:
        if row["supply_v"] in broken and row["sample"] == "5" and row["edge"] == "rise":
            row.update(outcome=broken[row["supply_v"]], delay=None, settle=None, transition=None)
    found = floor.floors(rows, CELL)
    assert found[floor.SAMPLES]["kind"] == kind
    floor.write_floors(folder / "mc" / "floor.csv", [(CELL, found, [])])
    assert floor.read_floors(folder / "mc" / "floor.csv")[(CELL, floor.SAMPLES)]["text"] == text
    inputs = report.load(folder, "ns")
    assert f"functional floor of {CELL} (samples): {text}" in report.miss_lines(inputs, [CELL])


# --------------------------------------------------------------------------
# Tail check in the report


def add_tail_check(folder, slow=1, count=200):
    """deep_samples-like rows at each deep supply of the synthetic sweep, `slow` of them settling after 100 ns,
    judged and written to deep.csv as fivmin vddmin --deep does."""
    records = vddmin.read_estimates(folder / "yield" / "estimates.csv")
    chosen, unchecked = deep.deep_supplies(deep.counts_from_records(records, CELL))
    rows = []
    for item in chosen:
        for k in range(count):
            settle = 150.0 if k < slow else settle_ns(item["supply"], 0.0)
            for edge in ("rise", "fall"):
                rows.append({**sample_row(item["supply"], str(k), edge, settle,
                                          "late" if settle > 100.0 else "pass"), "window": 100.0})
    found = deep.deep_rows(rows, records, CELL, chosen, PERIODS)
    deep.write_deep(folder / "yield" / deep.DEEP_FILE, found)
    return chosen, unchecked, found


def test_report_without_a_tail_check_says_so(tmp_path):
    say("a build without deep.csv: the report says that no tail check ran and the sweep alone decides")
    folder = synthetic_build(tmp_path)
    summary, _, _ = report.write(folder, KIT)
    text = summary.read_text()
    assert f"No tail check has run for {CELL}" in text
    assert "| estimate to use |" in text and "Estimate to use:" in text


def test_report_gives_the_tail_check_and_its_verdicts(tmp_path):
    folder = synthetic_build(tmp_path)
    chosen, unchecked, found = add_tail_check(folder)
    say(f"deep supplies {[(item['supply'], item['periods']) for item in chosen]}, not checked {unchecked}")
    summary, paths, misses = report.write(folder, KIT)
    text = summary.read_text()
    assert "### Tail check" in text and "No tail check has run" not in text
    for item in chosen:
        assert f"| {item['supply']:.2f} V |" in text
    # One slow sample of 200 fails at every period at each deep supply: 1/200 is compared, below 1 %
    row = next(row for row in found if row["period_ns"] == 100.0 and row["supply_v"] == chosen[0]["supply"])
    assert (row["failed"], row["samples"], row["compared"]) == (1, 200, True)
    assert f"1/200 [{row['interval_low']:.3g}, {row['interval_high']:.3g}] | yes |" in text
    assert (folder / "report" / deep.DEEP_FILE).exists()
    assert deep.deep_misses(found) == [line for line in misses if "-deep:" in line]


def test_report_stops_on_a_tail_check_of_other_estimates(tmp_path):
    say("a deep.csv whose Gaussian Y is not that of estimates.csv stops the report")
    folder = synthetic_build(tmp_path)
    _, _, found = add_tail_check(folder)
    changed = [dict(row) for row in found]
    value = changed[0]["gaussian"] or 1e-6
    changed[0]["gaussian"], changed[0]["gaussian_log10"] = value / 2, math.log10(value / 2)
    changed[0]["gaussian_inside"] = vddmin.inside(value / 2, changed[0]["interval_low"],
                                                  changed[0]["interval_high"]) if changed[0]["compared"] else None
    deep.write_deep(folder / "yield" / deep.DEEP_FILE, changed)
    with pytest.raises(report.ReportError, match="run fivmin vddmin --deep again"):
        report.write(folder, KIT)


def add_tail_points(folder):
    """tail_checks.csv, tail_points.csv and tail_variables.csv as fivmin vddmin --tail writes them."""
    from fivmin.vddmin import failpoints, tail
    import numpy as np
    out = folder / "yield"
    names = [f"XN{index}:{z}" for index in range(2) for z in ("zw", "zl", "zvt", "zu")]
    point = np.array([0.1, -0.2, 3.0, 0.3, 0.0, 0.05, -1.5, 0.4])
    rows = []
    for mode, distance, nearer in (("rise", 6.2, False), ("fall", 3.7, True)):
        rows.append({"cell": CELL, "supply_v": 0.41, "period_ns": 100.0, "edge": mode, "status": failpoints.RESOLVED,
                     "nearer": nearer, "nominal_settle": 60.0, "gradient_length": 0.115, "log_sigma": 0.114,
                     "linear_distance": 4.01, "distance_first": 3.9, "distance_step1": 3.8 if nearer else None,
                     "turn_step1": 11.0 if nearer else None, "distance_step2": distance if nearer else None,
                     "turn_step2": 8.0 if nearer else None, "distance": distance,
                     "first_order": failpoints.first_order(distance), "one_sided": 0 if nearer else None,
                     "runs": 600, "cpu_s": 2400.0, "gradient_runs": 272, "gradient_cpu_s": 1000.0, "reason": "",
                     "point": point})
    tail.write_points(out / tail.POINTS_FILE, rows, "ns")
    tail.write_variables(out / tail.VARIABLES_FILE, rows, names)
    checks = [{"check": "z = 0", "supply_v": 0.5, "edge": "rise", "figure": "settle ns", "explicit": 9.77602,
               "reference": 9.77602, "bound": "printed digits", "passed": True}]
    tail.write_checks(out / tail.CHECKS_FILE, checks, CELL)
    return rows


def test_report_gives_the_failure_points_and_their_leading_variables(tmp_path):
    folder = synthetic_build(tmp_path)
    add_tail_check(folder)
    add_tail_points(folder)
    summary, paths, _ = report.write(folder, KIT)
    text = summary.read_text()
    say("\n".join(line for line in text.splitlines() if line.startswith("| 0.41 V | 100 ns")))
    assert "### Failure points in the tail" in text
    assert "| 0.41 V | 100 ns | fall (nearer) | 0.1150 / 0.1140 | 4.010 | 3.900 | 3.800 (11.0 deg) | 3.700 (8.0 deg) |" \
        in text
    # Leading variables by hand: 3.0 of XN0 delvto holds 9 / 11.5525 of |z|², 78 %
    assert "XN0 delvto + (78 %), XN1 delvto - (19 %), XN1 factuo + (1 %)" in text
    assert "is not an estimate" in text
    assert (folder / "report" / f"{CELL}_tail_points.png") in paths


def test_report_stops_when_a_tail_file_is_missing(tmp_path):
    from fivmin.vddmin import tail
    folder = synthetic_build(tmp_path)
    add_tail_check(folder)
    add_tail_points(folder)
    (folder / "yield" / tail.VARIABLES_FILE).unlink()
    with pytest.raises(report.ReportError, match="no such file"):
        report.write(folder, KIT)


def test_report_gives_the_checks_of_a_tail_run_that_they_stopped(tmp_path):
    from fivmin.vddmin import tail
    folder = synthetic_build(tmp_path)
    add_tail_check(folder)
    checks = [{"check": "spread", "supply_v": 0.5, "edge": "fall", "figure": "settle sigma over mean",
               "explicit": 0.0942282438, "reference": 0.069739, "bound": "ratio 1.351 inside 0.77 to 1.3",
               "passed": False}]
    tail.write_checks(folder / "yield" / tail.CHECKS_FILE, checks, CELL)
    summary, paths, _ = report.write(folder, KIT)
    text = summary.read_text()
    assert "| spread | 0.50 V | fall | settle sigma over mean | 0.0942282 | 0.069739 | ratio 1.351 inside 0.77 to 1.3 " \
           "| **no** |" in text
    assert f"The run stopped at the checks (1 missed), so it wrote no failure point of {CELL}." in text
    assert not (folder / "report" / f"{CELL}_tail_points.png").exists()
