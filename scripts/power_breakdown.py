#!/usr/bin/env python3
"""Supply current of the power bench split among the macro's blocks by 0 V ammeters.

Run as (make power-breakdown):
    signoff sim signoff/nunvex.toml power --corner tt --out build/power_breakdown/signoff
    python3 scripts/power_breakdown.py build/power_breakdown/signoff/spec/power/tt

The deck that signoff wrote is copied twice with a 0 V source in every block's supply feed: once
with the kit cells as signoff runs them, extracted from the kit's layout, and once with the kit's
plain cell netlists, which have no junctions and no wiring inside the cells. Both copies run in
plain ngspice, one thread each, side by side, and doc/power_breakdown.rst gets each block's
average current over the bench's window.

The sequencer's cells are sorted by their connections in the routed netlist, never by name:
  seq_phase  every cell with an input on phase_clk (or a buffered copy of it) or on the output of
             a phase inverter, an inverter fed from phase_clk: the phase inverter itself, the
             flip-flops and latches clocked by either, and the slot gates and inverters on them
  seq_lines  every cell whose output is an output port of the sequencer (before seq_phase)
  seq_clk    the rest of the sequencer
"""

import argparse
import importlib.util
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
_spec = importlib.util.spec_from_file_location("bitline_share", HERE / "bitline_share.py")
bitline_share = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bitline_share)

SUPPLY = "vdd"
GROUPS = {
    "seq_phase": "sequencer at 400 MHz (phase inverter, cells on phase_clk and its inverse)",
    "seq_clk": "sequencer at 100 MHz (the rest but the line drivers)",
    "seq_lines": "sequencer line drivers (the cells that drive its output ports)",
    "restore": "bitline restore (precharge pull-ups and equaliser of the columns)",
    "decoder": "predecoders and word-line drivers",
    "sense": "sense amplifiers",
    "latches": "output latches",
    "cells": "bitcells' own pull-ups",
    "array_other": "rest of the columns (mux pfet bodies, extracted capacitance to vdd)",
}
# blocks of the macro fed as a whole, by subcircuit
KIND_GROUP = {"predecoder": "decoder", "wordline_driver": "decoder", "sense_amp": "sense",
              "output_latch": "latches", "precharge": "restore", "bitcell": "cells"}
# subcircuits that get their ammeters inside, because their supply splits among groups
INSIDE = ("sequencer", "array", "column")
KIT_PREFIX = "sky130_fd_sc_hd__"
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}
CLOCK_PINS = {"CLK", "CLK_N", "GATE", "GATE_N"}
KIT_SUPPLY_PINS = {"VPWR", "VPB", "VGND", "VNB"}


class BreakdownError(RuntimeError):
    pass


# Netlist text

def joined(text):
    """Lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subckts(lines):
    """{name: (first, last, ports)} of the .subckt blocks in a list of lines (names in lower case)."""
    found, start = {}, None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            start, name, ports = number, words[1].lower(), [w for w in words[2:] if "=" not in w]
        elif words[0].lower() == ".ends" and start is not None:
            found[name] = (start, number, ports)
            start = None
    return found


def is_element(line):
    return bool(line.strip()) and line.lstrip()[0].lower() in "xcrlvidm"


def netlist_lines(lines):
    """The top level's element lines: neither in a subcircuit nor in the control section."""
    depth, control = 0, False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and is_element(line):
            yield line


def element(line):
    """(name, nodes, kind) of a netlist element; kind is the subcircuit or model of an X line."""
    words = [w for w in line.split(" $")[0].split() if "=" not in w]
    letter = words[0][0].lower()
    if letter == "x":
        return words[0], words[1:-1], words[-1].lower()
    if letter == "m":
        return words[0], words[1:5], words[5].lower()
    return words[0], words[1:3], letter


def with_group(line, group):
    """The element with its supply nodes moved onto the group's feed."""
    name, nodes, _ = element(line)
    words = line.split()
    for index in range(1, 1 + len(nodes)):
        if words[index] == SUPPLY:
            words[index] = f"{SUPPLY}_{group}"
    return " ".join(words)


