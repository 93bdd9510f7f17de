import importlib.util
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
