import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bitline_share"
spec = importlib.util.spec_from_file_location("bitline_share", ROOT / "scripts" / "bitline_share.py")
share = importlib.util.module_from_spec(spec)
spec.loader.exec_module(share)


def test_finds_the_two_pullups_only():
    # the equaliser (X1) and the mux pfet (X2) are gated by pre_n or touch bl too, and must not count
    assert share.pullups((CASES / "column.spice").read_text()) == ["x0", "x4"]


def test_refuses_a_netlist_without_the_column():
    with pytest.raises(ValueError, match="no column"):
        share.pullups(".subckt sense_amp dl dlb sae out out_n vdd vss\n.ends\n")


def test_refuses_a_column_with_one_pullup():
    text = (CASES / "column.spice").read_text().replace("X0 blb pre_n vdd", "X0 blb pre vdd")
    with pytest.raises(ValueError, match="found 1"):
        share.pullups(text)


def test_deck_measures_every_column():
    deck = (CASES / "power_deck.sp").read_text()
    measured = share.measured_deck(deck, ["x0", "x4"], *share.window(deck))
    assert measured.count("meas tran pullup") == 32
    assert "@m.xdut.xarray.xc15.x4.msky130_fd_pr__pfet_01v8[id]" in measured.split("\n")[3]
    assert "from=20.000n to=220.000n" in measured
    assert measured.index("print idd_ua") < measured.index("let bitline = 0") < measured.index("print bitline_share_pct")


def test_deck_without_supply_measure_fails():
    with pytest.raises(ValueError):
        share.window("* empty\n.end\n")


def test_figures_need_all_three():
    assert share.figures("idd_ua = 2.4e2\nbitline_ua = 6.0e1\nbitline_share_pct = 2.5e1\n")["bitline_ua"] == 60.0
    with pytest.raises(ValueError):
        share.figures("idd_ua = 2.4e2\n")


# A stand-in pfet with a plain level-1 model, named as the kit's, so the rerun's vector names hold.
STAND_IN = """
.model ptest pmos level=1 vto=-0.4 kp=50u
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15
msky130_fd_pr__pfet_01v8 d g s b ptest w={w} l={l}
.ends
.subckt column bl blb pre_n vdd vss
X0 vdd pre_n bl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rbl bl vss 1meg
Rblb blb vss 1meg
.ends
.subckt array pre_n vdd vss
""" + "".join(f"Xc{c} bl{c} blb{c} pre_n vdd vss column\n" for c in range(16)) + """.ends
.subckt macro pre_n vdd vss
Xarray pre_n vdd vss array
.ends
"""

DECK = """* bitline share test
.include cells.spice
Vdd vdd 0 1.8
Vpre pre_n 0 0
Xdut pre_n vdd 0 macro
.control
save v(vdd) i(vdd)
tran 1n 30n
meas tran supply avg i(vdd) from=20.000n to=30.000n
let idd_ua = -supply * 1e6
print idd_ua
.endc
.end
"""


def test_rerun_sums_the_pullup_currents(tmp_path):
    # Each of the 32 pull-ups, in either orientation, feeds 1 Mohm from about 1.8 V, and nothing
    # else draws from vdd, so the bitlines take 32 x 1.8 uA less the pull-ups' small drop.
    run = tmp_path / "tt"
    run.mkdir()
    (run / "cells.spice").write_text(STAND_IN)
    (run / "run.sp").write_text(DECK)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "bitline_share.py"), str(run)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["bitline_ua"]) == pytest.approx(32 * 1.8, rel=0.01)
    assert float(figures["idd_ua"]) == pytest.approx(float(figures["bitline_ua"]), rel=0.001)
    assert float(figures["bitline_share_pct"]) == pytest.approx(100, abs=0.1)