def is_device(kind):
    return kind.startswith("sky130_fd_pr__")


# Grouping

def kit_pins(library):
    """Pin names of every kit cell subcircuit, from the library lines."""
    return {name: ports for name, (first, last, ports) in subckts(library).items() if name.startswith(KIT_PREFIX)}


def sequencer_groups(lines, ports, pins):
    """{instance: group} of the sequencer subcircuit's kit cells, from their connections."""
    cells = {}
    for line in lines:
        if not is_element(line):
            continue
        name, nodes, kind = element(line)
        if name[0].lower() != "x":
            continue
        if kind not in pins:
            raise BreakdownError(f"sequencer cell {name} is {kind}, which is not a kit cell of the deck")
        if len(nodes) != len(pins[kind]):
            raise BreakdownError(f"sequencer cell {name} has {len(nodes)} nodes, {kind} {len(pins[kind])} pins")
        cells[name] = (kind, dict(zip(pins[kind], nodes)))

    drivers = {}
    for name, (kind, connections) in cells.items():
        for pin, net in connections.items():
            if pin.upper() in OUTPUT_PINS:
                if net in drivers:
                    raise BreakdownError(f"net {net} has two drivers, {drivers[net]} and {name}")
                drivers[net] = name
    loads = {}
    for name, (kind, connections) in cells.items():
        for pin, net in connections.items():
            if pin.upper() not in OUTPUT_PINS and pin.upper() not in KIT_SUPPLY_PINS:
                loads.setdefault(net, []).append((name, pin.upper()))

    outputs = {port for port in ports if port in drivers}
    if "phase_clk" not in ports or "phase_clk" in drivers:
        raise BreakdownError("the sequencer has no phase_clk input")

    def output(name):
        kind, connections = cells[name]
        return [net for pin, net in connections.items() if pin.upper() in OUTPUT_PINS]

    # phase_clk and its buffered copies, then the phase inverters fed from them and their outputs
    phase, inverters, todo = {"phase_clk"}, [], ["phase_clk"]
    while todo:
        net = todo.pop()
        for name, pin in loads.get(net, []):
            kind = cells[name][0]
            if re.search(r"(^|_)(clk)?buf_|dlygate|clkdlybuf", kind[len(KIT_PREFIX):]):
                for out in output(name):
                    if out not in phase:
                        phase.add(out)
                        todo.append(out)
            elif re.search(r"(^|_)(clk)?inv_", kind[len(KIT_PREFIX):]):
                inverters.append(name)
    if not inverters:
        raise BreakdownError("no inverter is fed from phase_clk, so the sequencer has no phase inverter")
    phase_n = {net for name in inverters for net in output(name)}

    groups = {}
    for name, (kind, connections) in cells.items():
        inputs = {net for pin, net in connections.items()
                  if pin.upper() not in OUTPUT_PINS and pin.upper() not in KIT_SUPPLY_PINS}
        if any(net in outputs for net in output(name)):
            groups[name] = "seq_lines"
        elif inputs & (phase | phase_n):
            groups[name] = "seq_phase"
        else:
            groups[name] = "seq_clk"
    return groups, {"phase_inverters": inverters, "phase_nets": sorted(phase | phase_n),
                    "clock_pins": sorted(name for name, (kind, connections) in cells.items()
                                         if any(pin.upper() in CLOCK_PINS and net in phase | phase_n
                                                for pin, net in connections.items()))}


def column_group(line, ports):
    """Group of one element of the column on the supply, by its connections."""
    name, nodes, kind = element(line)
    if name[0].lower() == "x" and not is_device(kind):
        return KIND_GROUP.get(kind, "array_other")
    if name[0].lower() in "xm" and is_device(kind) and len(nodes) == 4:
        drain, gate, source, body = nodes
        if gate == "pre_n":
            return "restore"
        channel = [net for net in (drain, gate, source) if net != SUPPLY]
        if SUPPLY in (drain, source) and channel and all(net not in ports for net in channel):
            return "cells"
    return "array_other"


# The split deck

