# Setup plus hold window tests
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "scripts" / "hold_window.py"


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("hold_window", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table(kind, rows):
    text = ", ".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)
    return f"{kind} (t) {{ index_1 (\"1, 2\"); index_2 (\"1, 2\"); values ({text}); }}"


def liberty(setup_rise, setup_fall, hold_rise, hold_fall, related='related_pin : "CLK";'):
    return f"""library (x) {{ cell (c1) {{ pin (D) {{
      timing () {{ {related} timing_type : setup_rising; {table("rise_constraint", setup_rise)}
        {table("fall_constraint", setup_fall)} }}
      timing () {{ {related} timing_type : hold_rising; {table("rise_constraint", hold_rise)}
        {table("fall_constraint", hold_fall)} }}
    }} }} }}"""


SETUP_RISE = [[0.10, 0.20], [0.30, 0.40]]
SETUP_FALL = [[0.15, 0.25], [0.35, 0.45]]


@pytest.mark.parametrize("hold_fall, least, place", [
    ([[-0.05, -0.25], [-0.20, -0.55]], -0.15, (1, 1)),
    ([[-0.55, -0.25], [-0.20, -0.05]], -0.45, (0, 0)),
])
def test_least_window_in_both_orders(script, hold_fall, least, place):
    text = liberty(SETUP_RISE, SETUP_FALL, [[0.0, 0.0], [0.0, 0.0]], hold_fall)
    rows = {row[3]: row for row in script.windows(script.constraint_tables(text))}
    high = rows["high"]
    print(f"held high: least {high[4]:.3f} ns at {high[5]}, {high[6]} negative", flush=True)
    assert high[4] == pytest.approx(least) and high[5] == place
    assert rows["low"][4] == pytest.approx(0.15) and rows["low"][6] == 0


def test_window_just_below_zero_counts(script):
    text = liberty(SETUP_RISE, SETUP_FALL, [[0.0, 0.0], [0.0, 0.0]], [[-0.1001, -0.1999], [-0.3, -0.4]])
    high = next(row for row in script.windows(script.constraint_tables(text)) if row[3] == "high")
    print(f"held high: {high[6]} of {high[7]} negative", flush=True)
    assert high[6] == 1 and high[5] == (0, 0)


@pytest.mark.parametrize("text, message", [
    (liberty(SETUP_RISE, SETUP_FALL, SETUP_RISE, SETUP_FALL, related=""), "names no related pin"),
    (liberty(SETUP_RISE, SETUP_FALL, SETUP_RISE, [[0.1, "x"], [0.2, 0.3]]), "garbled values"),
    (liberty(SETUP_RISE, SETUP_FALL, SETUP_RISE, [[0.1, 0.2, 0.3], [0.2, 0.3, 0.4]]), "differ in shape"),
    (liberty(SETUP_RISE, SETUP_FALL, SETUP_RISE, SETUP_FALL).replace("values", "valuez", 1), "has no values"),
    (liberty(SETUP_RISE, SETUP_FALL, SETUP_RISE, SETUP_FALL)[:-3], "never closes"),
])
def test_garbled_liberty_fails(script, text, message):
    print(f"refused: {message}", flush=True)
    with pytest.raises(script.WindowError, match=message):
        script.windows(script.constraint_tables(text))


def test_missing_file_fails(script, tmp_path, capsys):
    assert script.main([str(tmp_path / "nokit.lib")]) == 1
    assert "hold_window" in capsys.readouterr().err
