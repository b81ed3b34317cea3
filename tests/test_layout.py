# Package layout by stage
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "fivmin"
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


def imported(path, root):
    """Module parts below fivmin of every fivmin import in the file at path."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except SyntaxError as error:
        raise LayoutError(f"{path}: {error}") from error
    here = list(path.relative_to(root).with_suffix("").parts)[:-1]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            bases = [alias.name.split(".") for alias in node.names if alias.name.split(".")[0] == "fivmin"]
            found += [base[1:] for base in bases]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level - 1 > len(here):
                    raise LayoutError(f"{path}:{node.lineno}: relative import above the package")
                base = here[:len(here) - (node.level - 1)] + (node.module.split(".") if node.module else [])
            elif node.module and node.module.split(".")[0] == "fivmin":
                base = node.module.split(".")[1:]
            else:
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
