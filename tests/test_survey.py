# Grid survey tests
import pytest

from fivmin.liberty import characterise, survey
from fivmin.sim import kit as kitmod

SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 50.0, 100.0)


def test_midpoints_cover_every_cell():
    grid = characterise.Grid(slews=SLEWS, loads=LOADS)
    points = survey.midpoints(grid)
    assert len(points) == 2 * 3
    assert points[-1] == (1, 2, 3.0, 75.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_in_either_order(order):
    rows = [{"corner": "c", "arc": "a", "table": "t", "of_bound": 0.4},
            {"corner": "c", "arc": "a", "table": "t", "of_bound": 0.9}]
    assert survey.worst_rows([rows[index] for index in order])[0]["of_bound"] == 0.9


def test_limits_from_the_locked_file(tmp_path):
    assert survey.read_limits() == (5.0, 2e-12)
    broken = tmp_path / "limits.toml"
    broken.write_text("[limits]\narc_error_pct = 5\n")
    with pytest.raises(survey.SurveyError, match="arc_error"):
        survey.read_limits(broken)
    with pytest.raises(survey.SurveyError):
        survey.read_limits(tmp_path / "absent.toml")


# Constraint survey


PS = 1e-12


def constraint_record(tmp_path, tables, slews=(20 * PS, 300 * PS, 900 * PS)):
    """A build folder whose 1.20 V record holds the given constraint tables of sg13g2_dfrbp_1."""
    import json

    from fivmin.sim import deck
    from fivmin.liberty import writer as liberty
    folder = tmp_path / "lib"
    folder.mkdir()
    record = {"sg13g2_dfrbp_1": {"grid": {"slews": [15 * PS]},
                                 "constraints": {"slews": list(slews), "tables": tables}}}
    path = folder / f"{liberty.library_name(deck.Corner(1.2))}.json"
    path.write_text(json.dumps(record))
    return tmp_path


@pytest.fixture
def surveyed(monkeypatch):
    """Run constraint surveys with fake timebase and bisections; records what was compared."""
    from fivmin.liberty import constraint
    from fivmin.sim import deck
    seen = {}

    def direct_points(pool, kit, cell, corner, base, slews, found, place_maker, aux_slew, limits, title):
        seen.update(found=found, slews=slews, aux=aux_slew, title=title)
        rows = []
        for name, table in found.items():
            for (row, column), constrained, related in place_maker(table.constraint, slews):
                value = constraint.interpolate(table.values, slews, constrained, related)
                rows.append({"corner": corner.name, "table": name, "class": table.constraint.kind, "row": row,
                             "column": column, "of_bound": 0.5, "table_ps": value / PS, "error": ""})
        return rows

    monkeypatch.setattr(characterise, "timebase", lambda pool, kit, corner: deck.Timebase(5e-11, 4e-11, 4e-11))
    monkeypatch.setattr(constraint, "direct_points", direct_points)
    return seen


def test_constraint_survey_compares_every_cell(tmp_path, surveyed):
    from fivmin.cells import DFRBP_1
    build = constraint_record(tmp_path, {
        "D/setup_rising/rise_constraint": {"values": [[1e-11, 2e-11, 4e-11], [3e-11, 5e-11, 8e-11],
                                                      [6e-11, 9e-11, 1.3e-10]]},
        "CLK/min_pulse_width/rise_constraint": {"values": [1e-10, 2e-10, 3.5e-10]},
    })
    rows = survey.constraint_survey(None, kitmod.load_kit(), DFRBP_1, 1.2, build, (5.0, 2e-12))
    print(f"{len(rows)} rows, aux slew {surveyed['aux']}")
    assert len(rows) == 4 + 2 and surveyed["aux"] == 15 * PS
    assert sorted(surveyed["found"]) == ["CLK/min_pulse_width/rise_constraint", "D/setup_rising/rise_constraint"]
    assert all(not row["error"] for row in rows)


def test_table_with_holes_gets_failed_rows(tmp_path, surveyed):
    from fivmin.cells import DFRBP_1
    nan = float("nan")
    build = constraint_record(tmp_path, {
        "D/hold_rising/rise_constraint": {"values": [[1e-11, nan, 4e-11], [3e-11, 5e-11, 8e-11],
                                                     [6e-11, 9e-11, 1.3e-10]]},
    })
    rows = survey.constraint_survey(None, kitmod.load_kit(), DFRBP_1, 1.2, build, (5.0, 2e-12))
    assert len(rows) == 4 and all(row["of_bound"] is None and "unmeasured" in row["error"] for row in rows)
    assert survey.worst_constraint_rows(rows)[0]["of_bound"] is None


@pytest.mark.parametrize("tables, words", [({}, "no constraint tables"),
                                           ({"D/nonsense/rise_constraint": {"values": [[0.0]]}}, "no constraint table")])
def test_missing_or_unknown_constraint_tables_fail(tmp_path, surveyed, tables, words):
    from fivmin.cells import DFRBP_1
    build = constraint_record(tmp_path, tables)
    with pytest.raises(survey.SurveyError, match=words):
        survey.constraint_survey(None, kitmod.load_kit(), DFRBP_1, 1.2, build, (5.0, 2e-12))


def test_missing_record_fails(tmp_path):
    from fivmin.cells import DFRBP_1
    with pytest.raises(survey.SurveyError, match="run fivmin liberty first"):
        survey.constraint_survey(None, kitmod.load_kit(), DFRBP_1, 1.2, tmp_path, (5.0, 2e-12))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_constraint_row_in_either_order(order):
    rows = [{"table": "t", "of_bound": 0.4}, {"table": "t", "of_bound": 1.7}, {"table": "u", "of_bound": 0.2}]
    worst = survey.worst_constraint_rows([rows[index] for index in order])
    assert [row["of_bound"] for row in worst] == [1.7, 0.2]


# Push-out spread survey


def test_spread_survey_reads_the_written_tables(tmp_path, monkeypatch):
    from fivmin.sim import deck
    from fivmin.liberty import spread
    from fivmin.cells import DFRBP_1
    seen = {}

    def spread_rows(pool, kit, cell, corner, base, slews, values, aux_slew, limits):
        seen.update(values=values, slews=slews, aux=aux_slew)
        return [{"class": "setup", "table": name, "row": 0, "column": 0, "table_ps": 10.0, "low_ps": 11.0,
                 "high_ps": 9.0, "error": ""} for name in values]

    monkeypatch.setattr(characterise, "timebase", lambda pool, kit, corner: deck.Timebase(5e-11, 4e-11, 4e-11))
    monkeypatch.setattr(spread, "spread_rows", spread_rows)
    nan = float("nan")
    build = constraint_record(tmp_path, {
        "D/setup_rising/rise_constraint": {"values": [[1e-11, nan, 4e-11], [3e-11, 5e-11, 8e-11],
                                                      [6e-11, 9e-11, 1.3e-10]]},
        "RESET_B/removal_rising/rise_constraint": {"values": [[1e-11] * 3] * 3},
    })
    rows, verdicts = survey.spread_survey(None, kitmod.load_kit(), DFRBP_1, 1.2, build, (5.0, 2e-12))
    print(f"{len(rows)} rows, classes {sorted(verdicts)}")
    assert seen["aux"] == 15 * PS and seen["slews"] == (20 * PS, 300 * PS, 900 * PS)
    assert seen["values"]["D/setup_rising/rise_constraint"][0][1] != seen["values"]["D/setup_rising/rise_constraint"][0][1]
    # Removal has no push-out, so it is no class of the spread
    assert sorted(verdicts) == ["setup"] and verdicts["setup"]["passed"]


def test_spread_survey_without_tables_fails(tmp_path):
    from fivmin.cells import DFRBP_1
    with pytest.raises(survey.SurveyError, match="run fivmin liberty first"):
        survey.spread_survey(None, kitmod.load_kit(), DFRBP_1, 1.2, tmp_path, (5.0, 2e-12))
    build = constraint_record(tmp_path, {})
    with pytest.raises(survey.SurveyError, match="no constraint tables"):
        survey.spread_survey(None, kitmod.load_kit(), DFRBP_1, 1.2, build, (5.0, 2e-12))
