"""The read deck's access-time measures on dout edges placed at known times."""

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "benches" / "gen_benches.py")
gen_benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_benches)

VDD = 1.8
EDGE = 0.1
MEASURED = gen_benches.READ_MEASURED


def dout_source(bit, delays, missing=None):
    """dout starts high, then falls, rises and falls again, each edge at its cycle's clk plus the delay."""
    points = [(0.0, VDD)]
    level = VDD
    for cycle, direction in MEASURED:
        if (cycle, bit) == missing:
            continue
        target = 0.0 if direction == "fall" else VDD
        start = gen_benches.edge(cycle) + delays[cycle][bit] - EDGE / 2
        points += [(start, level), (start + EDGE, target)]
        level = target
    return "PWL(" + " ".join(f"{time:.4f}n {value:g}" for time, value in points) + ")"


def run_deck(folder, delays, missing=None):
    lines = ["* access measure test", f"Vdd vdd 0 {VDD}",
             f"Vclk clk 0 PULSE(0 {VDD} {10 - EDGE / 2:.3f}n {EDGE}n {EDGE}n {5 - EDGE}n 10n)"]
    for bit in range(gen_benches.BITS):
        lines.append(f"Vdout{bit} dout{bit} 0 {dout_source(bit, delays, missing)}")
        lines.append(f"R{bit} dout{bit} 0 1k")
    lines += [".control", "set num_threads=1", "tran 10p 100n", *gen_benches.access_checks(MEASURED),
              ".endc", ".end", ""]
    (folder / "access.sp").write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", "access.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    values = [float(value) for value in re.findall(r"^access_ns = (\S+)", output, re.MULTILINE)]
    return values, output


def spread(order):
    """Per-bit delays in ns, the slowest bit first or last."""
    bits = range(gen_benches.BITS)
    return {cycle: {bit: base + 0.01 * (bit if order == "last" else 7 - bit) for bit in bits}
            for (cycle, _), base in zip(MEASURED, (3.00, 3.13, 2.88))}


@pytest.mark.kit
@pytest.mark.parametrize("order", ["last", "first"])
def test_slowest_bit_sets_the_access(tmp_path, order):
    values, output = run_deck(tmp_path, spread(order))
    assert values == pytest.approx([3.07, 3.20, 2.95], abs=0.002), output[-3000:]


@pytest.mark.kit
def test_missing_edge_is_reported(tmp_path):
    # ngspice goes on past a failed measure, so the failure line is what voids the run.
    second = MEASURED[1][0]
    values, output = run_deck(tmp_path, spread("last"), missing=(second, 7))
    assert re.search(rf"meas tran d{second}b7 .*failed", output), output[-3000:]
    assert values[0] == pytest.approx(3.07, abs=0.002)
