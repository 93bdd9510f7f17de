"""The model bench's reporting on written logs: design outcomes are figures, tool failures stop it."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# Logs of the bench's runs at ss under the word-line pull-up fault, with read_right.log from tt
# without it, each cut short in its operating point
CASES = ROOT / "tests" / "cases" / "model_bench"
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

# the written latch reads every split from this one up
RESOLVES_MV = 7.5


class CannedRunner(model_bench.Runner):
    """The bench's own runner with each tool's output read from tests/cases/model_bench."""

    def __init__(self, folder, **changes):
        super().__init__(folder)
        self.logs = {"loads": "loads.log", "control": "control.log", "write": "write.log", "sense": "sense_high.log",
                     "sense_low": "sense_low.log", "read": "read_misread.log", "model": "model.log"}
        self.codes = {}
        for key, change in changes.items():
            if isinstance(change, int):
                self.codes[key] = change
            else:
                self.logs[key] = change
        self.decks = []

    def text(self, key):
        log = self.logs[key]
        return log(CASES) if callable(log) else (CASES / log).read_text()

    def ngspice(self, deck):
        name = deck.stem
        self.decks.append(name)
        if name.startswith("resolve_"):
            split = float(re.fullmatch(r"resolve_([\d.]+)mV", name).group(1))
            return 0, (CASES / ("resolve_read.log" if split >= RESOLVES_MV else "resolve_misread.log")).read_text()
        key = "sense_low" if name == "sense_20mV" else "sense" if name.startswith("sense_") else name
        return self.codes.get(key, 0), self.text(key)

    def icarus(self, params):
        return self.codes.get("model", 0), self.text("model"), ""


def changed(name, old, new):
    """A case log with one line changed."""
    def edit(folder):
        text = (folder / name).read_text()
        assert old in text
        return text.replace(old, new)
    return edit


def bench(tmp_path, capsys, **changes):
    runner = CannedRunner(tmp_path, **changes)
    code = model_bench.report(runner, "header.spice", "cells.spice", "ss")
    output = capsys.readouterr()
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output.out, re.M)}
    return code, printed, output.err, runner


def test_transistor_misread_is_a_figure(tmp_path, capsys):
    # dout7 stays low through the first read, so only the partner's 0 is right
    code, printed, errors, runner = bench(tmp_path, capsys)
    assert code == 0, errors
    assert printed["transistor_reads_ok"] == 1
    assert printed["t_wl_ns"] == pytest.approx(2.96778)
    assert printed["t_sae_ns"] == pytest.approx(3.13389)
    for name in model_bench.measure.PARAMETERS + ("far_writes_ok", "latch_misreads", "model_failures", "access_ns"):
        assert name in printed
    assert "transistor_access_ns" not in printed and "access_error_pct" not in printed
    assert "transistor_access_rise_ns" not in printed
    assert (tmp_path / "model.params").is_file() and "read" in runner.decks


def test_read_deck_measures_edges_only_where_they_took_place(tmp_path, capsys):
    bench(tmp_path, capsys)
    control = (tmp_path / "read.sp").read_text().split(".control", 1)[1]
    assert "meas tran level1 find v(dout7) at=29.500n" in control
    assert "meas tran level0 find v(dout7) at=39.500n" in control
    assert re.search(r"if read1_ok > 0\nmeas tran valid1 .*\n.*\n.*\nend", control)
    assert re.search(r"if both_ok > 0\nmeas tran valid0 ", control)
    assert "tran 100p 40.0n" in control


@pytest.mark.parametrize("rise, fall", [("3.31218", "3.27159"), ("3.27159", "3.31218")])
def test_transistor_access_is_the_later_edge(tmp_path, capsys, rise, fall):
    def both_right(folder):
        text = (folder / "read_right.log").read_text()
        text = re.sub(r"^transistor_access_rise_ns = .*$", f"transistor_access_rise_ns = {rise}", text, flags=re.M)
        return re.sub(r"^transistor_access_fall_ns = .*$", f"transistor_access_fall_ns = {fall}", text, flags=re.M)

    code, printed, errors, _ = bench(tmp_path, capsys, read=both_right)
    assert code == 0, errors
    assert printed["transistor_reads_ok"] == 2
    assert printed["transistor_access_ns"] == pytest.approx(3.31218)
    # the model's 3.78 ns against 3.31218 ns
    assert printed["access_error_pct"] == pytest.approx(100 * (3.78 - 3.31218) / 3.31218, rel=1e-3)


def test_latch_misread_leaves_the_model_unrun(tmp_path, capsys):
    code, printed, errors, runner = bench(tmp_path, capsys, sense=changed("sense_high.log", "read_ok = 1", "read_ok = 0"))
    assert code == 0, errors
    assert printed["latch_misreads"] == 1
    assert "t_sense_ns" not in printed and "tau_sense_ns" not in printed
    assert "model_failures" not in printed and not (tmp_path / "model.params").exists()
    assert printed["t_wl_ns"] == pytest.approx(2.96778)
    assert printed["transistor_reads_ok"] == 1


def test_working_split_too_small_for_the_fit(tmp_path, capsys):
    # sense enable 10 ps after the word line: 94.6 uA for 0.01 ns into 37.7 fF is 25 mV
    code, printed, errors, runner = bench(tmp_path, capsys,
                                          control=changed("control.log", "t_sae_ns = 3.13389", "t_sae_ns = 2.97778"))
    assert code == 0, errors
    assert printed["split_ref_mv"] < 2 * model_bench.SPLIT_LOW_MV
    assert not any(deck.startswith("sense_") for deck in runner.decks)
    assert "t_sense_ns" not in printed and "model_failures" not in printed
    assert printed["latch_misreads"] == 0 and "v_resolve_mv" in printed


def test_far_write_that_did_not_land(tmp_path, capsys):
    def one_write(folder):
        text = (folder / "write.log").read_text().replace("far_writes_ok = 2", "far_writes_ok = 1")
        return re.sub(r"^write0_ns = .*\n", "", text, flags=re.M)

    code, printed, errors, _ = bench(tmp_path, capsys, write=one_write)
    assert code == 0, errors
    assert printed["far_writes_ok"] == 1
    assert "t_write_ns" not in printed and "model_failures" not in printed


@pytest.mark.parametrize("changes, message", [
    ({"read": changed("read_misread.log", "transistor_reads_ok = 1",
                      "doAnalyses: TRAN:  Timestep too small; time = 2.31e-08, timestep = 1.25e-19\n"
                      "transistor_reads_ok = 1")}, "Timestep too small"),
    ({"control": changed("control.log", "t_wl_ns = 2.96778", "Error: singular matrix:  check node xseq.clk_b\n"
                         "t_wl_ns = 2.96778")}, "singular matrix"),
    ({"read": 1}, "ngspice exited with 1"),
    ({"model": changed("model.log", "model_tb.sv:103: $finish called", "model_tb.sv:103: $stop called")},
     "the model run stopped"),
    ({"model": 1}, "the model run stopped"),
    ({"read": changed("read_misread.log", "transistor_reads_ok = 1", "transistor_reads_ok = one")},
     "no figure for transistor_reads_ok"),
    ({"read": changed("read_misread.log", "transistor_reads_ok = 1", "transistor_reads_ok = 2")},
     "printed no transistor_access_rise_ns"),
])
def test_tool_failure_stops_the_bench(tmp_path, capsys, changes, message):
    code, printed, errors, _ = bench(tmp_path, capsys, **changes)
    assert code == 1
    assert message in errors
    assert not printed


def test_failed_measure_in_a_log_stops_the_bench(tmp_path, capsys):
    failed = changed("read_misread.log", "transistor_reads_ok = 1",
                     "meas tran valid1 when v(dout7)=half rise=1 td=20.000n: measure valid1 failed!\n"
                     "transistor_reads_ok = 1")
    code, _, errors, _ = bench(tmp_path, capsys, read=failed)
    assert code == 1 and "simulation reported" in errors
