"""The real-number model in Icarus on the budget parameters and on failing ones."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUDGET = ROOT / "tests" / "cases" / "model_budget.params"


def compile_model(folder, sequencer):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    assert (kit / "sky130_fd_sc_hd.v").is_file(), "the kit's Verilog models are missing (PDK_ROOT)"
    assert sequencer.is_file(), f"{sequencer} is missing"
    binary = folder / "model.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(binary),
                          str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v"), str(sequencer),
                          str(ROOT / "model" / "nunvex_model.sv"), str(ROOT / "model" / "model_tb.sv")],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return binary


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), ROOT / "rtl" / "sequencer.sv")


def run(binary, params):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], capture_output=True, text=True,
                            timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-\d.]+)$", result.stdout, re.M)}
    return result, figures


def changed(tmp_path, **values):
    text = BUDGET.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^{name}\s+\S+", f"{name} {value}", text, flags=re.M)
        assert count == 1
    path = tmp_path / "changed.params"
    path.write_text(text)
    return path


def test_budget_access_and_split(model):
    result, figures = run(model, BUDGET)
    assert result.returncode == 0
    assert figures["failures"] == 0
    # access is t_sae + t_sense + t_out, both edges
    assert figures["access_rise_ns"] == pytest.approx(4.10, abs=0.002)
    assert figures["access_fall_ns"] == pytest.approx(4.10, abs=0.002)
    # 15 uA for 0.85 ns into 25 fF, less 15 cells of 0.0667 uA for the 3.3 ns since the clock edge
    assert figures["split_mv"] == pytest.approx(510 - 15 * 0.0667 * 3.3 / 25 * 1000, abs=0.5)


def test_decision_grows_as_split_shrinks(model, tmp_path):
    # the split is 377.9 mV, so a 0.1 ns slope adds 0.1 ln(510 / 377.9)
    result, figures = run(model, changed(tmp_path, tau_sense_ns=0.1))
    assert figures["access_ns"] == pytest.approx(4.10 + 0.1 * 0.2998, abs=0.002)


def test_small_split_reads_unknown(model, tmp_path):
    result, figures = run(model, changed(tmp_path, i_read_ua=2))
    assert figures["failures"] > 0
    assert "read fails" in result.stdout
    assert figures["split_mv"] < 128


def test_short_write_pulse_does_not_write(model, tmp_path):
    # the write pulse ends at 3.75 ns, the word line opens at 2.45 ns, so 1.4 ns never crosses
    result, figures = run(model, changed(tmp_path, t_write_ns=1.4))
    assert "ended before the cell crossed" in result.stdout
    assert figures["failures"] > 0


def test_sense_enable_before_its_edge_stops_the_model(model, tmp_path):
    # t_sae is counted from the 2.5 ns phase_clk edge, so a smaller one cannot be placed
    result, figures = run(model, changed(tmp_path, t_sae_ns=2.4))
    assert "must lie after their phase_clk edges" in result.stdout + result.stderr
    assert "access_ns" not in figures


def test_split_below_the_fit_reads_unknown(model, tmp_path):
    # the budget split is 378 mV, so a decision fitted only down to 500 mV must not be used
    result, figures = run(model, changed(tmp_path, split_low_mv=500))
    assert "below the 500.0 mV" in result.stdout
    assert figures.get("failures", 0) > 0


@pytest.mark.parametrize("change, message", [
    ({"t_out_ns": None}, "has no t_out_ns"),
    ({"c_bl_ff": "twenty"}, "is not 'name value'"),
])
def test_bad_parameters_stop_the_model(model, tmp_path, change, message):
    text = BUDGET.read_text()
    for name, value in change.items():
        replacement = "" if value is None else f"{name} {value}"
        text = re.sub(rf"^{name}\s+.*$", replacement, text, flags=re.M)
    path = tmp_path / "bad.params"
    path.write_text(text)
    result, figures = run(model, path)
    assert message in result.stdout + result.stderr
    assert "access_ns" not in figures


def test_missing_parameter_file_stops_the_model(model, tmp_path):
    result, figures = run(model, tmp_path / "absent.params")
    assert "cannot open" in result.stdout + result.stderr
    assert "access_ns" not in figures


def test_model_on_the_routed_sequencer(tmp_path):
    binary = compile_model(tmp_path, ROOT / "build" / "routed" / "sequencer.v")
    result, figures = run(binary, BUDGET)
    assert figures["failures"] == 0
    assert figures["access_ns"] == pytest.approx(4.10, abs=0.002)
