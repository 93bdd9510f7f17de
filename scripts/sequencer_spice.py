#!/usr/bin/env python3
"""Writes the sequencer's transistor netlist and its kit cells from the Yosys JSON netlist.

With --spef and --def (the routed netlist of flow/run.sh), each routed net gets its wire
capacitance from the SPEF as a capacitor to vss, and the placed cells that the gate netlist
leaves out are read from the DEF: those without devices (tap and fill cells) are dropped and
counted, those with devices and supply pins only (decap cells) are kept.
"""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yieldest.kit import KitError, subcircuit  # noqa: E402

PORTS = (
    ["clk", "phase_clk", "rst_n", "ce", "we"]
    + [f"a{i}" for i in range(5)]
    + [f"din{i}" for i in range(8)]
    + ["pre_n", "sel0", "sel0_n", "sel1", "sel1_n", "wen0", "wen1", "wl_en", "row_en", "sae"]
    + [f"ra{i}" for i in range(1, 5)]
    + [f"wd{i}" for i in range(8)]
    + [f"wd{i}_n" for i in range(8)]
    + ["vdd", "vss"]
)

BENCH_CELLS = ["inv_1", "inv_2", "inv_4", "inv_8", "buf_4", "buf_8", "nand2_2", "dfxtp_1"]

OUTPUT_PINS = ("X", "Y", "Q", "GCLK")

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Junction estimate for the kit's devices, which carry no ad, as, pd or ps.
# A diffusion is taken as shared when two or more devices of its type meet on its net.
DIFFUSION_LENGTH = 0.29


def verilog_bit(spice_port):
    """The Verilog port and bit index behind one SPICE port name."""
    match = re.fullmatch(r"a(\d)", spice_port)
    if match:
        return "addr", int(match.group(1))
    match = re.fullmatch(r"(din|ra|wd)(\d)", spice_port)
    if match:
        return match.group(1), int(match.group(2))
    match = re.fullmatch(r"wd(\d)_n", spice_port)
    if match:
        return "wd_n", int(match.group(1))
    return spice_port, 0


class NetlistError(RuntimeError):
    pass


def fail(message):
    raise NetlistError(message)


def microns(value):
    """A kit size such as 640000u or 1e+06u, in microns under the models' scale of 1u."""
    if not value.endswith("u"):
        fail(f"unexpected size {value}")
    return float(value[:-1]) * 1e-6


def with_junctions(lines):
    """The subcircuit with ad, as, pd and ps added to every transistor."""
    devices = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and "fet" in line:
            model = fields[5]
            polarity = "n" if "nfet" in model else "p"
            devices.append((fields, polarity))

    count = {}
    for fields, polarity in devices:
        for net in (fields[1], fields[3]):
            count[(net, polarity)] = count.get((net, polarity), 0) + 1

    out = []
    for line in lines:
        fields = line.split()
        if not (fields and fields[0].upper().startswith("X") and "fet" in line):
            out.append(line)
            continue
        if any(f.split("=")[0] in ("ad", "as", "pd", "ps") for f in fields):
            fail(f"device already has junctions: {line}")
        polarity = "n" if "nfet" in fields[5] else "p"
        width = None
        for field in fields[6:]:
            if field.startswith("w="):
                width = microns(field[2:])
        if width is None:
            fail(f"no width in {line}")
        drain_share = 0.5 if count[(fields[1], polarity)] > 1 else 1.0
        source_share = 0.5 if count[(fields[3], polarity)] > 1 else 1.0
        drain_area = DIFFUSION_LENGTH * width * drain_share
        source_area = DIFFUSION_LENGTH * width * source_share
        drain_perimeter = 2 * (width + DIFFUSION_LENGTH) * drain_share
        source_perimeter = 2 * (width + DIFFUSION_LENGTH) * source_share
        out.append(
            f"{line} ad={drain_area:.4g} as={source_area:.4g}"
            f" pd={drain_perimeter:.4g} ps={source_perimeter:.4g}"
        )
    return out


