# Explicit mismatch variables
import re
from pathlib import Path

import numpy as np

from .jobs import write_atomic
from .kit import KitError, subckt_ports

DRAWS = 48
# Kit parameter of each draw and the instance parameter that replaces its random number
VARIABLES = {"w": "zw", "l": "zl", "delvto": "zvt", "factuo": "zu"}
Z_NAMES = tuple(VARIABLES.values())
PARAMETERS = {name: parameter for parameter, name in VARIABLES.items()}
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
# agauss(nominal, sigma, scale) draws nominal + sigma / scale * N(0, 1), and ngspice keeps the nominal where the
# scale is 0. The kit's scale is its mismatch switch, 0 or 1, so sigma * z * scale is the same draw with z given
SCALES = ("1", "(mm_ok != 1 ? 0 : 1)")
SECTION = "mos_tt_mismatch"
MODEL_FILE = "sg13g2_moslv_mod_mismatch.lib"
SECTION_FILE = "cornerMOSlv_explicit.lib"
KIT_FOLDER = "kit"
Z_DIGITS = 12


class ExplicitError(KitError):
    """The kit's mismatch draws cannot be made explicit, or a deck's variables do not read back."""


# Rewrite of the draws


def _call_end(text, start):
    """Index just past the parenthesis that closes the one opening at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index + 1
    return -1


def _arguments(inner):
    """Arguments of a call split at its top-level commas."""
    parts, depth, current = [], 0, ""
    for char in inner:
        if char == "," and depth == 0:
            parts.append(current.strip())
            current = ""
            continue
        depth += (char == "(") - (char == ")")
        current += char
    parts.append(current.strip())
    return parts


def _normal(text):
    return " ".join(text.split())


DRAW = re.compile(r"(\w+)\s*=\s*'agauss\(", re.IGNORECASE)


def rewrite_draws(text, expected=DRAWS):
    """The kit's mismatch model text with each agauss draw as nominal + sigma * z; returns (text, draws).

    draws lists (parameter, nominal, sigma, scale) as the kit wrote them. Fewer or more than expected draws,
    a draw that does not parse, or an agauss left over is an error."""
    pieces, draws, position = [], [], 0
    for match in DRAW.finditer(text):
        open_at = match.end() - 1
        close_at = _call_end(text, open_at)
        line = text.count("\n", 0, match.start()) + 1
        if close_at < 0 or text[close_at:close_at + 1] != "'":
            raise ExplicitError(f"line {line}: garbled agauss draw of {match.group(1)}")
        arguments = _arguments(text[open_at + 1:close_at - 1])
        parameter = match.group(1)
        if len(arguments) != 3 or not all(arguments):
            raise ExplicitError(f"line {line}: agauss draw of {parameter} has {len(arguments)} arguments, not 3")
        nominal, sigma, scale = arguments
        if parameter not in VARIABLES:
            raise ExplicitError(f"line {line}: agauss draw of {parameter}, which has no explicit variable")
        if _normal(scale) not in SCALES:
            raise ExplicitError(f"line {line}: agauss scale {scale!r} of {parameter} is not the kit's switch")
        pieces.append(text[position:match.start()])
        pieces.append(f"{parameter}='({nominal})+({sigma})*{VARIABLES[parameter]}*({scale})'")
        draws.append((parameter, nominal, sigma, scale))
        position = close_at + 1
    pieces.append(text[position:])
    result = "".join(pieces)
    if len(draws) != expected:
        raise ExplicitError(f"{len(draws)} agauss draws found, expected {expected}")
    if re.search(r"agauss", result, re.IGNORECASE):
        raise ExplicitError("an agauss draw is left after the rewrite")
    return _declare(result), draws


USED = re.compile(r"\)\*(" + "|".join(Z_NAMES) + r")\*\(")


def _declare(text):
    """Add the z parameters, default 0, to every subcircuit of the file; a draw outside one is an error."""
    lines = text.split("\n")
    out, inside, declared = [], None, []
    for line in lines:
        fields = line.split()
        out.append(line)
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] if len(fields) > 1 else ""
            out.append("+ " + " ".join(f"{name}=0" for name in Z_NAMES))
            declared.append(inside)
        elif fields and fields[0].lower() == ".ends":
            inside = None
        elif inside is None and USED.search(line):
            raise ExplicitError(f"a draw lies outside any subcircuit: {line.strip()}")
    missing = [device for device in DEVICES if device not in declared]
    if missing:
        raise ExplicitError(f"no subcircuit {', '.join(missing)} in the mismatch model")
    return "\n".join(out)


def section_text(corner_text, model_path, section=SECTION):
    """The corner library's section, with the rewritten model included by its full path.

    ngspice looks for an include in the working folder and on the kit's sourcepath before the including file's
    folder, so a bare name would load the kit's own draws."""
    match = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(section)}[ \t]*$(.*?)^[ \t]*\.endl[ \t]+{re.escape(section)}[ \t]*$",
                      corner_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise ExplicitError(f"no section {section} in the corner library")
    body = match.group(1)
    include = re.compile(rf"^([ \t]*\.include[ \t]+){re.escape(MODEL_FILE)}[ \t]*$", re.IGNORECASE | re.MULTILINE)
    if len(include.findall(body)) != 1:
        raise ExplicitError(f"section {section} does not include {MODEL_FILE} exactly once")
    body = include.sub(lambda found: f"{found.group(1)}{Path(model_path).resolve()}", body)
    return f".LIB {section}{body}.ENDL {section}\n"


