"""Logic testbench in Icarus, on the model with the sequencer RTL and with the routed gate netlist."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def figures(log):
    found = dict(re.findall(r"^(\w+) = (\d+)$", log, re.MULTILINE))
    for name in ("cycles", "checks", "reads_checked", "idle_checked", "dropped_checked", "failures", "reset_unknown"):
        assert name in found, f"the testbench printed no {name}"
    return {name: int(value) for name, value in found.items()}


@pytest.mark.parametrize("design", ["rtl", "gates"])
def test_logic_bench(design, tmp_path):
    command = ["benches/logic.sh", design]
    if design == "gates":
        # the routed netlist of flow/run.sh, as make copies it out of build/flow
        routed = ROOT / "build" / "routed" / "sequencer.v"
        assert routed.exists(), f"{routed} is missing (make)"
        command.append(str(routed))
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    result = figures(run.stdout)
    assert result["checks"] > 100000
    assert result["reads_checked"] == 208
    assert result["idle_checked"] == 105
    assert result["dropped_checked"] == 17
    assert result["failures"] == 0, run.stdout
    assert result["reset_unknown"] == 0, run.stdout
