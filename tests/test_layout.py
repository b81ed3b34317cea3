# Package layout by stage
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "fivmin"
SCRIPTS = PACKAGE.parent / "scripts"
# Stages in flow order; a module may import only from its own stage or an earlier one
STAGES = {"sim": 0, "liberty": 1, "montecarlo": 2, "vddmin": 3, "report": 4, "cli": 4}
# Tables that import nothing of fivmin, so that every stage may read them
LEAVES = {"__init__", "cells", "pending"}
TOP = {"__init__.py", "cells.py", "pending.py", "report.py", "cli.py"}


class LayoutError(Exception):
    pass


def stage_of(parts):
    """Stage of a module given as its parts below fivmin; None for a leaf table."""
    head = parts[0] if parts else "__init__"
    if head in LEAVES and len(parts) <= 1:
        return None
    if head not in STAGES:
        raise LayoutError(f"fivmin.{'.'.join(parts)} belongs to no stage")
    return STAGES[head]


def from_base(node, here, path):
    """Module parts below fivmin that a from-import reads from, or None for another package; here is the
    importing module's package below fivmin, None outside it."""
    if node.level:
        if here is None or node.level - 1 > len(here):
            raise LayoutError(f"{path}:{node.lineno}: relative import above the package")
        return here[:len(here) - (node.level - 1)] + (node.module.split(".") if node.module else [])
    if node.module and node.module.split(".")[0] == "fivmin":
        return node.module.split(".")[1:]
    return None


def parse(path):
    try:
        return ast.parse(path.read_text(), filename=str(path))
    except SyntaxError as error:
        raise LayoutError(f"{path}: {error}") from error


def imported(path, root):
    """Module parts below fivmin of every fivmin import in the file at path."""
    tree = parse(path)
    here = list(path.relative_to(root).with_suffix("").parts)[:-1]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            bases = [alias.name.split(".") for alias in node.names if alias.name.split(".")[0] == "fivmin"]
            found += [base[1:] for base in bases]
        elif isinstance(node, ast.ImportFrom):
            base = from_base(node, here, path)
            if base is None:
                continue
            # Take names from a package as its modules
            if (root.joinpath(*base) / "__init__.py").exists() or not base:
                found += [base + [alias.name] for alias in node.names]
            else:
                found.append(base)
    return found


def back_imports(root):
    """Every import that runs from an earlier stage to a later one, or from a leaf table to a stage."""
    wrong = []
    for path in sorted(root.rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__" and len(parts) > 1:
            parts = parts[:-1]
        own = stage_of(parts)
        for target in imported(path, root):
            if target == ["__version__"]:
                continue
            other = stage_of(target)
            if other is None:
                continue
            if own is None or other > own:
                wrong.append(f"{path.relative_to(root)} imports fivmin.{'.'.join(target)}")
    return wrong


def private(name):
    return name.startswith("_") and not (name.startswith("__") and name.endswith("__"))


def module_parts(base, name, root):
    """Parts of base.name when that is a module or package of fivmin, else None."""
    parts = base + [name]
    if root.joinpath(*parts).with_suffix(".py").exists() or (root.joinpath(*parts) / "__init__.py").exists():
        return parts
    return None


def private_uses(path, root):
    """Every underscored name of another fivmin module that the file at path imports or reads."""
    tree = parse(path)
    inside = root in path.parents
    here = list(path.relative_to(root).with_suffix("").parts)[:-1] if inside else None
    where = path.relative_to(root) if inside else path.name
    modules, found = {}, []

    # Bind names to modules
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] != "fivmin":
                    continue
                if alias.asname:
                    modules[alias.asname] = parts[1:]
                else:
                    modules["fivmin"] = []
        elif isinstance(node, ast.ImportFrom):
            base = from_base(node, here, path)
            if base is None:
                continue
            for alias in node.names:
                parts = module_parts(base, alias.name, root)
                if parts is not None:
                    modules[alias.asname or alias.name] = parts
                elif private(alias.name):
                    found.append(f"{where}:{node.lineno} imports fivmin.{'.'.join(base)}.{alias.name}")

    # Read names through those modules
    for node in ast.walk(tree):
        if not isinstance(node, ast.Attribute):
            continue
        chain, value = [node.attr], node.value
        while isinstance(value, ast.Attribute):
            chain.insert(0, value.attr)
            value = value.value
        if not isinstance(value, ast.Name) or value.id not in modules:
            continue
        parts = list(modules[value.id])
        for name in chain:
            if private(name):
                found.append(f"{where}:{node.lineno} reads fivmin.{'.'.join(parts + [name])}")
                break
            deeper = module_parts(parts, name, root)
            if deeper is None:
                break
            parts = deeper
    return sorted(set(found))


def private_names(root, others=()):
    """Every use of another module's underscored name in the package at root and in the files of others."""
    paths = sorted(root.rglob("*.py")) + sorted(path for folder in others for path in folder.glob("*.py"))
    return [use for path in paths for use in private_uses(path, root)]


