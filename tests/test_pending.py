# Tests of the pending-list guard
import subprocess
import sys
from pathlib import Path

import pytest

from fivmin.pending import PendingError, Row, accuracy_rows, is_accuracy_key, main, read_pending

CASES = Path(__file__).parent / "cases" / "pending"
ROOT = Path(__file__).parent.parent

ACCURACY = read_pending(CASES / "accuracy.pending")
LEGAL = read_pending(CASES / "legal.pending")


@pytest.mark.parametrize("row", ACCURACY, ids=lambda row: f"{row.line}:{row.key}")
def test_each_accuracy_row_is_caught(row):
    assert accuracy_rows([row]) == [row]


@pytest.mark.parametrize("row", LEGAL, ids=lambda row: f"{row.line}:{row.key}")
def test_each_legal_row_passes(row):
    assert accuracy_rows([row]) == []


def test_case_files_hold_what_they_claim():
    # Guards the parametrised cases against a file that silently lost its rows.
    assert len(ACCURACY) == 36
    assert len(LEGAL) == 24
    assert accuracy_rows(ACCURACY) == ACCURACY
    assert any(row.reason.startswith("tool:") for row in ACCURACY)
    assert any(row.reason.startswith("tool:") for row in LEGAL)


@pytest.mark.parametrize("key", [
    "fivmin:reference", "fivmin:arcs", "fivmin:arcs:x/y/delay/A/Y/rise", "fivmin:arcs:x/y/slew/A/Y/fall",
    "fivmin:arcs:*", "*:reference", "unseen:setup", "timed_path:counter", "sta:timed-path:x", "sta:x:path_error",
])
def test_each_kind_of_accuracy_key(key):
    assert is_accuracy_key(key)
    assert is_accuracy_key(key.upper())


@pytest.mark.parametrize("key", [
    "fivmin:liberty:sg13g2_dfrbp_1/tt_0p40V_25C/present", "fivmin:arcs:x/y/setup/D/rise",
    "fivmin:arcs:x/*/hold/*", "fivmin:faults", "fivmin:rebuilt", "build:counter",
])
def test_each_kind_of_legal_key(key):
    assert not is_accuracy_key(key)
    assert not is_accuracy_key(key.upper())


def test_a_reason_never_makes_a_row_accuracy():
    row = Row("build:counter", "the delay, slew, median and unseen timed_path are not built", 1)
    assert accuracy_rows([row]) == []


DELAY_KEY = "fivmin:arcs:sg13g2_dfrbp_1/tt_0p40V_25C/delay/CLK/Q/rise"


@pytest.mark.parametrize("name, accuracy_at", [("mixed_legal_first.pending", 1), ("mixed_accuracy_first.pending", 0)])
def test_mixed_list_gives_just_the_accuracy_row(name, accuracy_at):
    rows = read_pending(CASES / name)
    assert len(rows) == 2
    assert rows[accuracy_at].key == DELAY_KEY
    assert rows[1 - accuracy_at].key == "build:counter"
    assert accuracy_rows(rows) == [rows[accuracy_at]]


def test_rows_keep_key_reason_and_line():
    rows = read_pending(CASES / "mixed_accuracy_first.pending")
    assert rows[1] == Row("build:counter", "the counter is not mapped yet", 2)
    # Comments and blank lines count towards the line numbers.
    assert ACCURACY[0].line == 3
    assert ACCURACY[0].key == "fivmin:reference"
    assert ACCURACY[0].reason == "the median at 1.20 V is 31% over the kit tables"


@pytest.mark.parametrize("name, message", [
    ("no_reason.pending", "no_reason.pending:2: the row fivmin:faults has no reason"),
    ("no_colon.pending", "no_colon.pending:2: the key 'counter' has no ':'"),
    ("no_check.pending", "no_check.pending:1: the key 'fivmin:' lacks its NAME or CHECK"),
    ("tool_without_text.pending", "tool_without_text.pending:1: the row fivmin:rebuilt says 'tool:'"),
    ("absent.pending", "absent.pending: no such file"),
])
def test_garbled_or_missing_list_fails(name, message):
    with pytest.raises(PendingError, match="^.*" + message.replace(".", r"\.")):
        read_pending(CASES / name)


def test_a_directory_fails(tmp_path):
    with pytest.raises(PendingError, match="can't be read"):
        read_pending(tmp_path)


def test_a_file_not_in_utf8_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"build:counter  caf\xe9 not built\n")
    with pytest.raises(PendingError, match="can't be read"):
        read_pending(path)


@pytest.mark.parametrize("name", ["empty.pending", "comments_only.pending"])
def test_empty_list_has_no_rows_and_exit_0(name, capsys):
    assert (CASES / name).is_file()
    assert read_pending(CASES / name) == []
    assert main([str(CASES / name)]) == 0
    assert "0 rows on the pending list" in capsys.readouterr().out


def test_main_exit_0_on_legal_rows(capsys):
    assert main([str(CASES / "legal.pending")]) == 0
    out = capsys.readouterr().out
    assert "  build:counter  the counter is not mapped yet\n" in out
    assert "24 rows on the pending list" in out
    assert "accuracy gate" not in out


def test_main_exit_1_names_each_accuracy_row(capsys):
    assert main([str(CASES / "mixed_legal_first.pending")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "  build:counter  the counter is not mapped yet",
        "  fivmin:arcs:sg13g2_dfrbp_1/tt_0p40V_25C/delay/CLK/Q/rise  8.1% over ngspice",
        f"2 rows on the pending list {CASES / 'mixed_legal_first.pending'}",
        "accuracy gate on the pending list: fivmin:arcs:sg13g2_dfrbp_1/tt_0p40V_25C/delay/CLK/Q/rise",
    ]


@pytest.mark.parametrize("name", ["no_reason.pending", "no_colon.pending", "absent.pending"])
def test_main_exit_2_with_the_message(name, capsys):
    assert main([str(CASES / name)]) == 2
    captured = capsys.readouterr()
    assert name in captured.err
    assert captured.out == ""


def test_main_exit_2_on_two_paths(capsys):
    assert main(["a", "b"]) == 2
    assert "usage" in capsys.readouterr().err


def test_main_reads_signoff_pending_by_default(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main([]) == 2
    assert "signoff/pending: no such file" in capsys.readouterr().err
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("fivmin:arcs:*  everything is open\n")
    assert main([]) == 1
    assert "accuracy gate on the pending list: fivmin:arcs:*" in capsys.readouterr().out


def test_module_runs_as_a_command():
    command = [sys.executable, "-m", "fivmin.pending"]
    accuracy = subprocess.run(command + [str(CASES / "accuracy.pending")], cwd=ROOT, capture_output=True, text=True)
    assert accuracy.returncode == 1
    assert accuracy.stdout.count("accuracy gate on the pending list: ") == 36
    legal = subprocess.run(command + [str(CASES / "legal.pending")], cwd=ROOT, capture_output=True, text=True)
    assert legal.returncode == 0
    missing = subprocess.run(command + [str(CASES / "absent.pending")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 2