def net_names(module, ports=PORTS):
    """A SPICE node name for every net bit of the module."""
    names = {}
    for spice_port in ports:
        if spice_port in ("vdd", "vss"):
            continue
        port, index = verilog_bit(spice_port)
        if port not in module["ports"]:
            fail(f"the netlist has no port {port} for {spice_port}")
        declared = module["ports"][port]
        if declared.get("upto"):
            fail(f"port {port} is declared ascending")
        position = index - declared.get("offset", 0)
        if not 0 <= position < len(declared["bits"]):
            fail(f"port {port} has no bit {index}")
        bit = declared["bits"][position]
        if bit in names:
            fail(f"ports {names[bit]} and {spice_port} are one net")
        names[bit] = spice_port

    port_bits = sum(len(p["bits"]) for p in module["ports"].values())
    if port_bits != len(ports) - 2:
        fail(f"the netlist has {port_bits} port bits, the subcircuit {len(ports) - 2}")

    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        if not clean[:1].isalpha():
            # a node named 00 is no number to ngspice's v(), and the flow names nets _00_
            clean = f"n_{clean}"
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{position}" if len(net["bits"]) > 1 else ""
                names[bit] = f"{clean}{suffix}"
    return names


# Routed netlist: SPEF wire capacitance and the DEF's placed cells