def write_tree(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


GOOD = {
    "__init__.py": "", "cells.py": "", "pending.py": "",
    "sim/__init__.py": "", "sim/deck.py": "from ..cells import RISE\n",
    "liberty/__init__.py": "", "liberty/writer.py": "from .. import __version__\nfrom ..sim import deck\n",
    "montecarlo/__init__.py": "", "montecarlo/distributions.py": "from ..liberty import writer\n",
    "vddmin/__init__.py": "", "vddmin/estimates.py": "from fivmin.montecarlo.distributions import FOOTER\n",
    "report.py": "from .vddmin import estimates\n", "cli.py": "from . import report\n",
}


def test_package_tree():
    print("top of fivmin/ and import order of every module")
    assert {path.name for path in PACKAGE.glob("*.py")} == TOP
    assert {path.name for path in PACKAGE.iterdir() if path.is_dir() and path.name != "__pycache__"} == {
        "sim", "liberty", "montecarlo", "vddmin"}
    assert back_imports(PACKAGE) == []


def test_ordered_tree_passes(tmp_path):
    assert back_imports(write_tree(tmp_path, GOOD)) == []


@pytest.mark.parametrize("name, text, expected", [
    ("sim/deck.py", "from ..liberty import writer\n", "sim/deck.py imports fivmin.liberty.writer"),
    ("liberty/writer.py", "from ..montecarlo.distributions import FOOTER\n",
     "liberty/writer.py imports fivmin.montecarlo.distributions"),
    ("montecarlo/distributions.py", "import fivmin.vddmin.estimates\n",
     "montecarlo/distributions.py imports fivmin.vddmin.estimates"),
    ("vddmin/estimates.py", "def late():\n    from .. import report\n", "vddmin/estimates.py imports fivmin.report"),
    ("cells.py", "from .sim import deck\n", "cells.py imports fivmin.sim.deck"),
])
def test_back_import_is_found(tmp_path, name, text, expected):
    print(f"back import in {name}")
    assert back_imports(write_tree(tmp_path, {**GOOD, name: text})) == [expected]


def test_same_stage_and_earlier_in_both_orders(tmp_path):
    files = {**GOOD, "liberty/survey.py": "from . import writer\nfrom ..sim import deck\n",
             "sim/jobs.py": "from . import deck\n"}
    assert back_imports(write_tree(tmp_path, files)) == []


@pytest.mark.parametrize("name, text", [
    ("sim/deck.py", "from .. import extra\n"),
    ("sim/deck.py", "from ... import outside\n"),
    ("sim/deck.py", "from ..sim import (\n"),
])
def test_unknown_or_garbled_module_fails(tmp_path, name, text):
    with pytest.raises(LayoutError):
        back_imports(write_tree(tmp_path, {**GOOD, name: text}))


# --------------------------------------------------------------------------
# Underscored names stay in their module


def test_no_private_name_across_modules():
    print("underscored names used outside their module, in fivmin/ and scripts/")
    assert private_names(PACKAGE, [SCRIPTS]) == []


def test_public_names_and_own_private_names_pass(tmp_path):
    files = {**GOOD, "montecarlo/distributions.py": "def _cell(x):\n    return x\n\ndef write_csv(x):\n    return _cell(x)\n",
             "vddmin/estimates.py": "from ..montecarlo.distributions import write_csv\nfrom .. import __version__\n"}
    assert private_names(write_tree(tmp_path, files)) == []


@pytest.mark.parametrize("name, text, expected", [
    ("vddmin/deep.py", "from ..montecarlo.distributions import FOOTER, _write_csv\n",
     "vddmin/deep.py:1 imports fivmin.montecarlo.distributions._write_csv"),
    ("vddmin/deep.py", "from . import estimates\n\nkey = estimates._key(0.5)\n",
     "vddmin/deep.py:3 reads fivmin.vddmin.estimates._key"),
    ("report.py", "import fivmin.vddmin.estimates as found\nkey = found._key\n",
     "report.py:2 reads fivmin.vddmin.estimates._key"),
    ("report.py", "import fivmin.vddmin.estimates\nkey = fivmin.vddmin.estimates._key\n",
     "report.py:2 reads fivmin.vddmin.estimates._key"),
    ("cli.py", "from .vddmin import estimates as found\n\ndef late():\n    return found._stored(1.0)\n",
     "cli.py:4 reads fivmin.vddmin.estimates._stored"),
])
def test_private_name_across_modules_is_found(tmp_path, name, text, expected):
    print(f"private name in {name}")
    files = {**GOOD, "vddmin/estimates.py": "def _key(x):\n    return x\n", name: text}
    assert private_names(write_tree(tmp_path, files)) == [expected]


def test_private_name_in_a_script_is_found(tmp_path):
    root = write_tree(tmp_path / "fivmin", {**GOOD, "cli.py": "def _supply(x):\n    return x\n"})
    scripts = write_tree(tmp_path / "scripts", {"probe.py": "from fivmin.cli import _supply\n"})
    assert private_names(root, [scripts]) == ["probe.py:1 imports fivmin.cli._supply"]


@pytest.mark.parametrize("name, text", [
    ("vddmin/deep.py", "from . import (\n"),
    ("vddmin/deep.py", "from .... import outside\n"),
])
def test_garbled_file_fails_the_private_name_check(tmp_path, name, text):
    with pytest.raises(LayoutError):
        private_names(write_tree(tmp_path, {**GOOD, name: text}))


def test_relative_import_in_a_script_fails(tmp_path):
    root = write_tree(tmp_path / "fivmin", GOOD)
    scripts = write_tree(tmp_path / "scripts", {"probe.py": "from .cli import main\n"})
    with pytest.raises(LayoutError, match="above the package"):
        private_names(root, [scripts])