class Netlist:
    """The lines of the deck and of its library, with their subcircuits."""

    def __init__(self, deck, library):
        self.files = {"deck": joined(deck), "library": joined(library)}

    def find(self, name):
        for key, lines in self.files.items():
            found = subckts(lines).get(name)
            if found:
                return key, found
        raise BreakdownError(f"the deck has no subcircuit {name}")

    def body(self, name):
        key, (first, last, ports) = self.find(name)
        return self.files[key][first + 1:last], ports

    def replace_body(self, name, lines):
        key, (first, last, ports) = self.find(name)
        self.files[key][first + 1:last] = lines

    def text(self, key):
        return "\n".join(self.files[key]) + "\n"


def split(netlist):
    """Move every supply connection of the macro onto one ammeter's feed. Returns the ammeters as
    (group, current vector) and the sequencer's grouping."""
    pins = kit_pins(netlist.files["library"] + netlist.files["deck"])
    top = [element(line) for line in netlist_lines(netlist.files["deck"])]
    tops = [name for name, nodes, kind in top if kind == "macro"]
    if len(tops) != 1:
        raise BreakdownError(f"the deck has {len(tops)} instances of the macro, not one")
    ammeters = []
    sequencer_info = {}

    def classify(subckt, line, ports):
        name, nodes, kind = element(line)
        if name[0].lower() == "x" and kind in INSIDE:
            return None
        if subckt == "macro":
            if name[0].lower() == "x" and kind in KIND_GROUP:
                return KIND_GROUP[kind]
            raise BreakdownError(f"no block of the breakdown holds {name} ({kind}) of the macro")
        if subckt == "sequencer":
            if name not in sequencer_info["groups"]:
                raise BreakdownError(f"{name} of the sequencer is on the supply and is no cell")
            return sequencer_info["groups"][name]
        if subckt == "array":
            return "array_other"
        return column_group(line, ports)

    analysed = {}

    def analyse(subckt):
        """Moves the subcircuit's supply connections onto its ammeters, once for all its instances.
        Returns the groups that it feeds itself and its instances that split the supply inside."""
        lines, ports = netlist.body(subckt)
        if SUPPLY not in ports:
            raise BreakdownError(f"{subckt} has no {SUPPLY} port")
        if subckt == "sequencer":
            groups, info = sequencer_groups(lines, ports, pins)
            sequencer_info.update(info, groups=groups)
        rewritten, used, inner = [], [], []
        for line in lines:
            if not is_element(line) or SUPPLY not in element(line)[1]:
                rewritten.append(line)
                continue
            name, nodes, kind = element(line)
            if name.lower().startswith("vam_"):
                raise BreakdownError(f"{subckt} already holds an ammeter {name}")
            group = classify(subckt, line, ports)
            if group is None:
                inner.append((name, kind))
                rewritten.append(line)
                continue
            if group not in used:
                used.append(group)
            rewritten.append(with_group(line, group))
        used.sort(key=list(GROUPS).index)
        meters = [f"Vam_{group} {SUPPLY} {SUPPLY}_{group} 0" for group in used]
        if meters:
            netlist.replace_body(subckt, ["* 0 V ammeters of scripts/power_breakdown.py"] + meters + rewritten)
        return used, inner

    def visit(subckt, path):
        if subckt not in analysed:
            analysed[subckt] = analyse(subckt)
        used, inner = analysed[subckt]
        for group in used:
            ammeters.append((group, f"i(v.{path}.vam_{group})".lower()))
        for name, kind in inner:
            visit(kind, f"{path}.{name}".lower())

    visit("macro", tops[0].lower())
    return ammeters, sequencer_info


