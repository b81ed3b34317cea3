# Job pool tests
import io
import json

import pytest

from fivmin.sim import jobs, rawfile

DECK = """* fivmin job test
v1 a 0 pwl(0 0 1n ${level})
r1 a 0 1k
.control
set num_threads=1
set filetype=binary
tran 10p 2n
write out.raw v(a)
.endc
.end
"""


def final_level(raw):
    return {"final": float(rawfile.read_vectors(raw, ["v(a)"])["v(a)"][-1])}


def job(level):
    return jobs.Job(f"level {level}", DECK.replace("${level}", str(level)), final_level)


def test_pool_runs_stores_and_resumes(tmp_path):
    stream = io.StringIO()
    pool = jobs.Pool(tmp_path, workers=2, stream=stream)
    first = pool.run([job(0.3), job(0.7)])
    print(stream.getvalue(), flush=True)
    assert [result["figures"]["final"] for result in first] == pytest.approx([0.3, 0.7])
    assert "2 to run" in stream.getvalue()

    # Resume with one result torn
    stored = sorted((tmp_path / "results").glob("*.json"))
    assert len(stored) == 2
    stored[0].write_text(stored[0].read_text()[:10])
    stream.truncate(0)
    second = pool.run([job(0.3), job(0.7)])
    assert "1 stored, 1 to run" in stream.getvalue()
    assert [result["figures"]["final"] for result in second] == pytest.approx([0.3, 0.7])
    assert not list((tmp_path / "runs" / "w0").glob("*.raw"))


def test_key_follows_deck_and_arguments():
    kit = jobs.kitmod.load_kit()
    base = job(0.3)
    assert base.key(kit) == job(0.3).key(kit)
    assert base.key(kit) != job(0.4).key(kit)
    changed = jobs.Job(base.name, base.deck, base.measure, {"extra": 1})
    assert base.key(kit) != changed.key(kit)


def test_failed_run_is_an_error_not_a_value(tmp_path):
    broken = jobs.Job("broken", DECK.replace("r1 a 0 1k", "r1 a 0 nonsense_value"), final_level)
    result = jobs.Pool(tmp_path, workers=1, stream=None).run([broken])[0]
    assert result["status"] == "error" and result["figures"] is None
    assert result["log_tail"]


def test_read_result_rejects_garbage(tmp_path):
    path = tmp_path / "r.json"
    assert jobs.read_result(path) is None
    path.write_text(json.dumps({"status": "ok"}))
    assert jobs.read_result(path) is None
    path.write_text("{")
    assert jobs.read_result(path) is None


def test_second_pool_on_one_build_folder_is_refused(tmp_path):
    first = jobs.Pool(tmp_path, workers=1, stream=None)
    with pytest.raises(jobs.BuildBusyError, match="own --build"):
        jobs.Pool(tmp_path, workers=1, stream=None)
    assert first.results.is_dir()


def test_garbled_measurement_is_an_error_not_a_crash(tmp_path):
    def wrong_vector(raw):
        return {"final": float(rawfile.read_vectors(raw, ["v(nothere)"])["v(nothere)"][-1])}

    result = jobs.Pool(tmp_path, workers=1, stream=None).run([jobs.Job("wrong", DECK.replace("${level}", "0.5"),
                                                                        wrong_vector)])[0]
    assert result["status"] == "error" and result["figures"] is None
    assert "measurement failed" in result["message"]
