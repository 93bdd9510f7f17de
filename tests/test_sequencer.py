"""Sequencer testbench in Icarus, on the RTL and on the synthesised netlist."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def figures(log):
    found = dict(re.findall(r"^(\w+) = (\d+)$", log, re.MULTILINE))
    for name in ("cycles", "checks", "failures", "reset_unknown"):
        assert name in found, f"the testbench printed no {name}"
    return {name: int(value) for name, value in found.items()}


@pytest.mark.parametrize("design", ["rtl", "gates"])
def test_sequencer_bench(design):
    if design == "gates":
        assert (ROOT / "build" / "sequencer.v").exists(), "build/sequencer.v is missing (make build/sequencer.spice)"
    run = subprocess.run(["scripts/test_sequencer.sh", design], cwd=ROOT, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    result = figures(run.stdout)
    assert result["checks"] > 1000
    assert result["failures"] == 0, run.stdout
    assert result["reset_unknown"] == 0, run.stdout