HEADER = "* Generated by fivmin (fivmin/sim/explicit.py) at run time from the kit's {name}; do not edit\n"


def write_copies(kit, build):
    """Write the rewritten model and its corner section into build/kit; returns (section path, model path)."""
    folder = Path(build).resolve() / KIT_FOLDER
    model_kit = kit.models / MODEL_FILE
    try:
        model_text = model_kit.read_text(errors="replace")
        corner_text = Path(kit.corner_lib).read_text(errors="replace")
    except FileNotFoundError as error:
        raise ExplicitError(f"kit file missing: {error.filename}") from None
    try:
        rewritten, _ = rewrite_draws(model_text)
    except ExplicitError as error:
        raise ExplicitError(f"{model_kit}: {error}") from None
    model_path = folder / MODEL_FILE
    section_path = folder / SECTION_FILE
    write_atomic(model_path, HEADER.format(name=MODEL_FILE) + rewritten)
    write_atomic(section_path, HEADER.format(name=Path(kit.corner_lib).name) + section_text(corner_text, model_path))
    return section_path, model_path


# The cell's subcircuit


def _subckt_start(lines, name):
    """Index of the line that opens subcircuit name, or None."""
    return next((number for number, line in enumerate(lines)
                 if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1] == name), None)


def devices(netlist, cell):
    """(instance, line) of every transistor of the kit's subcircuit, in netlist order; another element is an error."""
    lines = Path(netlist).read_text().splitlines()
    start = _subckt_start(lines, cell)
    if start is None:
        raise ExplicitError(f"{netlist}: no subcircuit {cell}")
    found = []
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            return found
        if fields[0].startswith("+"):
            raise ExplicitError(f"{cell}: continuation line {line.strip()!r} is not read")
        if not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in DEVICES:
            raise ExplicitError(f"{cell}: element {fields[0]} is not a transistor of {', '.join(DEVICES)}")
        found.append((fields[0], line.strip()))
    raise ExplicitError(f"{netlist}: subcircuit {cell} has no .ends")


def variable_names(netlist, cell):
    """INSTANCE:z of every variable, four a transistor."""
    return [f"{instance}:{name}" for instance, _ in devices(netlist, cell) for name in Z_NAMES]


def z_text(value):
    return f"{value:.{Z_DIGITS}g}"


def canonical(z):
    """z as the decks print it, so that a stored vector and its deck agree exactly."""
    return np.array([float(z_text(float(value))) for value in np.asarray(z, dtype=float).ravel()])


def explicit_name(cell):
    return f"{cell}_z"


def explicit_subckt(netlist, cell, z):
    """The kit's subcircuit of the cell, renamed, with each transistor given its own four z values."""
    found = devices(netlist, cell)
    z = canonical(z)
    if len(z) != 4 * len(found):
        raise ExplicitError(f"{cell} has {4 * len(found)} variables, but {len(z)} z values were given")
    lines = [f".subckt {explicit_name(cell)} {' '.join(subckt_ports(netlist, cell))}"]
    for index, (_, line) in enumerate(found):
        values = z[4 * index:4 * index + 4]
        lines.append(f"{line} " + " ".join(f"{name}={z_text(value)}" for name, value in zip(Z_NAMES, values)))
    lines.append(".ends")
    return "\n".join(lines)


def deck_z(text, cell):
    """The z values that a deck passes to the cell's transistors, in variable order."""
    lines = text.splitlines()
    name = explicit_name(cell)
    start = _subckt_start(lines, name)
    if start is None:
        raise ExplicitError(f"the deck has no subcircuit {name}")
    values = []
    for line in lines[start + 1:]:
        if line.split()[:1] == [".ends"]:
            return np.array(values)
        found = dict(re.findall(r"\b(z\w+)=(\S+)", line))
        if sorted(found) != sorted(Z_NAMES):
            raise ExplicitError(f"deck line {line.strip()!r} does not carry each of {', '.join(Z_NAMES)} once")
        try:
            values += [float(found[name]) for name in Z_NAMES]
        except ValueError:
            raise ExplicitError(f"deck line {line.strip()!r} has a z that is not a number") from None
    raise ExplicitError(f"subcircuit {name} of the deck has no .ends")


def draw(seed, size):
    """Standard normal z of one sample from NumPy's generator with this seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ExplicitError(f"seed {seed!r} is not a whole number of 0 or more")
    return canonical(np.random.default_rng(seed).standard_normal(size))
