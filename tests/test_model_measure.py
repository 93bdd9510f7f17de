"""Figures, fits and parameter files of the model bench."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("model_measure", ROOT / "benches" / "model_measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

LOG = """Note: Simulation executed from .control section
clock               =  2.006307e-08
t_wl_ns = 1.77451
t_sae_ns = 2.85064
"""


def test_figures_known_answer():
    assert measure.figures(LOG, ("t_wl_ns", "t_sae_ns")) == {"t_wl_ns": 1.77451, "t_sae_ns": 2.85064}


def test_figures_missing_name_fails():
    with pytest.raises(measure.MeasureError, match="no figure for t_out_ns"):
        measure.figures(LOG, ("t_wl_ns", "t_out_ns"))


def test_figures_failed_measure_fails():
    # ngspice keeps a failed measure's old value, so the error line must void the run
    log = LOG + "meas tran sense when v(sae)=0.9 rise=1: measure sense failed!\n"
    with pytest.raises(measure.MeasureError, match="simulation reported"):
        measure.figures(log, ("t_wl_ns",))


def test_figures_garbled_value_fails():
    with pytest.raises(measure.MeasureError, match="no figure for t_sae_ns"):
        measure.figures("t_sae_ns = \nt_wl_ns = 1.0\n", ("t_wl_ns", "t_sae_ns"))


def test_figures_twice_fails():
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.figures(LOG + "t_wl_ns = 1.8\n", ("t_wl_ns",))


def test_figures_optional_where_printed():
    assert measure.figures(LOG, ("t_wl_ns",), ("t_sae_ns", "t_out_ns")) == {"t_wl_ns": 1.77451, "t_sae_ns": 2.85064}


@pytest.mark.parametrize("line", ["t_out_ns = nan", "t_out_ns = 1e999", "t_out_ns = 0.3 ns"])
def test_figures_garbled_optional_fails(line):
    with pytest.raises(measure.MeasureError, match="t_out_ns"):
        measure.figures(LOG + line + "\n", ("t_wl_ns",), ("t_out_ns",))


def test_split_known_answer():
    # 15 uA for 0.85 ns into 25 fF is 510 mV, less 1 uA of leak for 3.3 ns, 132 mV
    assert measure.split_mv(15, 25, 0.85) == pytest.approx(510.0)
    assert measure.split_mv(15, 25, 0.85, 1.0, 3.3) == pytest.approx(378.0)
    assert measure.split_mv(150, 25, 0.85, vdd_v=1.62) == pytest.approx(1620.0)


def test_split_refuses_no_capacitance():
    with pytest.raises(measure.MeasureError):
        measure.split_mv(15, 0, 0.85)


def test_decision_slope_known_answer_and_sign():
    # t = 0.3 + 0.05 ln(400 / split): 0.3 ns at 400 mV and 0.3 + 0.05 ln 4 at 100 mV
    assert measure.decision_slope(400, 0.3, 100, 0.3 + 0.05 * math.log(4)) == pytest.approx(0.05)
    # a latch that is faster on the smaller split has a negative slope, not a positive one
    assert measure.decision_slope(400, 0.3, 100, 0.25) < 0


def test_decision_slope_swapped_splits_fail():
    with pytest.raises(measure.MeasureError):
        measure.decision_slope(100, 0.4, 400, 0.3)


def test_capacitance_known_answer():
    assert measure.capacitance_ff(36e-15, 1.8) == pytest.approx(20.0)
    with pytest.raises(measure.MeasureError):
        measure.capacitance_ff(0.0, 1.8)


def test_access_error():
    assert measure.access_error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert measure.access_error_pct(2.7, 3.0) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        measure.access_error_pct(3.0, 0.0)


def test_resolve_bisection_finds_threshold():
    calls = []

    def correct(split):
        calls.append(split)
        return split >= 7.3

    found = measure.resolve_bisection(correct, 0.0, 40.0, 8)
    assert 7.3 <= found < 7.3 + 40.0 / 2 ** 8
    assert calls[:2] == [0.0, 40.0]


def test_resolve_bisection_nothing_reads_fails():
    with pytest.raises(measure.MeasureError, match="reads no split"):
        measure.resolve_bisection(lambda split: False, 0.0, 40.0, 5)


def test_budget_parameters_read():
    values = measure.read_parameters(CASES / "model_budget.params")
    assert values["t_wl_ns"] == 2.45 and values["t_sae_ns"] == 3.3
    assert values["t_sae_ns"] + values["t_sense_ns"] + values["t_out_ns"] == pytest.approx(4.10)


def test_parameters_round_trip(tmp_path):
    values = measure.read_parameters(CASES / "model_budget.params")
    path = tmp_path / "model.params"
    measure.write_parameters(path, values, "round trip")
    assert measure.read_parameters(path) == values


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("t_out_ns      0.45", ""), "has no t_out_ns"),
    (lambda text: text.replace("c_bl_ff       25", "c_bl_ff       twenty"), "not 'name value'"),
    (lambda text: text + "t_wl_ns 2.0\n", "twice"),
    (lambda text: text + "t_hold_ns 2.0\n", "unknown parameter"),
])
def test_bad_parameter_files_fail(tmp_path, change, message):
    path = tmp_path / "bad.params"
    path.write_text(change((CASES / "model_budget.params").read_text()))
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_parameters(path)


range_spec = importlib.util.spec_from_file_location("model_range", ROOT / "benches" / "model_range.py")
model_range = importlib.util.module_from_spec(range_spec)
range_spec.loader.exec_module(model_range)


def test_range_csv_columns_and_order(tmp_path):
    rows = [{"process": "tt", "vdd": 1.62, "temp": -40.0, "access_ns": 3.4581},
            {"process": "ss", "vdd": 1.98, "temp": 125.0, "access_ns": 3.1}]
    path = tmp_path / "range.csv"
    model_range.write_csv(path, rows)
    assert path.read_text().splitlines() == ["process,vdd,temp,access_ns", "tt,1.62,-40,3.4581", "ss,1.98,125,3.1000"]


def test_range_point_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_range.subprocess, "run",
                        lambda *args, **kwargs: type("Run", (), {"stdout": "", "stderr": ""})())
    with pytest.raises(model_range.measure.MeasureError, match="left no"):
        model_range.run_process("tt", [1.62], [-40.0], 1, tmp_path)


RANGE_POINT = {"process": "ss", "vdd": 1.62, "temp": -40.0, "transistor_reads_ok": 2.0, "far_writes_ok": 2.0,
               "latch_misreads": 0.0, "model_failures": 0.0, "t_wl_ns": 2.242, "t_sae_ns": 3.142, "split_ref_mv": 1458.0,
               "t_sense_ns": 0.344, "t_out_ns": 0.298, "access_ns": 3.780, "transistor_access_ns": 3.811,
               "access_error_pct": 0.81}


def test_range_record_names_a_point_that_misread(tmp_path):
    misread = dict(RANGE_POINT, vdd=1.8, transistor_reads_ok=1.0)
    for name in ("transistor_access_ns", "access_error_pct"):
        del misread[name]
    rst, table = tmp_path / "range.rst", tmp_path / "range.csv"
    model_range.write_rst(rst, [RANGE_POINT, misread], "0123abc")
    model_range.write_csv(table, [RANGE_POINT, misread])
    text = rst.read_text()
    assert "at commit 0123abc" in text and "second" in text
    assert "At 1 of the 2 points" in text and "ss at 1.8 V and -40 C" in text
    assert "The slowest point is ss at 1.62 V" in text
    assert table.read_text().splitlines() == ["process,vdd,temp,access_ns", "ss,1.62,-40,3.7800", "ss,1.8,-40,3.7800"]


def test_range_point_folder_matches_signoff_naming(tmp_path):
    assert model_range.point_folder(tmp_path, "tt", 1.62, -40.0).name == "tt_temp_-40.0_vdd_1.62"
    assert model_range.point_folder(tmp_path, "ff", 1.8, 125.0).name == "ff_temp_125.0_vdd_1.8"


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], capture_output=True, text=True,
                         env=environment, timeout=60)
    assert run.returncode == 1
    assert "run this bench through signoff" in run.stderr
    assert "access_error_pct" not in run.stdout


def test_bench_with_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], capture_output=True, text=True,
                         env=environment, timeout=60)
    assert run.returncode == 1
    assert "is missing" in run.stderr
    assert "access_error_pct" not in run.stdout


def test_cell_leak_bounded_at_zero():
    assert measure.cell_leak_ua(0.06) == pytest.approx(0.06)
    assert measure.cell_leak_ua(-7.3e-7) == 0.0


def test_cell_leak_far_below_zero_fails():
    with pytest.raises(measure.MeasureError):
        measure.cell_leak_ua(-0.002)