def measured(deck, ammeters):
    """The control section with every ammeter averaged over the supply window, summed by group."""
    start, end = bitline_share.window(deck)
    save = re.search(r"(?m)^save .*$", deck)
    anchor = re.search(r"(?m)^print idd_ua$", deck)
    if not save or not anchor:
        raise BreakdownError("the deck has no save line or no idd_ua")
    lines = []
    for number, (group, vector) in enumerate(ammeters):
        lines.append(f"meas tran am{number} avg {vector} from={start}n to={end}n")
    total = []
    for group in GROUPS:
        members = [f"am{number}" for number, (name, vector) in enumerate(ammeters) if name == group]
        if members:
            lines += [f"let {group}_ua = ({' + '.join(members)}) * 1e6", f"print {group}_ua"]
            total.append(f"{group}_ua")
    lines += [f"let ammeters_ua = {' + '.join(total)}", "print ammeters_ua"]
    deck = deck[:anchor.end()] + "\n" + "\n".join(lines) + deck[anchor.end():]
    vectors = " ".join(vector for group, vector in ammeters)
    return deck[:save.end()] + " " + vectors + deck[save.end():]


def with_kitcells(library, kitcells):
    """The library with each kit cell replaced by its copy in another cell file."""
    lines = joined(library)
    ours = joined(kitcells)
    theirs = subckts(ours)
    for name, (first, last, ports) in sorted(subckts(lines).items(), key=lambda item: -item[1][0]):
        if not name.startswith(KIT_PREFIX):
            continue
        if name not in theirs:
            raise BreakdownError(f"{name} is not in the kit cells file")
        start, stop, their_ports = theirs[name]
        if their_ports != ports:
            raise BreakdownError(f"{name} has other pins in the kit cells file")
        lines[first:last + 1] = ours[start:stop + 1]
    return "\n".join(lines) + "\n"


def breakdown_deck(deck, library, kitcells=None):
    """(deck, library, ammeters, sequencer grouping) of the split copy."""
    if kitcells is not None:
        library = with_kitcells(library, kitcells)
    netlist = Netlist(deck, library)
    ammeters, info = split(netlist)
    deck_text = netlist.text("deck")
    return measured(deck_text, ammeters), netlist.text("library"), ammeters, info


# Runs and the record

def figures(log):
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_ua) = (\S+)", log)}
    if "idd_ua" not in values or "ammeters_ua" not in values:
        raise BreakdownError("the run printed no idd_ua or no ammeters_ua")
    return values


def run(folder):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or re.search(r"(?im)^error", log):
        raise BreakdownError(f"ngspice failed, see {folder / 'run.log'}")
    return figures(done.stdout)


