"""The supply breakdown deck of scripts/power_breakdown.py: every supply connection of the macro
passes exactly one ammeter, and the sequencer is sorted by its connections."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("power_breakdown", ROOT / "scripts" / "power_breakdown.py")
breakdown = importlib.util.module_from_spec(spec)
spec.loader.exec_module(breakdown)

LIBRARY_CELLS = ["column", "bitcell", "precharge", "column_mux", "write_driver", "sense_amp", "output_latch",
                 "predecoder", "wordline_driver"]


def signoff_like():
    """The power deck as signoff writes it: the deck's own subcircuits inlined, the library cells
    (here the schematics and the kit cells of build/kitcells.spice) in cells.spice."""
    deck = (ROOT / "benches" / "power.sp").read_text()
    inlined = "".join((ROOT / path).read_text() for path in ("build/sequencer.spice", "cells/array.spice",
                                                            "cells/macro.spice"))
    deck = re.sub(r"(?m)^\.include .*\n", "", deck).replace("* macro, its supply", inlined + "\n* macro, its supply", 1)
    library = (ROOT / "build" / "kitcells.spice").read_text()
    library += "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LIBRARY_CELLS)
    return deck, library


def elements(lines):
    """{subckt: [(name, nodes, kind)]} of a netlist's subcircuits."""
    found = {}
    for name, (first, last, ports) in breakdown.subckts(lines).items():
        found[name] = (ports, [breakdown.element(line) for line in lines[first + 1:last] if breakdown.is_element(line)])
    return found


def check_coverage(before, after, top="macro"):
    """Walks the split netlist from the macro. Returns {group: number of supply connections}."""
    old, new = elements(before), elements(after)
    counted = {}

    def walk(subckt):
        ports, items = new[subckt]
        meters = {name: nodes for name, nodes, kind in items if name.lower().startswith("vam_")}
        fed = {}
        for name, nodes in meters.items():
            assert nodes[0] == "vdd", f"{subckt}: {name} is not fed from vdd"
            assert nodes[1] not in fed, f"{subckt}: two ammeters feed {nodes[1]}"
            fed[nodes[1]] = name[4:].lower()
        supplied = {name for name, nodes, kind in old[subckt][1] if "vdd" in nodes}
        for name, nodes, kind in items:
            if name in meters:
                continue
            feeds = {node for node in nodes if node in fed}
            if "vdd" in nodes:
                # the supply itself passes only into a subcircuit that meters it inside
                assert not feeds, f"{subckt}: {name} is on vdd and on an ammeter"
                assert name[0].lower() == "x" and kind in new, f"{subckt}: {name} is on vdd unmetered"
                walk(kind)
            elif feeds:
                assert len(feeds) == 1, f"{subckt}: {name} is fed by {len(feeds)} ammeters"
                group = fed[feeds.pop()]
                counted[group] = counted.get(group, 0) + 1
            else:
                assert name not in supplied, f"{subckt}: {name} lost its supply"
        moved = {name for name, nodes, kind in items if name not in meters and ("vdd" in nodes or set(nodes) & set(fed))}
        assert moved == supplied, f"{subckt}: supply connections differ: {sorted(moved ^ supplied)}"

    walk(top)
    return counted


@pytest.fixture(scope="module")
def split():
    deck, library = signoff_like()
    text, cells, ammeters, info = breakdown.breakdown_deck(deck, library)
    return deck, library, text, cells, ammeters, info


def test_every_supply_connection_passes_one_ammeter(split):
    deck, library, text, cells, ammeters, info = split
    before = breakdown.joined(deck) + breakdown.joined(library)
    after = breakdown.joined(text) + breakdown.joined(cells)
    counted = check_coverage(before, after)
    assert set(counted) == set(breakdown.GROUPS)
    # one current vector a metered instance: three in the sequencer, three in each of 16 columns, three in the macro
    assert len(ammeters) == 3 + 3 * 16 + 3
    assert len(set(vector for group, vector in ammeters)) == len(ammeters)


