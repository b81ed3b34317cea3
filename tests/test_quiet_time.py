# Quiet-time probe tests
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "scripts" / "quiet_time.py"


@pytest.fixture(scope="module")
def probe():
    spec = importlib.util.spec_from_file_location("quiet_time", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("argv, message", [
    (["--cell", "nokit_cell"], "unknown cell"),
    (["--cell", "sg13g2_slgcp_1", "--table", "D/hold_rising/rise_constraint"], "has no constraint table"),
    (["--vary", "high"], "does not return"),
    (["--cell", "sg13g2_slgcp_1", "--table", "GATE/hold_rising/rise_constraint", "--vary", "high", "--gap", "0"],
     "must be positive"),
])
def test_probe_refuses_bad_arguments(probe, capsys, tmp_path, argv, message):
    print(f"quiet_time.py {' '.join(argv)}: refused with '{message}'", flush=True)
    with pytest.raises(SystemExit) as stop:
        probe.main(argv + ["--build", str(tmp_path / "probe")])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
