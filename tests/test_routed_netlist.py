"""The routed sequencer's transistor netlist: SPEF wire capacitance and the DEF's placed cells,
on a small known case in tests/cases/routed (scripts/sequencer_spice.py)."""

import importlib.util
import json
from collections import Counter
from pathlib import Path

import pytest

from yieldest import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "routed"
spec = importlib.util.spec_from_file_location("sequencer_spice", ROOT / "scripts" / "sequencer_spice.py")
writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(writer)

PORTS = ["a", "y", "ra1", "ra2", "vdd", "vss"]
# mini_spef.txt (a hand-written SPEF) in fF, by the netlist's node names
KNOWN_FF = {"a": 1.2, "n1": 3.4, "y": 0.8, "ra1": 2.1, "ra2": 0.6}


def module():
    return json.loads((CASES / "mini.json").read_text())["modules"]["sequencer"]


def kit_cell(kind, missing):
    try:
        return kit.subcircuit(kit.logic_cells(), kind)
    except kit.KitError:
        raise writer.NetlistError(missing) from None


def capacitors(spef_path, design=None):
    design = design or module()
    _, found, _, _ = writer.build(design, kit_cell, PORTS, writer.read_spef(spef_path), None)
    return {node: farads * 1e15 for node, farads in found}


def edited(tmp_path, old, new, count=1):
    text = (CASES / "mini_spef.txt").read_text()
    assert text.count(old) == count, old
    path = tmp_path / "edited.spef"
    path.write_text(text.replace(old, new))
    return path


def test_known_capacitance_in_femtofarads():
    found = capacitors(CASES / "mini_spef.txt")
    assert found.keys() == KNOWN_FF.keys()        # n2 joins one pin only, so it gets none
    for node, value in KNOWN_FF.items():
        assert found[node] == pytest.approx(value, rel=1e-9), node


def test_unit_is_read_from_the_header(tmp_path):
    # the same file in fF, every value 1000 times larger, gives the same capacitors
    text = (CASES / "mini_spef.txt").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    for old, new in (("0.0012", "1.2"), ("0.0034", "3.4"), ("0.0008", "0.8"), ("0.0021", "2.1"),
                     ("0.0006", "0.6"), ("0.0003", "0.3"), ("0.0005", "0.5"), ("0.0004", "0.4"),
                     ("0.0010", "1.0"), ("0.0011", "1.1"), ("0.0007", "0.7")):
        text = text.replace(f" {old}\n", f" {new}\n")
    path = tmp_path / "femto.spef"
    path.write_text(text)
    found = capacitors(path)
    for node, value in KNOWN_FF.items():
        assert found[node] == pytest.approx(value, rel=1e-9), node


def test_swapped_name_map_fails(tmp_path):
    # n1 and ra[1] swapped in the map: the pins of each D_NET then sit on the other net
    path = edited(tmp_path, "*1 n1\n*2 ra[1]\n", "*1 ra[1]\n*2 n1\n")
    with pytest.raises(writer.NetlistError, match="the netlist does not"):
        capacitors(path)


@pytest.mark.parametrize("old, new, message", [
    ("1 *3:Y 0.0010", "1 *3:Y 0.00l0", "is not a number"),
    ("1 *3:Y 0.0010", "1 *3:Y 0.0020", "totals 0.0034 but its"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICOFARAD", "capacitance unit"),
    ("*C_UNIT 1 PF\n", "", "before \\*C_UNIT"),
    ("*1 n1\n", "", "not in the \\*NAME_MAP"),
    ("*SPEF \"ieee 1481-1999\"", "SPEF", "not a SPEF file"),
])
def test_garbled_spef_fails(tmp_path, old, new, message):
    with pytest.raises(writer.NetlistError, match=message):
        capacitors(edited(tmp_path, old, new))


def test_truncated_spef_fails(tmp_path):
    text = (CASES / "mini_spef.txt").read_text()
    path = tmp_path / "cut.spef"
    path.write_text(text[:text.index("*D_NET y")] + "*D_NET y 0.0008\n*CONN\n*I *4:Y O\n")
    with pytest.raises(writer.NetlistError, match="ends inside \\*D_NET y"):
        capacitors(path)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(writer.NetlistError, match="is missing"):
        capacitors(tmp_path / "absent.spef")


def test_unannotated_routed_net_fails(tmp_path):
    text = (CASES / "mini_spef.txt").read_text()
    start = text.index("*D_NET y")
    path = tmp_path / "no_y.spef"
    path.write_text(text[:start] + text[text.index("*END", start) + 5:])
    with pytest.raises(writer.NetlistError, match="routed nets without SPEF capacitance: y"):
        capacitors(path)


def test_spef_net_that_the_netlist_lacks_fails(tmp_path):
    text = (CASES / "mini_spef.txt").read_text() + "\n*D_NET ghost 0.0001\n*CAP\n1 ghost 0.0001\n*END\n"
    path = tmp_path / "ghost.spef"
    path.write_text(text)
    with pytest.raises(writer.NetlistError, match="net ghost, which the netlist lacks"):
        capacitors(path)


def test_cells_without_devices_are_dropped_and_counted():
    components = writer.read_def_components(CASES / "mini.def")
    instances, found, dropped, used = writer.build(module(), kit_cell, PORTS, writer.read_spef(CASES / "mini_spef.txt"),
                                                   components)
    assert dropped == Counter({"sky130_fd_sc_hd__fill_1": 2, "sky130_fd_sc_hd__fill_8": 1,
                               "sky130_fd_sc_hd__tapvpwrvgnd_1": 1})
    # the decap has devices and is kept, on the supplies
    assert "XDECAP_0 vss vss vdd vdd sky130_fd_sc_hd__decap_3" in instances
    assert len(instances) == 6
    text = writer.netlist_text("test", instances, found, dropped, PORTS)
    assert "* Placed cells without devices, dropped: 4 (2 sky130_fd_sc_hd__fill_1, 1 sky130_fd_sc_hd__fill_8," \
           " 1 sky130_fd_sc_hd__tapvpwrvgnd_1)" in text
    assert "8.10 fF in all" in text
    assert "Cw_n1 n1 vss 3.4f" in text
    assert text.splitlines()[0].startswith("* Nunvex access sequencer, generated by test")


def test_def_that_misses_a_cell_fails(tmp_path):
    text = (CASES / "mini.def").read_text().replace("COMPONENTS 10 ;", "COMPONENTS 9 ;")
    text = text.replace("    - u5 sky130_fd_sc_hd__buf_1 + PLACED ( 12420 0 ) N ;\n", "")
    path = tmp_path / "short.def"
    path.write_text(text)
    with pytest.raises(writer.NetlistError, match="u5 of the netlist is not placed"):
        writer.build(module(), kit_cell, PORTS, None, writer.read_def_components(path))


def test_benches_simulate_the_routed_sequencer():
    """build/sequencer.spice, which every transistor deck includes, is the routed one with its wires."""
    text = (ROOT / "build" / "sequencer.spice").read_text()
    assert "from the routed netlist of flow/run.sh" in text.splitlines()[0]
    assert "Placed cells without devices, dropped:" in text
    assert sum(line.startswith("Cw_") for line in text.splitlines()) > 50
