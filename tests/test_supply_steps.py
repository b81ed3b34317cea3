# Supply step probe tests
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "scripts" / "supply_steps.py"


@pytest.fixture(scope="module")
def probe():
    spec = importlib.util.spec_from_file_location("supply_steps", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ratio_takes_the_slower_edge(probe):
    rows = [(0.50, 1e-9, 7e-9, 8e-9), (0.45, 2e-9, 20e-9, 16e-9), (0.40, 4e-9, 44e-9, 60e-9)]
    assert probe.step_ratios(rows) == [None, pytest.approx(20 / 8), pytest.approx(60 / 20)]


@pytest.mark.parametrize("order", [(7e-9, 8e-9), (8e-9, 7e-9)])
def test_ratio_in_either_edge_order(probe, order):
    rows = [(0.50, 1e-9, *order), (0.45, 2e-9, 16e-9, 16e-9)]
    assert probe.step_ratios(rows)[1] == pytest.approx(2.0)


@pytest.mark.parametrize("bad", [None, 0.0, -1e-9])
def test_ratio_refuses_a_missing_or_bad_delay(probe, bad):
    with pytest.raises(ValueError):
        probe.step_ratios([(0.50, 1e-9, 7e-9, 8e-9), (0.45, 2e-9, bad, 16e-9)])
