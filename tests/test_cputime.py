# CPU file tests
import json

import pytest

from fivmin.sim import cputime, jobs

from test_jobs import job


@pytest.mark.parametrize("title, group", [
    ("calibration tt_0p50V_25C", "calibration"),
    ("sg13g2_dfrbp_1 delay tables tt_1p20V_25C", "delay tables"),
    ("sg13g2_dfrbp_1 pin capacitance tt_1p20V_25C", "pin capacitance"),
    ("sg13g2_dfrbp_1 D/setup_rising/rise_constraint long-skew trials tt_1p20V_25C", "long-skew trials"),
    ("sg13g2_dfrbp_1 unseen constraint points tt_1p20V_25C", "unseen constraint points"),
    ("sg13g2_dfrbp_1 constraints tt_1p20V_25C", "constraint searches"),
    ("sg13g2_dfrbp_1 monte carlo tt_0p50V_25C short window", "Monte Carlo"),
    ("sg13g2_dfrbp_1 nominal check tt_0p50V_25C", "Monte Carlo"),
    ("sg13g2_dfrbp_1 tail check tt_0p41V_25C", "tail check"),
    ("sg13g2_dfrbp_1 tail check of z = 0 tt_0p41V_25C", "tail points"),
    ("sg13g2_dfrbp_1 tail gradient", "tail points"),
    ("sg13g2_dfrbp_1 D/hold_rising/rise_constraint second", "surveys"),
    ("sg13g2_dfrbp_1 constraint survey tt_1p20V_25C", "surveys"),
    ("sg13g2_dfrbp_1 push-out spread tt_0p50V_25C", "surveys"),
    ("sg13g2_dfrbp_1 grid survey tt_0p50V_25C", "surveys"),
    ("something new", "other"),
])
def test_group_of_each_title(title, group):
    assert jobs.cpu_group(title) == group


def test_pool_writes_what_it_ran(tmp_path):
    print("two calls of one pool append their runs, and a stored result is not counted again", flush=True)
    pool = jobs.Pool(tmp_path, workers=2, stream=None)
    pool.run([job(0.3), job(0.7)], title="calibration tt_1p20V_25C")
    pool.run([job(0.3), job(0.5)], title="sg13g2_dfrbp_1 delay tables tt_1p20V_25C")
    pool.run([job(0.3)], title="sg13g2_dfrbp_1 delay tables tt_1p20V_25C")
    rows = cputime.read(tmp_path / jobs.CPU_FILE)
    assert [(row["group"], row["runs"]) for row in rows] == [("calibration", 2), ("delay tables", 1)]

    # Compare the file's total with the CPU seconds stored with each result
    stored = [json.loads(path.read_text())["cpu_s"] for path in (tmp_path / "results").glob("*.json")]
    assert len(stored) == 3
    sums = cputime.totals(rows)
    assert sums["calibration"][1] + sums["delay tables"][1] == pytest.approx(sum(stored), abs=2e-3)
    assert sum(stored) > 0


def test_failed_runs_keep_their_cpu_seconds(tmp_path):
    print("a run whose measurement fails still counts the ngspice time it took", flush=True)
    from fivmin.sim import rawfile

    def wrong_vector(raw):
        return {"final": float(rawfile.read_vectors(raw, ["v(nothere)"])["v(nothere)"][-1])}

    broken = jobs.Job("wrong", job(0.5).deck, wrong_vector)
    result = jobs.Pool(tmp_path, workers=1, stream=None).run([broken], title="sg13g2_dfrbp_1 delay tables x")[0]
    assert result["status"] == "error" and result["cpu_s"] > 0
    rows = cputime.read(tmp_path / jobs.CPU_FILE)
    assert rows[0]["runs"] == 1 and rows[0]["cpu_s"] == pytest.approx(result["cpu_s"], abs=1e-3)

    # Keep the time of a deck that ngspice itself rejects
    rejected = jobs.Job("rejected", job(0.5).deck.replace("r1 a 0 1k", "r1 a 0 nonsense_value"), wrong_vector)
    failed = jobs.Pool(tmp_path / "other", workers=1, stream=None).run([rejected])[0]
    assert failed["status"] == "error" and failed["cpu_s"] >= 0


def _write(path, text):
    path.mkdir(parents=True, exist_ok=True)
    (path / jobs.CPU_FILE).write_text(text)
    return path


def test_totals_keep_groups_apart_in_order(tmp_path, capsys):
    first = _write(tmp_path / "a", "group,title,runs,cpu_s\n"
                                   "delay tables,x,10,12.5\nconstraint searches,y,4,3.0\ndelay tables,z,5,7.5\n")
    second = _write(tmp_path / "b", "group,title,runs,cpu_s\nMonte Carlo,m,101,150.25\n")
    assert cputime.totals(cputime.read(first / jobs.CPU_FILE)) == {"delay tables": (15, 20.0),
                                                                    "constraint searches": (4, 3.0)}
    assert cputime.main([str(first), str(second)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert f"| {first} | delay tables | 15 | 20 |" in out
    assert f"| {second} | Monte Carlo | 101 | 150 |" in out
    assert "| all | total | 120 | 173 |" in out


@pytest.mark.parametrize("text, message", [
    ("group,title,runs\ndelay tables,x,10\n", "header"),
    ("group,title,runs,cpu_s\ndelay tables,x,ten,12.5\n", "line 2"),
    ("group,title,runs,cpu_s\ndelay tables,x,10\n", "line 2"),
    ("group,title,runs,cpu_s\ndelay tables,x,10,12.5,extra\n", "line 2"),
    ("group,title,runs,cpu_s\ndelay tables,x,10,1.0\nMonte Carlo,m,3,\n", "line 3"),
])
def test_garbled_cpu_file_fails(tmp_path, capsys, text, message):
    folder = _write(tmp_path, text)
    assert cputime.main([str(folder)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error


def test_missing_cpu_file_fails(tmp_path, capsys):
    assert cputime.main([str(tmp_path / "nothing")]) == 1
    assert "is missing" in capsys.readouterr().err