def write_doc(path, commands, results, signoff_ua, info, groups, words_ok):
    layout, plain = results["layout"], results["plain_kit"]
    lines = [
        ".. Generated by scripts/power_breakdown.py (make power-breakdown); do not edit.",
        "",
        "Supply current by block",
        "=======================",
        "",
        "The power bench (``benches/power.sp``, 20 cycles alternating write and read at 100 MHz) at tt,",
        "1.8 V, 27 C, with the routed sequencer and its wire capacitance, split among the macro's blocks by",
        "a 0 V source in each block's supply feed. Each figure is the source's average current over the",
        "bench's window. Every supply connection of the macro passes exactly one source",
        "(``tests/test_power_breakdown.py``). Commands::",
        "",
    ]
    lines += [f"    {command}" for command in commands]
    lines += [
        "",
        "The deck is the one that signoff wrote. The first copy keeps its kit cells as signoff runs",
        "them, extracted by Magic from the kit's layout with their junctions and inner wiring. The second",
        "has the kit's plain cell netlists instead, which carry neither. Both ran in plain ngspice, one",
        "thread each.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - block",
        "     - kit cells extracted from the kit's layout, as signoff runs them (uA)",
        "     - the kit's plain cell netlists (uA)",
    ]
    for group, label in GROUPS.items():
        if f"{group}_ua" not in plain:
            continue
        lines += [f"   * - {label}", f"     - {layout[f'{group}_ua']:.1f}", f"     - {plain[f'{group}_ua']:.1f}"]
    lines += ["   * - sum of the sources", f"     - {layout['ammeters_ua']:.2f}", f"     - {plain['ammeters_ua']:.2f}",
              "   * - supply current i(Vdd) of the same run", f"     - {layout['idd_ua']:.2f}",
              f"     - {plain['idd_ua']:.2f}",
              "   * - words read correctly (of 10)", f"     - {words_ok['layout']:g}", f"     - {words_ok['plain_kit']:g}",
              ""]
    lines += [
        f"signoff's own run of the deck without the sources gave {signoff_ua:.1f} uA, so the sources moved the",
        f"total by {layout['idd_ua'] - signoff_ua:+.1f} uA. The specification allows 260 uA, which",
        f"{layout['idd_ua']:.1f} uA {'meets' if layout['idd_ua'] <= 260 else 'misses'} by"
        f" {abs(260 - layout['idd_ua']):.1f} uA. The kit's plain netlists would have shown"
        f" {plain['idd_ua']:.1f} uA.",
        "",
        "The sequencer's cells are sorted by their connections in the routed netlist. The phase",
        f"inverter is {', '.join(info['phase_inverters'])} and the phase nets are"
        f" {', '.join(info['phase_nets'])}; the cells clocked by them are {', '.join(info['clock_pins'])}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - block",
        "     - cells",
    ]
    for group in ("seq_phase", "seq_clk", "seq_lines"):
        members = sorted(name for name, found in groups.items() if found == group)
        lines += [f"   * - {group}", f"     - {len(members)}: {', '.join(members)}"]
    lines.append("")
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of the power bench run that signoff left (run.sp, cells.spice)")
    parser.add_argument("--plain-kit", type=Path,
                        help="folder of the kit's plain cell netlists (default: netlists/kit of the signoff run)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "power_breakdown")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "power_breakdown.rst")
    parser.add_argument("--no-run", action="store_true", help="write the record from the runs already in --out")
    parser.add_argument("--signoff-command", default="signoff sim signoff/nunvex.toml power --corner tt"
                                                      " --out build/power_breakdown/signoff")
    arguments = parser.parse_args()
    try:
        deck = (arguments.run / "run.sp").read_text()
        library = (arguments.run / "cells.spice").read_text()
        signoff_log = (arguments.run / "run.log").read_text()
        found = re.search(r"(?m)^idd_ua = (\S+)", signoff_log)
        if not found:
            raise BreakdownError(f"{arguments.run / 'run.log'} has no idd_ua")
        folders, info, groups = {}, None, None
        plain_kit = arguments.plain_kit or arguments.run.parents[2] / "netlists" / "kit"
        plain_cells = "".join(path.read_text() for path in sorted(plain_kit.glob("*.spice")))
        if not plain_cells:
            raise BreakdownError(f"{plain_kit} holds no kit cell netlists")
        for variant, kitcells in (("layout", None), ("plain_kit", plain_cells)):
            text, cells, ammeters, info = breakdown_deck(deck, library, kitcells)
            groups = info["groups"]
            folder = arguments.out / variant
            if arguments.no_run:
                if (folder / "run.sp").read_text() != text or (folder / "cells.spice").read_text() != cells:
                    raise BreakdownError(f"{folder} holds the run of another deck")
                folders[variant] = folder
                continue
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(text)
            (folder / "cells.spice").write_text(cells)
            (folder / ".spiceinit").write_text("\n".join(bitline_share.SPICEINIT) + "\n")
            folders[variant] = folder
        if arguments.no_run:
            results = {variant: figures((folder / "run.log").read_text()) for variant, folder in folders.items()}
        else:
            with ThreadPoolExecutor(max_workers=2) as pool:
                results = dict(zip(folders, pool.map(run, folders.values())))
        words_ok = {}
        for variant, folder in folders.items():
            words = re.search(r"(?m)^words_ok = (\S+)", (folder / "run.log").read_text())
            words_ok[variant] = float(words[1]) if words else float("nan")
    except (BreakdownError, OSError, ValueError) as error:
        sys.exit(f"power_breakdown: {error}")

    relative = lambda path: path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path  # noqa: E731
    commands = [arguments.signoff_command,
                f"python3 scripts/power_breakdown.py {relative(arguments.run)}",
                f"(ngspice -b run.sp in {relative(folders['layout'])} and {relative(folders['plain_kit'])})"]
    write_doc(arguments.doc, commands, results, float(found[1]), info, groups, words_ok)
    for variant, values in results.items():
        for name, value in values.items():
            print(f"{variant} {name} = {value:.4g}")


if __name__ == "__main__":
    main()
