# Process kit access
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

KIT_NAME = "ihp-sg13g2"
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

HEADER_NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
)
HEADER_UNITS = ("time_unit", "voltage_unit")

UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class KitError(Exception):
    """The kit, one of its files or a header attribute is missing or unreadable."""


@dataclass(frozen=True)
class Header:
    input_pct: dict
    output_pct: dict
    slew_lower_pct: dict
    slew_upper_pct: dict
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    time_unit: str
    time_scale: float
    cap_unit: str
    cap_scale: float
    voltage_unit: str


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    netlist: Path
    models: Path
    corner_lib: Path
    mismatch_lib: Path
    spiceinit: Path
    typical_liberty: Path
    header: Header = field(repr=False)
    load_index: tuple
    slew_index: tuple
    constraint_index: tuple

    def environment(self):
        """Environment for every ngspice process, with the kit forced."""
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root.parent)
        env["PDK"] = self.name
        return env


def _unit_scale(text, base):
    match = re.fullmatch(r"\s*1\s*([fpnum]?)" + base + r"\s*", text, re.IGNORECASE)
    if not match:
        raise KitError(f"unit {text!r} is not a power of ten of {base}")
    return UNIT_SCALE[match.group(1).lower()]


def _require(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def read_header(liberty_path):
    """Thresholds, units and nominal conditions from a Liberty header."""
    try:
        library = parse_liberty(Path(liberty_path).read_text())
    except FileNotFoundError:
        raise KitError(f"kit Liberty missing: {liberty_path}") from None
    except Exception as error:
        raise KitError(f"kit Liberty unreadable: {liberty_path}: {error}") from None

    values = {}
    for name in HEADER_NUMBERS:
        value = library[name]
        if value is None:
            raise KitError(f"{liberty_path}: header attribute {name} missing")
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            raise KitError(f"{liberty_path}: header attribute {name} = {value!r} is not a number") from None
    for name in HEADER_UNITS:
        value = library[name]
        if value is None:
            raise KitError(f"{liberty_path}: header attribute {name} missing")
        values[name] = str(value).strip('"')

    load_unit = library["capacitive_load_unit"]
    if not load_unit or len(load_unit) != 2:
        raise KitError(f"{liberty_path}: header attribute capacitive_load_unit missing")
    cap_unit = f"{load_unit[0]}{load_unit[1]}"

    return Header(
        input_pct={"rise": values["input_threshold_pct_rise"], "fall": values["input_threshold_pct_fall"]},
        output_pct={"rise": values["output_threshold_pct_rise"], "fall": values["output_threshold_pct_fall"]},
        slew_lower_pct={"rise": values["slew_lower_threshold_pct_rise"], "fall": values["slew_lower_threshold_pct_fall"]},
        slew_upper_pct={"rise": values["slew_upper_threshold_pct_rise"], "fall": values["slew_upper_threshold_pct_fall"]},
        slew_derate=values["slew_derate_from_library"],
        nom_voltage=values["nom_voltage"],
        nom_temperature=values["nom_temperature"],
        time_unit=values["time_unit"],
        time_scale=_unit_scale(values["time_unit"], "s"),
        cap_unit=cap_unit,
        cap_scale=float(load_unit[0]) * _unit_scale("1" + str(load_unit[1]), "f"),
        voltage_unit=values["voltage_unit"],
    ), library


def _kit_index(library, cell, pin, group, liberty_path):
    """Index vectors of one of the kit's tables (the grid, never the values)."""
    try:
        cell_group = library.get_group("cell", cell)
        pin_group = cell_group.get_group("pin", pin)
        for timing in pin_group.get_groups("timing"):
            table = timing.get_group(group) if group in [g.group_name for g in timing.groups] else None
            if table is None:
                continue
            index_1 = tuple(float(x) for x in table.get_array("index_1")[0])
            index_2 = tuple(float(x) for x in table.get_array("index_2")[0])
            return index_1, index_2
    except Exception as error:
        raise KitError(f"{liberty_path}: cannot read the index of {cell}/{pin}/{group}: {error}") from None
    raise KitError(f"{liberty_path}: no {group} table on {cell}/{pin}")


@lru_cache(maxsize=4)
def load_kit(name=KIT_NAME, pdk_root=None):
    """Locate the kit and read its typical Liberty header."""
    if name != KIT_NAME:
        raise KitError(f"unknown kit {name!r}: fivmin characterises {KIT_NAME} only")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit folder missing: {root}")

    stdcell = root / "libs.ref" / "sg13g2_stdcell"
    models = root / "libs.tech" / "ngspice" / "models"
    liberty_path = _require(stdcell / "lib" / TYPICAL_LIBERTY)
    header, library = read_header(liberty_path)

    slew_index, load_index = _kit_index(library, "sg13g2_dfrbp_1", "Q", "cell_rise", liberty_path)
    constraint_index, _ = _kit_index(library, "sg13g2_dfrbp_1", "D", "rise_constraint", liberty_path)

    return Kit(
        name=name,
        root=root,
        netlist=_require(stdcell / "spice" / "sg13g2_stdcell.spice"),
        models=models,
        corner_lib=_require(models / "cornerMOSlv.lib"),
        mismatch_lib=_require(models / "sg13g2_moslv_mismatch.lib"),
        spiceinit=_require(root / "libs.tech" / "ngspice" / ".spiceinit"),
        typical_liberty=liberty_path,
        header=header,
        load_index=tuple(value * header.cap_scale for value in load_index),
        slew_index=tuple(value * header.time_scale for value in slew_index),
        constraint_index=tuple(value * header.time_scale for value in constraint_index),
    )


def subckt_ports(netlist, cell):
    """Ports of one subcircuit of the kit's netlist, in order; a missing cell is an error."""
    lines = Path(netlist).read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            # Continuation lines carry more ports
            for more in lines[number + 1:]:
                text = more.strip()
                if text.startswith("*") or not text:
                    continue
                if not text.startswith("+"):
                    break
                ports += text[1:].split()
            return tuple(port for port in ports if "=" not in port)
    raise KitError(f"{netlist}: no subcircuit {cell}")


# Model sections and mismatch parameters

MISMATCH_PARAMETERS = tuple(f"sg13g2_lv_{device}_{name}_mm" for device in ("nmos", "pmos")
                            for name in ("delvto", "factuo", "dw", "dl"))


def model_sections(corner_lib):
    """Section names that a corner library opens with .LIB, in file order."""
    try:
        text = Path(corner_lib).read_text(errors="replace")
    except FileNotFoundError:
        raise KitError(f"kit file missing: {corner_lib}") from None
    return [match.group(1) for match in re.finditer(r"^\s*\.lib\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)]


def require_sections(corner_lib, names):
    """Fail unless the corner library provides every named section."""
    found = model_sections(corner_lib)
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"{corner_lib}: no section {', '.join(missing)}; it provides {', '.join(found) or 'none'}")
    return list(names)


def mismatch_parameters(mismatch_lib, names=MISMATCH_PARAMETERS):
    """Values of the mismatch parameters that the mismatch sections scale their draws by."""
    try:
        text = Path(mismatch_lib).read_text(errors="replace")
    except FileNotFoundError:
        raise KitError(f"kit file missing: {mismatch_lib}") from None
    values = {}
    for match in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE):
        if match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise KitError(f"{mismatch_lib}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise KitError(f"{mismatch_lib}: mismatch parameter {', '.join(missing)} missing")
    return {name: values[name] for name in names}
