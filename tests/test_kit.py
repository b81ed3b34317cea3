# Kit access tests
from pathlib import Path

import pytest

from fivmin.sim import kit as kitmod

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


# Model sections and mismatch parameters

MISMATCH_VALUES = {
    "sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_factuo_mm": 0.005,
    "sg13g2_lv_nmos_dw_mm": 4e-9, "sg13g2_lv_nmos_dl_mm": 2e-9,
    "sg13g2_lv_pmos_delvto_mm": 0.0022, "sg13g2_lv_pmos_factuo_mm": 0.0033,
    "sg13g2_lv_pmos_dw_mm": 4e-9, "sg13g2_lv_pmos_dl_mm": 2e-9,
}


def test_installed_kit_has_nominal_and_mismatch_sections():
    kit = kitmod.load_kit()
    sections = kitmod.model_sections(kit.corner_lib)
    print(f"{kit.corner_lib.name}: {', '.join(sections)}", flush=True)
    assert "mos_tt" in sections and "mos_tt_mismatch" in sections
    assert kitmod.require_sections(kit.corner_lib, ("mos_tt", "mos_tt_mismatch")) == ["mos_tt", "mos_tt_mismatch"]


def test_installed_kit_mismatch_parameters():
    kit = kitmod.load_kit()
    values = kitmod.mismatch_parameters(kit.mismatch_lib)
    print(f"{kit.mismatch_lib.name}: {values}", flush=True)
    assert list(values) == list(MISMATCH_VALUES)
    for name, value in MISMATCH_VALUES.items():
        assert values[name] == pytest.approx(value, rel=1e-12), name


def test_corner_library_without_mismatch_section():
    path = CASES / "corner_no_mismatch.lib"
    assert kitmod.model_sections(path) == ["mos_tt", "mos_ss"]
    with pytest.raises(kitmod.KitError, match="no section mos_tt_mismatch") as error:
        kitmod.require_sections(path, ("mos_tt", "mos_tt_mismatch"))
    print(error.value, flush=True)
    assert "mos_tt," not in str(error.value).split(";")[0]


def test_mismatch_file_without_a_parameter():
    with pytest.raises(kitmod.KitError, match="sg13g2_lv_pmos_dl_mm") as error:
        kitmod.mismatch_parameters(CASES / "mismatch_no_pmos_dl.lib")
    print(error.value, flush=True)
    assert "missing" in str(error.value)
    assert "sg13g2_lv_nmos_dl_mm" not in str(error.value)


def test_mismatch_file_with_a_garbled_value():
    with pytest.raises(kitmod.KitError, match="sg13g2_lv_nmos_factuo_mm = '0.0o5' is not a number") as error:
        kitmod.mismatch_parameters(CASES / "mismatch_bad_value.lib")
    print(error.value, flush=True)


@pytest.mark.parametrize("function", [kitmod.model_sections, kitmod.mismatch_parameters])
def test_missing_model_file(function):
    with pytest.raises(kitmod.KitError, match="kit file missing"):
        function(CASES / "absent.lib")
