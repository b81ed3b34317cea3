# Kit access tests
from pathlib import Path

import pytest

from fivmin import kit as kitmod

CASES = Path(__file__).parent / "cases" / "kit"


def test_installed_kit_header():
    kit = kitmod.load_kit()
    print(f"kit {kit.root}, nominal {kit.header.nom_voltage} V", flush=True)
    assert kit.header.nom_voltage == pytest.approx(1.2)
    assert kit.header.time_scale == 1e-9 and kit.header.cap_scale == 1e-12
    assert kit.load_index[0] == pytest.approx(1e-15) and kit.load_index[-1] == pytest.approx(0.3e-12)
    assert len(kit.slew_index) == 7 and len(kit.constraint_index) == 4
    assert kit.environment()["PDK"] == "ihp-sg13g2"


def test_header_reads_each_direction():
    header, _ = kitmod.read_header(CASES / "header_ok.lib")
    assert header.slew_lower_pct == {"rise": 30.0, "fall": 20.0}
    assert header.slew_upper_pct == {"rise": 70.0, "fall": 80.0}
    assert header.nom_voltage == 1.2


def test_wrong_kit_name():
    with pytest.raises(kitmod.KitError, match="nokit"):
        kitmod.load_kit("nokit")


def test_missing_kit_folder(tmp_path):
    with pytest.raises(kitmod.KitError, match="kit folder missing"):
        kitmod.load_kit(kitmod.KIT_NAME, str(tmp_path))


def test_missing_kit_file(tmp_path):
    (tmp_path / kitmod.KIT_NAME).mkdir()
    with pytest.raises(kitmod.KitError, match="missing"):
        kitmod.load_kit(kitmod.KIT_NAME, str(tmp_path))


@pytest.mark.parametrize("case, message", [
    ("header_no_voltage.lib", "nom_voltage missing"),
    ("header_bad_unit.lib", "not a power of ten"),
    ("header_bad_number.lib", "not a number"),
    ("header_cut.lib", "unreadable"),
    ("absent.lib", "missing"),
])
def test_bad_header(case, message):
    with pytest.raises(kitmod.KitError, match=message):
        kitmod.read_header(CASES / case)
