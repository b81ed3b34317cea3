# Late hold probe tests
import importlib.util
import sys
from pathlib import Path

import pytest

from fivmin.cells import DFRBP_1

SCRIPT = Path(__file__).parents[1] / "scripts" / "late_hold.py"
HOLD_FALL = "D/hold_rising/fall_constraint"


@pytest.fixture(scope="module")
def script():
    sys.path.insert(0, str(SCRIPT.parent))
    spec = importlib.util.spec_from_file_location("late_hold", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table(kind, rows):
    text = ", ".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)
    return f"{kind} (t) {{ index_1 (\"1, 2\"); index_2 (\"1, 2\"); values ({text}); }}"


def liberty(unit='time_unit : "1ns";', setup=True):
    setup_group = f"""timing () {{ related_pin : "CLK"; timing_type : setup_rising;
        {table("rise_constraint", [[0.10, 0.20], [0.30, 0.40]])} {table("fall_constraint", [[0.15, 0.25], [0.35, 0.45]])} }}"""
    return f"""library (x) {{ {unit} cell (sg13g2_dfrbp_1) {{ pin (D) {{
      {setup_group if setup else ""}
      timing () {{ related_pin : "CLK"; timing_type : hold_rising; {table("rise_constraint", [[-0.05, -0.06], [-0.07, -0.08]])}
        {table("fall_constraint", [[-0.01, -0.02], [-0.03, -0.04]])} }}
    }} }} }}"""


def late_item():
    return next(item for item in DFRBP_1.constraints if item.table_name == HOLD_FALL and item.lead)


@pytest.mark.parametrize("row, column, lead, hold", [(0, 1, 0.20, -0.02), (1, 0, 0.30, -0.03)])
def test_entries_take_the_setup_entry_of_the_move_and_the_hold_entry(script, row, column, lead, hold):
    # The hold fall's pin moves high, so its lead is the setup rise table
    found = script.entries(liberty(), DFRBP_1, late_item(), row, column)
    print(f"point {row},{column}: lead {found[0] * 1e12:.1f} ps, hold {found[1] * 1e12:.1f} ps", flush=True)
    assert found == pytest.approx((lead * 1e-9, hold * 1e-9))


@pytest.mark.parametrize("text, row, column, message", [
    (liberty(unit='time_unit : "1ps";'), 0, 0, "time_unit"),
    (liberty(setup=False), 0, 0, "no D/setup_rising/rise_constraint table"),
    (liberty(), 2, 0, "outside the 2 x 2"),
    (liberty(), 0, -1, "outside the 2 x 2"),
    (liberty().replace("-0.03", "x"), 0, 0, "garbled values"),
])
def test_unusable_library_or_point_fails(script, text, row, column, message):
    print(f"expect: {message}", flush=True)
    with pytest.raises(script.WindowError, match=message):
        script.entries(text, DFRBP_1, late_item(), row, column)


@pytest.mark.parametrize("argv, message", [
    (["--cell", "nokit_cell", "--table", HOLD_FALL], "unknown cell"),
    (["--cell", "sg13g2_dfrbp_1", "--table", "D/setup_rising/rise_constraint"], "with a late history"),
])
def test_bad_arguments_are_refused(script, tmp_path, capsys, argv, message):
    path = tmp_path / "x.lib"
    path.write_text(liberty())
    with pytest.raises(SystemExit) as stopped:
        script.main([str(path), "--supply", "1.2", "--row", "0", "--column", "0", *argv])
    assert stopped.value.code == 2
    assert message in capsys.readouterr().err


def test_missing_library_fails(script, tmp_path, capsys):
    code = script.main([str(tmp_path / "none.lib"), "--cell", "sg13g2_dfrbp_1", "--table", HOLD_FALL, "--supply",
                        "1.2", "--row", "0", "--column", "0"])
    assert code == 1 and "none.lib" in capsys.readouterr().err