C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def unescaped(name):
    """A SPEF or DEF name without its escapes (ra\\[1\\]\\$_DFF becomes ra[1]$_DFF)."""
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Every D_NET of a SPEF file as {net: (farads, pins, ports)}, names unescaped and mapped.

    farads is the net's total capacitance (to ground and coupling), pins are the (instance, pin)
    pairs and ports the port names of its *CONN section. The total must equal the sum of its *CAP
    entries, and the unit comes from *C_UNIT."""
    path = Path(path)
    if not path.is_file():
        fail(f"the SPEF {path} is missing")
    lines = path.read_text().splitlines()

    def garbled(number, why):
        fail(f"{path}:{number}: {why}")

    if not lines or not lines[0].startswith("*SPEF"):
        fail(f"{path} is not a SPEF file (no *SPEF header)")
    unit = None
    delimiter = ":"
    name_map = {}
    nets = {}
    section = None
    current = None

    def mapped(token, number):
        if re.fullmatch(r"\*\d+", token):
            if token not in name_map:
                garbled(number, f"{token} is not in the *NAME_MAP")
            return name_map[token]
        return unescaped(token)

    def number_of(token, number):
        try:
            value = float(token)
        except ValueError:
            garbled(number, f"{token!r} is not a number")
        if not value >= 0:
            garbled(number, f"negative capacitance {token}")
        return value

    for number, raw in enumerate(lines, start=1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]
        if not re.match(r"\*[A-Za-z]", keyword):
            # an entry of the section that the last keyword opened
            if section == "map":
                if len(words) != 2 or not re.fullmatch(r"\*\d+", keyword):
                    garbled(number, "a name map entry is not '*N name'")
                if keyword in name_map:
                    garbled(number, f"{keyword} is mapped twice")
                name_map[keyword] = unescaped(words[1])
            elif section == "*CAP":
                if len(words) not in (3, 4):
                    garbled(number, "a *CAP entry is not 'id node [node] value'")
                current[4][0] += number_of(words[-1], number)
            elif section == "*CONN" or (current is not None and section not in ("*RES", "*INDUC")):
                garbled(number, f"unexpected {line[:40]!r} in *D_NET {current[0]}")
            continue
        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in C_UNITS:
                garbled(number, f"capacitance unit {' '.join(words[1:])!r} is not a number and FF, PF, NF or UF")
            unit = number_of(words[1], number) * C_UNITS[words[2].upper()]
            if unit <= 0:
                garbled(number, "the capacitance unit is zero")
            section = keyword
        elif keyword == "*DELIMITER":
            if len(words) != 2 or len(words[1]) != 1:
                garbled(number, "*DELIMITER is not one character")
            delimiter = words[1]
            section = keyword
        elif keyword == "*NAME_MAP":
            section = "map"
        elif keyword == "*R_NET":
            garbled(number, "reduced nets (*R_NET) are not read")
        elif keyword == "*D_NET":
            if current is not None:
                garbled(number, f"*D_NET of {current[0]} has no *END")
            if unit is None:
                garbled(number, "*D_NET before *C_UNIT")
            if len(words) != 3:
                garbled(number, "*D_NET is not '*D_NET net total'")
            net = mapped(words[1], number)
            if net in nets:
                garbled(number, f"net {net} has two *D_NET")
            current = (net, number_of(words[2], number), [], [], [0.0])
            section = keyword
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            if current is None:
                garbled(number, f"{keyword} outside a *D_NET")
            section = keyword
        elif keyword == "*END":
            if current is None:
                garbled(number, "*END outside a *D_NET")
            net, total, pins, ports, summed = current
            if abs(total - summed[0]) > 1e-4 * max(total, summed[0]) + 1e-9:
                garbled(number, f"net {net} totals {total:g} but its *CAP entries add up to {summed[0]:g}")
            nets[net] = (total * unit, pins, ports)
            current = None
            section = None
        elif keyword in ("*I", "*P") and section == "*CONN":
            if len(words) < 3:
                garbled(number, f"a {keyword} entry is not 'name direction'")
            if keyword == "*I":
                if delimiter not in words[1]:
                    garbled(number, f"a *I entry is not 'instance{delimiter}pin direction'")
                instance, pin = words[1].rsplit(delimiter, 1)
                current[2].append((mapped(instance, number), pin))
            else:
                current[3].append(mapped(words[1], number))
        elif current is not None:
            garbled(number, f"unexpected {keyword} in *D_NET {current[0]}")
        else:
            section = keyword          # a header keyword or a section that is not read (*PORTS)
    if current is not None:
        fail(f"{path} ends inside *D_NET {current[0]} (no *END)")
    if unit is None:
        fail(f"{path} has no *C_UNIT")
    if not nets:
        fail(f"{path} has no *D_NET")
    return nets


def read_def_components(path):
    """The placed cells of a DEF file as {instance: master}, names unescaped."""
    path = Path(path)
    if not path.is_file():
        fail(f"the DEF {path} is missing")
    found = re.search(r"(?ms)^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", path.read_text())
    if not found:
        fail(f"{path} has no COMPONENTS section")
    components = {}
    for statement in found[2].split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            fail(f"{path}: a component is not '- name master ...': {' '.join(words)[:80]}")
        name = unescaped(words[1])
        if name in components:
            fail(f"{path}: component {name} is placed twice")
        components[name] = words[2]
    if len(components) != int(found[1]):
        fail(f"{path} declares {found[1]} components and lists {len(components)}")
    return components


def connection_counts(module):
    """How many cell pins and ports each net bit connects."""
    counts = Counter()
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            counts.update(bit for bit in bits if isinstance(bit, int))
    for port in module["ports"].values():
        counts.update(bit for bit in port["bits"] if isinstance(bit, int))
    return counts


def spef_bits(module):
    """The net bit of every name the SPEF may give a net: name, or name[index] for a bus."""
    bits = {}
    for name, net in module["netnames"].items():
        width = len(net["bits"])
        for position, bit in enumerate(net["bits"]):
            if not isinstance(bit, int):
                continue
            if width == 1 and "offset" not in net:
                key = name
            else:
                index = (net.get("offset", 0) + (width - 1 - position if net.get("upto") else position))
                key = f"{name}[{index}]"
            if bits.setdefault(key, bit) != bit:
                fail(f"the name {key} stands for two nets of the netlist")
    return bits


def wire_capacitance(module, spef):
    """{net bit: farads} from the SPEF. Fails on a SPEF net that the netlist lacks, on a pin or
    port that the SPEF puts on another net than the netlist does, and on a routed net (two or more
    pins and ports) that the SPEF leaves out."""
    bits = spef_bits(module)
    cells = {name: cell for name, cell in module["cells"].items()}
    farads = {}
    named = {}
    for net, (value, pins, ports) in spef.items():
        if net not in bits:
            fail(f"the SPEF has net {net}, which the netlist lacks")
        bit = bits[net]
        if bit in farads:
            fail(f"the SPEF gives nets {named[bit]} and {net}, one net of the netlist, each a *D_NET")
        for instance, pin in pins:
            if instance not in cells:
                fail(f"the SPEF connects {instance}:{pin} on net {net}, and the netlist has no cell {instance}")
            connected = cells[instance]["connections"].get(pin)
            if connected != [bit]:
                fail(f"the SPEF puts {instance}:{pin} on net {net}, the netlist does not")
        for port in ports:
            if bits.get(port) != bit:
                fail(f"the SPEF puts port {port} on net {net}, the netlist does not")
        farads[bit] = value
        named[bit] = net
    counts = connection_counts(module)
    names = {bit: key for key, bit in sorted(bits.items(), reverse=True)}
    missing = sorted(names.get(bit, str(bit)) for bit, count in counts.items() if count >= 2 and bit not in farads)
    if missing:
        fail(f"routed nets without SPEF capacitance: {', '.join(missing)}")
    return farads


def physical_cells(module, components, kit_cell):
    """The DEF's cells that the gate netlist leaves out: ([(name, master)] kept, Counter of dropped masters).
    A cell without devices is dropped; one with devices and supply pins only (a decap) is kept."""
    kept, dropped = [], Counter()
    for name, cell in module["cells"].items():
        if name not in components:
            fail(f"cell {name} of the netlist is not placed in the DEF")
        if components[name] != cell["type"]:
            fail(f"cell {name} is {cell['type']} in the netlist and {components[name]} in the DEF")
    for name, master in sorted(components.items()):
        if name in module["cells"]:
            continue
        lines = kit_cell(master, f"placed cell {name} is {master}, which is not a kit subcircuit")
        pins = lines[0].split()[2:]
        devices = [line for line in lines[1:] if not line.lower().startswith((".ends", ".param"))]
        if not devices:
            dropped[master] += 1
        elif all(pin in SUPPLY for pin in pins):
            kept.append((name, master))
        else:
            fail(f"placed cell {name} ({master}) has devices and signal pins but is not in the gate netlist")
    return kept, dropped


def clean_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def build(module, kit_cell, ports=PORTS, spef=None, components=None):
    """Instance lines, wire capacitors [(node, farads)], dropped Counter and the kit cells used."""
    names = net_names(module, ports)

    def node(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            fail(f"undefined net bit {bit}")
        return names.setdefault(bit, f"n{bit}")

    used = []
    instances = []
    taken = {}
    cells = sorted(module["cells"].items())
    kept, dropped = physical_cells(module, components, kit_cell) if components is not None else ([], Counter())
    for name, cell in cells + [(name, {"type": master, "connections": {}}) for name, master in kept]:
        kind = cell["type"]
        if kind not in used:
            used.append(kind)
        connections = cell["connections"]
        pins = kit_cell(kind, f"cell {name} is {kind}, which is not a kit subcircuit")[0].split()[2:]
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    fail(f"pin {pin} of {name} is {len(bits)} bits wide")
                nodes.append(node(bits[0]))
            else:
                nodes.append(f"open_{len(instances)}_{pin.lower()}")
        for pin in connections:
            if pin not in pins:
                fail(f"{name} connects pin {pin}, which {kind} does not have")
        if cell.get("hide_name"):
            # Synthesised cells are named after the net that they drive.
            outputs = [connections[pin][0] for pin in OUTPUT_PINS if pin in connections]
            clean = f"u_{node(outputs[0])}" if outputs else f"u{len(instances)}"
        else:
            clean = clean_name(name)
        if clean.lower() in taken:
            fail(f"cells {taken[clean.lower()]} and {name} get one SPICE name X{clean}")
        taken[clean.lower()] = name
        instances.append(f"X{clean} {' '.join(nodes)} {kind}")

    nodes = {}
    for bit in sorted((b for b in names if isinstance(b, int)), key=str):
        if names[bit].lower() in ("vdd", "vss"):
            fail(f"net {bit} of the netlist is named {names[bit]}, a supply of the subcircuit")
        other = nodes.setdefault(names[bit].lower(), bit)
        if other != bit:
            fail(f"nets {other} and {bit} get one SPICE node {names[bit]}")

    capacitors = []
    if spef is not None:
        farads = wire_capacitance(module, spef)
        capacitors = [(node(bit), value) for bit, value in farads.items()]
        capacitors.sort(key=lambda item: item[0])
    return instances, capacitors, dropped, used


def netlist_text(source, instances, capacitors, dropped, ports=PORTS):
    text = f"* Nunvex access sequencer, generated by {source}. Do not edit.\n"
    text += "* Kit cells are in kitcells.spice.\n"
    if dropped:
        counts = ", ".join(f"{count} {kind}" for kind, count in sorted(dropped.items()))
        text += f"* Placed cells without devices, dropped: {sum(dropped.values())} ({counts})\n"
    if capacitors:
        total = sum(value for node, value in capacitors)
        text += (f"* Wire capacitance of the {len(capacitors)} routed nets from the SPEF, each net's total"
                 f" (ground and coupling) to vss: {total * 1e15:.2f} fF in all\n")
    text += f".subckt sequencer {' '.join(ports)}\n"
    text += "".join(line + "\n" for line in instances)
    if capacitors:
        text += "* wires\n"
        text += "".join(f"Cw_{node} {node} vss {value * 1e15:.6g}f\n" for node, value in capacitors)
    return text + ".ends sequencer\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--json", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--spef", help="the routed netlist's SPEF: a capacitor to vss on every routed net")
    parser.add_argument("--def", dest="def_file", help="the routed netlist's DEF: its placed cells")
    parser.add_argument("--source", default="scripts/synth_sequencer.sh",
                        help="what the netlist was generated by, for its first line")
    args = parser.parse_args()

    try:
        with open(args.json) as source:
            design = json.load(source)
        if "sequencer" not in design["modules"]:
            fail("no module sequencer in the JSON netlist")
        module = design["modules"]["sequencer"]
        kit = {}

        def kit_cell(kind, missing):
            """The kit's subcircuit lines, continuations joined and comments dropped."""
            if kind not in kit:
                try:
                    kit[kind] = subcircuit(args.kit, kind)
                except KitError:
                    fail(missing)
            return kit[kind]

        spef = read_spef(args.spef) if args.spef else None
        components = read_def_components(args.def_file) if args.def_file else None
        instances, capacitors, dropped, used = build(module, kit_cell, PORTS, spef, components)
        text = netlist_text(args.source, instances, capacitors, dropped)
        everything = used + [f"sky130_fd_sc_hd__{cell}" for cell in BENCH_CELLS
                             if f"sky130_fd_sc_hd__{cell}" not in used]
        cells_text = ("* Kit cells of the sequencer and the benches, generated by scripts/synth_sequencer.sh\n"
                      "* from the PDK's sky130_fd_sc_hd.spice. Do not edit.\n"
                      "* Junctions added to every transistor: ad=as=0.29*W um2 and pd=ps=2*(W+0.29) um,\n"
                      "* halved on a net where two or more devices of the same type meet (shared diffusion).\n")
        for kind in everything:
            cells_text += "\n" + "".join(line + "\n" for line in with_junctions(kit_cell(kind, f"the kit has no {kind}")))
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"sequencer_spice: {error}")

    Path(args.netlist).write_text(text)
    Path(args.cells).write_text(cells_text)
    kinds = Counter(line.split()[-1] for line in instances)
    for kind in used:
        print(f"{kinds[kind]:4d} {kind}")
    if dropped:
        print(f"{sum(dropped.values()):4d} placed cells without devices, dropped")
    if capacitors:
        print(f"{len(capacitors):4d} routed nets, {sum(v for n, v in capacitors) * 1e15:.2f} fF of wire capacitance")


if __name__ == "__main__":
    main()
