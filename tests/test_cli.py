# Command-line tests
import pytest

from fivmin import cli


def test_supply_out_of_range(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["liberty", "--supply", "3"])
    assert stop.value.code == 2
    assert "outside 0.2 to 1.5 V" in capsys.readouterr().err


def test_supply_not_a_number(capsys):
    with pytest.raises(SystemExit):
        cli.main(["liberty", "--supply", "low"])
    assert "is not a number" in capsys.readouterr().err


def test_unknown_cell(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "liberty", "--cell", "sg13g2_nosuchcell_1"]) == 1
    assert "unknown cell" in capsys.readouterr().err


def test_wrong_kit(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "--kit", "nokit", "liberty"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_no_workers(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "-j", "0", "liberty"]) == 2
    assert "-j must be at least 1" in capsys.readouterr().err


def test_survey_needs_tables(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "-j", "1", "survey", "--supply", "1.2"]) == 1
    assert "run fivmin liberty first" in capsys.readouterr().err


def test_constraint_supply_must_be_a_corner(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "liberty", "--supply", "1.2", "--constraint-supply", "0.5"]) == 2
    assert "--constraint-supply 0.5 V is not one of" in capsys.readouterr().err


def test_mc_unknown_cell(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "mc", "--cell", "sg13g2_nosuchcell_1"]) == 1
    assert "unknown cell" in capsys.readouterr().err


def test_mc_cell_without_seed_block(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "mc", "--cell", "sg13g2_inv_1", "--supply", "0.5"]) == 1
    assert "no Monte Carlo seed block" in capsys.readouterr().err


def test_run_shares_one_pool(tmp_path):
    # Two pools in one build folder would refuse each other, so liberty and mc must share the first
    args = cli.build_parser().parse_args(["--build", str(tmp_path), "-j", "1", "run"])
    kit = cli.kitmod.load_kit()
    assert cli._pool(args, kit) is cli._pool(args, kit)
