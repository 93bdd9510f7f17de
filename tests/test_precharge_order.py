"""The read deck's sense-enable-to-precharge measure on edges placed at known times, and its threshold probes."""

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "benches" / "gen_benches.py")
gen_benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_benches)

VDD = 1.8
SAE_OFF = 0.6
PRE_ON = 1.2
RAMP = 0.2
CYCLES = (0, 2, 4, 5)


def falling(start, level):
    """Time at which a ramp from VDD to 0 starting at start (ns) passes level."""
    return start + RAMP * (VDD - level) / VDD


def pulse_source(falls, rise_offset, missing=None):
    """High from rise_offset into each cycle, then a ramp down starting at that cycle's fall time."""
    points = [(0.0, 0.0)]
    for cycle in CYCLES:
        start = gen_benches.edge(cycle)
        points += [(start + rise_offset, 0.0), (start + rise_offset + 0.1, VDD)]
        if cycle != missing:
            points += [(start + falls[cycle], VDD), (start + falls[cycle] + RAMP, 0.0)]
    return "PWL(" + " ".join(f"{time:.4f}n {value:g}" for time, value in points) + ")"


def run_deck(folder, sae_falls, pre_falls, missing=None):
    lines = ["* precharge order measure test", f"Vsae sae 0 {pulse_source(sae_falls, 2.5)}",
             f"Vpre pre_n 0 {pulse_source(pre_falls, 0.1, missing)}",
             f"Vprobe_n probe_n 0 {SAE_OFF}", f"Vprobe_p probe_p 0 {PRE_ON}",
             "Rsae sae 0 1k", "Rpre pre_n 0 1k",
             ".control", "set num_threads=1", "tran 10p 80n",
             *gen_benches.precharge_order_checks(CYCLES, sae="sae", pre_n="pre_n"), ".endc", ".end", ""]
    (folder / "order.sp").write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", "order.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    values = [float(value) for value in re.findall(r"^sae_to_precharge_ns = (\S+)", output, re.MULTILINE)]
    return values, output


def margins(sae_falls, pre_falls):
    return [falling(pre_falls[cycle], PRE_ON) - falling(sae_falls[cycle], SAE_OFF) for cycle in CYCLES]


@pytest.mark.kit
def test_least_margin_over_the_reads(tmp_path):
    sae_falls = {0: 5.00, 2: 5.05, 4: 5.02, 5: 5.10}
    pre_falls = {0: 5.30, 2: 5.17, 4: 5.25, 5: 5.40}
    values, output = run_deck(tmp_path, sae_falls, pre_falls)
    expected = min(margins(sae_falls, pre_falls))
    assert expected == pytest.approx(0.0533, abs=1e-3)
    assert values == pytest.approx([expected], abs=0.002), output[-3000:]


@pytest.mark.kit
def test_precharge_first_is_negative(tmp_path):
    sae_falls = {0: 5.00, 2: 5.00, 4: 5.30, 5: 5.00}
    pre_falls = {0: 5.30, 2: 5.30, 4: 5.10, 5: 5.30}
    values, output = run_deck(tmp_path, sae_falls, pre_falls)
    expected = min(margins(sae_falls, pre_falls))
    assert expected == pytest.approx(-0.2667, abs=1e-3)
    assert values == pytest.approx([expected], abs=0.002), output[-3000:]


@pytest.mark.kit
def test_missing_precharge_edge_is_reported(tmp_path):
    # pre_n stays high after the last read; ngspice goes on past the failed measure, so the
    # failure line is what voids the run.
    last = CYCLES[-1]
    falls = {cycle: 5.0 for cycle in CYCLES}
    values, output = run_deck(tmp_path, falls, {cycle: 5.2 for cycle in CYCLES}, missing=last)
    assert re.search(rf"meas tran pre_on{last} .*failed", output), output[-3000:]


@pytest.mark.kit
def test_threshold_probes_at_tt(tmp_path):
    """The probes give the kit's constant-current thresholds of the tail and a pull-up at tt, 27 C."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = ["* threshold probes", f".lib {library} tt", ".temp 27", f"Vdd vdd 0 {VDD}", "Vss vss 0 0",
             gen_benches.threshold_probes(), ".control", "set num_threads=1", "op",
             "print v(probe_n) v(probe_p)", ".endc", ".end", ""]
    (tmp_path / "probes.sp").write_text("\n".join(lines))
    run = subprocess.run(["ngspice", "-b", "probes.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    found = dict(re.findall(r"^v\((probe_[np])\) = (\S+)", output, re.MULTILINE))
    assert set(found) == {"probe_n", "probe_p"}, output[-3000:]
    assert float(found["probe_n"]) == pytest.approx(0.623, abs=0.005)
    assert VDD - float(found["probe_p"]) == pytest.approx(0.659, abs=0.005)