def test_sequencer_sorted_by_connections(split):
    deck, library, text, cells, ammeters, info = split
    lines = breakdown.joined(deck) + breakdown.joined(library)
    found = breakdown.subckts(lines)
    first, last, ports = found["sequencer"]
    pins = breakdown.kit_pins(lines)
    groups = info["groups"]
    for line in lines[first + 1:last]:
        if not breakdown.is_element(line) or line[0].lower() != "x":
            continue
        name, nodes, kind = breakdown.element(line)
        connected = dict(zip(pins[kind], nodes))
        outputs = {net for pin, net in connected.items() if pin in breakdown.OUTPUT_PINS}
        inputs = {net for pin, net in connected.items()
                  if pin not in breakdown.OUTPUT_PINS and pin not in breakdown.KIT_SUPPLY_PINS}
        if outputs & set(ports):
            assert groups[name] == "seq_lines", name
        elif inputs & set(info["phase_nets"]):
            assert groups[name] == "seq_phase", name
        else:
            assert groups[name] == "seq_clk", name
        if "phase_clk" in inputs and "inv" in kind and not outputs & set(ports):
            assert name in info["phase_inverters"]
    assert "phase_clk" in info["phase_nets"] and len(info["phase_nets"]) >= 2
    assert all(groups[name] == "seq_phase" for name in info["clock_pins"])


def test_control_section_sums_the_ammeters(split):
    deck, library, text, cells, ammeters, info = split
    assert "meas tran supply avg i(vdd) from=20.000n to=220.000n" in text
    for number, (group, vector) in enumerate(ammeters):
        assert f"meas tran am{number} avg {vector} from=20.000n to=220.000n" in text
        assert vector in re.search(r"(?m)^save .*$", text)[0]
    total = re.search(r"(?m)^let ammeters_ua = (.*)$", text)[1].split(" + ")
    assert sorted(total) == sorted(f"{group}_ua" for group in breakdown.GROUPS)


def test_extracted_column_sorted_by_connections():
    ports = "bl blb wl0 pre_n sel sel_n dl dlb vdd vss".split()
    lines = breakdown.joined((ROOT / "tests" / "cases" / "bitline_share" / "column.spice").read_text())
    groups = {breakdown.element(line)[0]: breakdown.column_group(line, ports)
              for line in lines if breakdown.is_element(line) and "vdd" in breakdown.element(line)[1]}
    # X0 and X4 pull the bitlines up, X1 equalises them, X2 is a mux pfet with its body on vdd
    assert groups == {"X0": "restore", "X1": "restore", "X2": "array_other", "X4": "restore"}
    cell = "X33 vdd xr0_qb xr0_q vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15"
    assert breakdown.column_group(cell, ports) == "cells"
    assert breakdown.column_group("Cw5 bl vdd 3.8436e-16", ports) == "array_other"


def test_junction_copy_replaces_every_kit_cell(split):
    deck, library, text, cells, ammeters, info = split
    stripped = re.sub(r" (ad|as|pd|ps)=\S+", "", library)
    copied = breakdown.joined(breakdown.with_kitcells(stripped, (ROOT / "build" / "kitcells.spice").read_text()))
    kit = [name for name in breakdown.subckts(copied) if name.startswith(breakdown.KIT_PREFIX)]
    assert len(kit) > 20
    for name in kit:
        first, last, ports = breakdown.subckts(copied)[name]
        for line in copied[first + 1:last]:
            if "fet" in line:
                assert " ad=" in line, line


def test_unknown_block_on_the_supply_fails(split):
    deck, library = signoff_like()
    deck = deck.replace("Xpda ra1 ra2", "Xodd ra1 vdd vss mystery\nXpda ra1 ra2", 1)
    library += ".subckt mystery a vdd vss\nR1 a vdd 1k\n.ends\n"
    with pytest.raises(breakdown.BreakdownError, match="no block of the breakdown holds Xodd"):
        breakdown.breakdown_deck(deck, library)
