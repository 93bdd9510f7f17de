"""The offset bench's bisection on a sense amplifier with a known input shift."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_offset(folder, shift_mv=None):
    """benches/sa_offset.sp at tt on the schematic, with a DC source of shift_mv in series with dl."""
    deck = (ROOT / "benches" / "sa_offset.sp").read_text()
    deck = deck.replace(".include ../cells/", f".include {ROOT}/cells/")
    if shift_mv is not None:
        deck = deck.replace("Xmux bl blb dl dlb", "Xmux bl blb dl_mux dlb")
        deck = deck.replace("Xdut dl dlb", f"Vshift dl_mux dl {shift_mv / 1000}\nXdut dl dlb")
    title, body = deck.split("\n", 1)
    header = [title, f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
              f".include {ROOT}/build/kitcells.spice", f".include {ROOT}/cells/sense_amp.spice",
              ".param vdd=1.8", ".temp 27"]
    (folder / "offset.sp").write_text("\n".join(header) + "\n" + body)
    run = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    found = re.findall(r"^offset_mv = (\S+)", output, re.MULTILINE)
    return (float(found[0]) if found else None), output


@pytest.mark.kit
def test_series_shift_moves_the_offset_by_itself(tmp_path):
    # dl loses 10 mV on its way to the latch, so the data lines must start 10 mV further apart
    base, output = run_offset(tmp_path)
    assert base is not None, output[-3000:]
    assert abs(base) < 2, output[-3000:]
    shifted, output = run_offset(tmp_path, 10.0)
    assert shifted - base == pytest.approx(10.0, abs=0.3), output[-3000:]


@pytest.mark.kit
def test_offset_outside_the_search_range_prints_nothing(tmp_path):
    offset, output = run_offset(tmp_path, 120.0)
    assert offset is None, output[-3000:]
    assert "no 1 read" in output, output[-3000:]
