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


@pytest.mark.parametrize("slew", ["0", "-0.1", "soon", "100"])
def test_constraint_slew_out_of_range(slew, capsys):
    with pytest.raises(SystemExit):
        cli.main(["liberty", "--constraint-slew", slew])
    assert "slew" in capsys.readouterr().err


# Classes kept and left out


def _fake_constraints(monkeypatch, error_ps, direct_ps=120.0):
    """Constraint tables that all search cleanly, with every unseen point of setup off by error_ps."""
    import numpy as np

    from fivmin.liberty import constraint
    from fivmin.sim import deck
    from fivmin.cells import DFRBP_1, WIDTH

    def tables(pool, kit, cell, corner, base, slews, aux_slew):
        shape = lambda item: (len(slews),) if item.placement == WIDTH else (len(slews), len(slews))
        return {item.name: constraint.ConstraintTable(item, np.zeros(shape(item)), []) for item in DFRBP_1.constraints}

    def unseen(pool, kit, cell, corner, base, slews, found, aux_slew, limits):
        rows = []
        for name, table in found.items():
            error = error_ps if table.constraint.kind == "setup" else 0.0
            bound = constraint.bound(direct_ps * 1e-12, limits) * 1e12
            rows.append({"corner": corner.name, "table": name, "class": table.constraint.kind, "row": 0, "column": 0,
                         "constrained_ns": 0.1, "related_ns": 0.1, "table_ps": direct_ps + error,
                         "direct_ps": direct_ps, "error_ps": error, "bound_ps": bound, "of_bound": abs(error) / bound,
                         "trials": 8, "error": ""})
        return rows

    monkeypatch.setattr(constraint, "constraint_tables", tables)
    monkeypatch.setattr(constraint, "unseen_points", unseen)
    return deck.Timebase(45e-12, 43e-12, 43e-12), deck.Corner(1.2)


@pytest.mark.parametrize("error_ps, kept", [(6.0, True), (-6.0, True), (6.01, False), (-6.01, False)])
def test_class_just_past_its_bound_is_left_out(tmp_path, monkeypatch, error_ps, kept):
    # 5 % of 120 ps is 6 ps
    from fivmin.liberty import characterise
    from fivmin.cells import DFRBP_1
    base, corner = _fake_constraints(monkeypatch, error_ps)
    kit = cli.kitmod.load_kit()
    grid = characterise.corner_grid(kit, base)
    (tmp_path / "lib").mkdir()
    slews, added, tables, misses, record = cli.characterise_constraints(None, kit, DFRBP_1, corner, base, grid,
                                                                        tmp_path)
    names = {table.constraint.name for table in tables}
    assert (tmp_path / "lib" / "fivmin_sg13g2_tt_1p20V_25C.sg13g2_dfrbp_1.unseen.csv").exists()
    print(f"setup error {error_ps} ps: kept {sorted(names)}, misses {misses}")
    setup = {item.name for item in DFRBP_1.constraints if item.kind == "setup"}
    assert (setup <= names) is kept
    assert len(slews) == 9 and len(added) == 5
    tables = {item.table_name for item in DFRBP_1.constraints}
    assert len(names) == len(tables) - (0 if kept else len(setup))
    if not kept:
        assert all("left out" in miss and "setup" in miss for miss in misses) and len(misses) == len(setup)
    assert record["classes"]["setup"]["passed"] is kept


