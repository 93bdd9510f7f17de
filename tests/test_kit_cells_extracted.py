"""Every kit cell that a bench simulates is declared in signoff/nunvex.toml with the kit's layout
extracted, so that no bench falls back to the kit's plain netlists, which carry no junctions."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__[a-z0-9]+_[0-9]+\b")


def used_cells(texts):
    """Kit cells named outside comment lines. The routed netlist's writer has already dropped the
    placed cells without devices and names them only in its header comment."""
    return {name for text in texts for line in text.splitlines() if not line.lstrip().startswith("*")
            for name in KIT_CELL.findall(line)}


def not_extracted(config, cells):
    """The cells that the configuration does not simulate from the kit's layout."""
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    return sorted(cells - extracted)


def not_in_bench(config, bench, cells):
    listed = next(entry for entry in config["bench"] if entry["name"] == bench).get("cell", [])
    return sorted(cells - set([listed] if isinstance(listed, str) else listed))


@pytest.fixture(scope="module")
def config():
    return tomllib.loads((ROOT / "signoff" / "nunvex.toml").read_text())


@pytest.fixture(scope="module")
def sequencer():
    path = ROOT / "build" / "sequencer.spice"
    assert path.is_file(), "build/sequencer.spice is missing (make writes it)"
    return path.read_text()


def test_every_deck_cell_is_extracted(config, sequencer):
    decks = [path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))]
    cells = used_cells(decks + [sequencer])
    assert {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__inv_4"} <= cells
    assert not_extracted(config, cells) == []


def test_model_bench_gets_its_kit_cells(config, sequencer):
    cells = used_cells([(ROOT / "benches" / "model_bench.py").read_text(), sequencer])
    assert "sky130_fd_sc_hd__nand2_2" in cells
    assert not_extracted(config, cells) == []
    assert not_in_bench(config, "model", cells) == []


def test_a_missing_cell_is_named(config):
    trimmed = dict(config, cell=[cell for cell in config["cell"] if cell["name"] != "sky130_fd_sc_hd__dlclkp_1"])
    cells = {"sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__inv_4"}
    assert not_extracted(trimmed, cells) == ["sky130_fd_sc_hd__dlclkp_1"]
    plain = dict(config, cell=[dict(cell, parasitics="") if cell["name"] == "sky130_fd_sc_hd__inv_4" else cell
                               for cell in config["cell"]])
    assert not_extracted(plain, cells) == ["sky130_fd_sc_hd__inv_4"]


def test_comment_lines_are_not_counted():
    assert used_cells(["* dropped: 13 sky130_fd_sc_hd__fill_1, 14 sky130_fd_sc_hd__tapvpwrvgnd_1\n"
                       "Xi a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n"
                       "Xd vss vss vdd vdd sky130_fd_sc_hd__decap_4"]) == {"sky130_fd_sc_hd__inv_1",
                                                                           "sky130_fd_sc_hd__decap_4"}
