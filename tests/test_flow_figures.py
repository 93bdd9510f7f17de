"""Figures of the sequencer's OpenROAD flow, read from known logs in tests/cases/flow."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_known_logs():
    result = run(CASES / "timing_slow.log", CASES / "timing_fast.log", CASES / "route_drc_clean.rpt",
                 CASES / "route.log")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(-0.529)
    assert values["hold_slack_ns"] == pytest.approx(0.0282)
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.529)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0282)
    assert values["route_violations"] == 0
    assert values["setup_failing_slow"] == 39
    assert values["setup_tns_slow_ns"] == pytest.approx(-3.97)
    assert values["hold_failing_fast"] == 2
    assert values["hold_tns_fast_ns"] == pytest.approx(-0.021)
    assert values["setup_failing_fast"] == 0


def test_missing_count(tmp_path):
    # a log without its failing-endpoint count must not pass
    slow = tmp_path / "slow.log"
    slow.write_text((CASES / "timing_slow.log").read_text().replace("setup_failing 39\n", ""))
    result = run(slow, CASES / "timing_fast.log", CASES / "route_drc_clean.rpt", CASES / "route.log")
    assert result.returncode != 0
    assert "setup_failing" in result.stderr


def test_worst_in_either_order(tmp_path):
    # the fast corner made the worse setup and the slow one the worse hold
    slow = tmp_path / "slow.log"
    fast = tmp_path / "fast.log"
    annotated = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    counts = "setup_failing 0\nhold_failing 0\nsetup_tns 0.0\nhold_tns 0.0\n"
    slow.write_text(annotated + "corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib\nsetup_slack 0.3000\nhold_slack -0.0200\n" + counts)
    fast.write_text(annotated + "corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib\nsetup_slack 0.1000\nhold_slack 0.0400\n" + counts)
    values = printed(run(slow, fast, CASES / "route_drc_clean.rpt", CASES / "route.log").stdout)
    assert values["setup_slack_ns"] == pytest.approx(0.1)
    assert values["hold_slack_ns"] == pytest.approx(-0.02)


def test_violations_counted():
    assert figures.route_violations(CASES / "route_drc_two.rpt", CASES / "route_two.log") == 2


def test_report_and_log_disagree():
    with pytest.raises(figures.FlowError):
        figures.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_two.log")


def test_corners_swapped():
    # a slow log given as the fast corner must not pass as one
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(CASES / "timing_slow.log", "fast")


@pytest.mark.parametrize("text", [
    "corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib\nsetup_slack -0.5290\n",
    "corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib\nsetup_slack nan\nhold_slack 0.1\n",
    "corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib\nsetup_slack 0.1\nsetup_slack 0.2\nhold_slack 0.1\n",
    "setup_slack 0.1\nhold_slack 0.1\n",
    "",
])
def test_garbled_timing_log(tmp_path, text):
    log = tmp_path / "slow.log"
    log.write_text(text)
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(log, "slow")


def test_wires_not_annotated(tmp_path):
    log = tmp_path / "slow.log"
    text = (CASES / "timing_slow.log").read_text()
    log.write_text(text.replace("Found 0 unannotated drivers.", "Found 116 unannotated drivers."))
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(log, "slow")
    log.write_text(text.replace("Found 0 unannotated drivers.\n", ""))
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(log, "slow")


def test_missing_inputs(tmp_path):
    result = run(tmp_path / "none.log", CASES / "timing_fast.log", CASES / "route_drc_clean.rpt",
                 CASES / "route.log")
    assert result.returncode != 0
    assert result.stdout == ""
    with pytest.raises(figures.FlowError):
        figures.route_violations(tmp_path / "none.rpt", CASES / "route.log")


def test_route_unfinished(tmp_path):
    log = tmp_path / "route.log"
    shutil.copy(CASES / "route.log", log)
    log.write_text(log.read_text().replace("Complete detail routing", "Start detail routing"))
    with pytest.raises(figures.FlowError):
        figures.route_violations(CASES / "route_drc_clean.rpt", log)