@pytest.mark.parametrize("part", ["spread", "second"])
def test_spread_and_second_need_tables(tmp_path, capsys, part):
    assert cli.main(["--build", str(tmp_path), "-j", "1", "survey", "--supply", "1.2", "--part", part]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "no constraint tables" in error or "run fivmin liberty first" in error


@pytest.mark.parametrize("name, message", [
    ("sg13g2_dlhrq_1:D/setup_falling/rise_constraint", "sg13g2_dlhrq_1 is not one of the --cell names"),
    ("sg13g2_dfrbp_1:D/setup_rising/rise_constrant", "sg13g2_dfrbp_1 has no table D/setup_rising/rise_constrant"),
    ("sg13g2_dfrbp_1:D/setup_rising", "has no table D/setup_rising;"),
    ("sg13g2_dfrbp_1/D/setup_rising/rise_constraint", "is not CELL:TABLE"),
    ("sg13g2_dfrbp_1:", "is not CELL:TABLE"),
    (":D/setup_rising/rise_constraint", "is not CELL:TABLE"),
])
def test_garbled_constraint_table_stops_the_build(tmp_path, capsys, name, message):
    print(f"--constraint-table {name!r} is refused before any simulation", flush=True)
    assert cli.main(["--build", str(tmp_path), "liberty", "--supply", "1.2", "--cell", "sg13g2_dfrbp_1",
                     "--constraint-table", name]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error
    assert not (tmp_path / "lib").exists() and not (tmp_path / "runs.lock").exists()


def test_ci_table_list_names_tables_of_the_sample(capsys):
    print("every table of the Makefile's CI_TABLES is a table of a sample cell, and a garbled one stops", flush=True)
    import subprocess
    from pathlib import Path

    from fivmin.cells import DFRBP_1, DLHRQ_1

    def listed(*extra):
        found = subprocess.run(["make", "-s", "ci-tables", *extra], cwd=Path(__file__).parent.parent,
                               capture_output=True, text=True, check=True)
        return found.stdout.split()

    names = listed()
    print(names)
    chosen = cli.chosen_tables([DFRBP_1, DLHRQ_1], names)
    assert sum(len(tables) for tables in chosen.values()) == len(names) == 4
    assert {cell: {name.split("/")[1].split("_")[0] for name in tables} for cell, tables in chosen.items()} == {
        "sg13g2_dfrbp_1": {"setup"}, "sg13g2_dlhrq_1": {"setup"}}
    garbled = listed("CI_TABLES=sg13g2_dfrbp_1:D/setup_rising/rise_constraint sg13g2_dlhrq_1:D/setup_falling/rise")
    with pytest.raises(cli.UsageError, match="sg13g2_dlhrq_1 has no table D/setup_falling/rise;"):
        cli.chosen_tables([DFRBP_1, DLHRQ_1], garbled)


def test_release2_table_list_at_0p50V_leaves_out_only_the_clock_gate_hold(capsys):
    print("the Makefile's 0.50 V list of the second release build names every scan-flop table and the clock "
          "gate's setup tables", flush=True)
    import subprocess
    from pathlib import Path

    from fivmin.cells import SDFBBP_1, SLGCP_1

    found = subprocess.run(["make", "-s", "release2-0p50V-tables"], cwd=Path(__file__).parent.parent,
                           capture_output=True, text=True, check=True)
    names = found.stdout.split()
    print(names)
    chosen = cli.chosen_tables([SDFBBP_1, SLGCP_1], names)
    assert len(names) == len(set(names)) == 24
    assert chosen["sg13g2_sdfbbp_1"] == {item.table_name for item in SDFBBP_1.constraints}
    assert chosen["sg13g2_slgcp_1"] == {item.table_name for item in SLGCP_1.constraints if item.kind == "setup"}


def test_chosen_tables_by_cell():
    from fivmin.cells import DFRBP_1, DLHRQ_1
    assert cli.chosen_tables([DFRBP_1, DLHRQ_1], None) is None
    assert cli.chosen_tables([DFRBP_1, DLHRQ_1], []) is None
    flop = {"D/hold_rising/fall_constraint", "D/hold_rising/rise_constraint", "D/setup_rising/fall_constraint",
            "D/setup_rising/rise_constraint"}
    chosen = cli.chosen_tables([DFRBP_1, DLHRQ_1], [f"sg13g2_dfrbp_1:{name}" for name in sorted(flop)] + [
        "sg13g2_dlhrq_1:RESET_B/recovery_falling/rise_constraint"])
    assert chosen == {"sg13g2_dfrbp_1": flop, "sg13g2_dlhrq_1": {"RESET_B/recovery_falling/rise_constraint"}}


def test_hold_without_its_setup_tables_is_refused():
    from fivmin.cells import DFRBP_1
    names = ["sg13g2_dfrbp_1:D/hold_rising/fall_constraint", "sg13g2_dfrbp_1:D/hold_rising/rise_constraint"]
    print(f"{names}: the late history needs both D setup tables", flush=True)
    with pytest.raises(cli.UsageError, match="so name sg13g2_dfrbp_1:D/setup_rising/fall_constraint, "
                                             "sg13g2_dfrbp_1:D/setup_rising/rise_constraint too"):
        cli.chosen_tables([DFRBP_1], names)


@pytest.mark.parametrize("names, missing", [
    (["sg13g2_dfrbp_1:D/hold_rising/fall_constraint"], "sg13g2_dfrbp_1:D/hold_rising/rise_constraint"),
    (["sg13g2_dfrbp_1:D/hold_rising/rise_constraint"], "sg13g2_dfrbp_1:D/hold_rising/fall_constraint"),
    (["sg13g2_dlhrq_1:GATE/min_pulse_width/rise_constraint"], "sg13g2_dlhrq_1:RESET_B/min_pulse_width/fall_constraint"),
    (["sg13g2_dlhrq_1:RESET_B/min_pulse_width/fall_constraint"], "sg13g2_dlhrq_1:GATE/min_pulse_width/rise_constraint"),
])
def test_part_of_a_class_is_refused(names, missing):
    print(f"{names} leaves {missing} out of its class", flush=True)
    from fivmin.cells import DFRBP_1, DLHRQ_1
    with pytest.raises(cli.UsageError, match=f"judged on all of its tables, so name {missing} too"):
        cli.chosen_tables([DFRBP_1, DLHRQ_1], names)


def test_check_stops_before_any_simulation(tmp_path, capsys):
    print("--check lists the tables to search and creates nothing in the build folder", flush=True)
    assert cli.main(["--build", str(tmp_path / "b"), "liberty", "--check", "--cell", "sg13g2_dfrbp_1", "--cell",
                     "sg13g2_dlhrq_1", "--constraint-table", "sg13g2_dlhrq_1:D/setup_falling/rise_constraint",
                     "--constraint-table", "sg13g2_dlhrq_1:D/setup_falling/fall_constraint"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "sg13g2_dfrbp_1: constraint tables to search: none" in out
    assert ("sg13g2_dlhrq_1: constraint tables to search: D/setup_falling/fall_constraint, "
            "D/setup_falling/rise_constraint") in out
    assert not (tmp_path / "b").exists()
    assert cli.main(["--build", str(tmp_path / "b"), "liberty", "--check", "--cell", "sg13g2_dlhrq_1"]) == 0
    assert "GATE/min_pulse_width/rise_constraint" in capsys.readouterr().out


def test_constraint_tables_choose_what_is_searched(tmp_path, monkeypatch, capsys):
    print("only the tables named by --constraint-table are searched, with every side state of each", flush=True)
    from fivmin.liberty import characterise
    from fivmin.sim import deck
    from fivmin.cells import DFRBP_1, DLHRQ_1

    searched = {}
    base = deck.Timebase(45e-12, 43e-12, 43e-12)
    monkeypatch.setattr(characterise, "timebase", lambda pool, kit, corner: base)
    monkeypatch.setattr(characterise, "delay_tables", lambda *args: {})
    monkeypatch.setattr(characterise, "pin_capacitances", lambda *args: ({}, []))
    monkeypatch.setattr(cli, "characterise_constraints",
                        lambda pool, kit, cell, *rest: searched.update({cell.name: [item.name for item in
                                                                                    cell.constraints]})
                        or ((), (), [], [], {}))
    monkeypatch.setattr(cli.writer, "write_library", lambda path, *args: path)
    (tmp_path / "lib").mkdir()
    kit = cli.kitmod.load_kit()

    # Name the pulse widths, one table with two side states, and nothing of the latch
    tables = cli.chosen_tables([DFRBP_1, DLHRQ_1], ["sg13g2_dfrbp_1:RESET_B/min_pulse_width/fall_constraint",
                                                    "sg13g2_dfrbp_1:CLK/min_pulse_width/fall_constraint",
                                                    "sg13g2_dfrbp_1:CLK/min_pulse_width/rise_constraint"])
    cli.characterise_corner(None, kit, [DFRBP_1, DLHRQ_1], 1.2, tmp_path, tables=tables)
    assert searched == {"sg13g2_dfrbp_1": ["CLK/min_pulse_width/rise_constraint",
                                           "CLK/min_pulse_width/fall_constraint",
                                           "RESET_B/min_pulse_width/fall_constraint",
                                           "RESET_B/min_pulse_width/fall_constraint/CLK=1"]}
    out = capsys.readouterr().out
    assert "sg13g2_dlhrq_1: constraints not characterised at tt_1p20V_25C (no --constraint-table)" in out
    assert "D/hold_rising/rise_constraint" in out

    # Search every table when none is named
    searched.clear()
    cli.characterise_corner(None, kit, [DFRBP_1, DLHRQ_1], 1.2, tmp_path)
    assert list(searched) == ["sg13g2_dfrbp_1", "sg13g2_dlhrq_1"]
    assert searched["sg13g2_dfrbp_1"] == [item.name for item in DFRBP_1.constraints]


def test_command_line_leaves_out_the_build_options():
    argv = ["-j", "2", "--build", "build/latch", "liberty", "--supply", "1.2", "--cell", "sg13g2_dlhrq_1"]
    assert cli.command_line(argv, "liberty") == "fivmin liberty --supply 1.2 --cell sg13g2_dlhrq_1"
    assert cli.command_line(["run"], "run") == "fivmin run"
    assert cli.command_line(["liberty", "--cell", "a b"], "liberty") == "fivmin liberty --cell 'a b'"
    assert cli.command_line(["--build", "liberty", "--keep-raw", "--kit", "run", "liberty", "--supply", "1.2"],
                            "liberty") == "fivmin liberty --supply 1.2"
    assert cli.command_line(["--jobs", "run", "run"], "run") == "fivmin run"


def test_vddmin_refuses_a_latch(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "vddmin", "--cell", "sg13g2_dlhrq_1"]) == 1
    assert "vddmin models a design of flops" in capsys.readouterr().err


@pytest.mark.parametrize("value, accepted", [("99", False), ("100", True), ("10000", True), ("10001", False),
                                             ("4000.5", False), ("many", False)])
def test_deep_sample_count_limits(value, accepted, capsys):
    print(f"--deep-samples {value}: {'accepted' if accepted else 'refused'}", flush=True)
    parser = cli.build_parser()
    if accepted:
        assert parser.parse_args(["vddmin", "--deep", "--deep-samples", value]).deep_samples == int(value)
        return
    with pytest.raises(SystemExit):
        parser.parse_args(["vddmin", "--deep", "--deep-samples", value])
    assert "deep sample count" in capsys.readouterr().err


def test_run_includes_the_tail_check_and_vddmin_leaves_it_out():
    parser = cli.build_parser()
    assert parser.parse_args(["run"]).deep is True
    found = parser.parse_args(["vddmin"])
    assert found.deep is False and found.deep_samples == 4000


@pytest.mark.parametrize("extra", [["--constraint-table", "sg13g2_slgcp_1:GATE/hold_rising/rise_constraint"],
                                   ["--constraint-supply", "1.2"], ["--constraint-slew", "0.3"]])
def test_no_constraints_with_a_constraint_option_is_a_usage_error(tmp_path, capsys, extra):
    print(f"--no-constraints with {extra[0]} stops before any simulation", flush=True)
    status = cli.main(["--build", str(tmp_path), "liberty", "--supply", "1.2", "--cell", "sg13g2_slgcp_1",
                       "--no-constraints", *extra])
    assert status == 1
    assert "--no-constraints searches no constraint" in capsys.readouterr().err
    assert not (tmp_path / "results").exists()


def test_no_constraints_leaves_every_constraint_out(monkeypatch, tmp_path, capsys):
    print("--no-constraints passes no constraint corner to the characterisation", flush=True)
    calls = []

    def fake_corner(pool, kit, cells, vdd, build, constraints=True, added=(), tables=None, command="", why=""):
        calls.append((vdd, constraints, tables, why))
        return build / "x.lib", []

    monkeypatch.setattr(cli, "characterise_corner", fake_corner)
    monkeypatch.setattr(cli, "_pool", lambda args, kit: None)
    (tmp_path / "lib").mkdir()
    status = cli.main(["--build", str(tmp_path), "liberty", "--supply", "1.2", "--supply", "0.5", "--cell",
                       "sg13g2_slgcp_1", "--no-constraints"])
    assert status == 0
    assert calls == [(1.2, False, {}, "--no-constraints"), (0.5, False, {}, "--no-constraints")]

