#!/usr/bin/env python3
"""Writes the sequencer's transistor netlist and its kit cells from the Yosys JSON netlist."""

import argparse
import json
import re
import sys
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


def fail(message):
    sys.exit(f"sequencer_spice: {message}")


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


def net_names(module):
    """A SPICE node name for every net bit of the module."""
    names = {}
    for spice_port in PORTS:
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
    if port_bits != len(PORTS) - 2:
        fail(f"the netlist has {port_bits} port bits, the subcircuit {len(PORTS) - 2}")

    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{position}" if len(net["bits"]) > 1 else ""
                names[bit] = f"{clean}{suffix}"
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--json", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--source", default="scripts/synth_sequencer.sh from rtl/sequencer.sv",
                        help="what the netlist was generated by, for its first line")
    args = parser.parse_args()

    with open(args.json) as source:
        design = json.load(source)
    if "sequencer" not in design["modules"]:
        fail("no module sequencer in the JSON netlist")
    module = design["modules"]["sequencer"]
    names = net_names(module)
    kit = {}

    def kit_cell(kind, missing):
        """The kit's subcircuit lines, continuations joined and comments dropped."""
        if kind not in kit:
            try:
                kit[kind] = subcircuit(args.kit, kind)
            except KitError:
                fail(missing)
        return kit[kind]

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
    for name, cell in sorted(module["cells"].items()):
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
            clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        instances.append(f"X{clean} {' '.join(nodes)} {kind}")

    with open(args.netlist, "w") as netlist:
        netlist.write(f"* Nunvex access sequencer, generated by {args.source}\n")
        netlist.write("* Kit cells are in kitcells.spice. Do not edit.\n")
        netlist.write(f".subckt sequencer {' '.join(PORTS)}\n")
        for line in instances:
            netlist.write(line + "\n")
        netlist.write(".ends sequencer\n")

    everything = used + [f"sky130_fd_sc_hd__{cell}" for cell in BENCH_CELLS if f"sky130_fd_sc_hd__{cell}" not in used]
    with open(args.cells, "w") as cells:
        cells.write("* Kit cells of the sequencer and the benches, generated by scripts/synth_sequencer.sh\n")
        cells.write("* from the PDK's sky130_fd_sc_hd.spice. Do not edit.\n")
        cells.write("* Junctions added to every transistor: ad=as=0.29*W um2 and pd=ps=2*(W+0.29) um,\n")
        cells.write("* halved on a net where two or more devices of the same type meet (shared diffusion).\n")
        for kind in everything:
            cells.write("\n")
            for line in with_junctions(kit_cell(kind, f"the kit has no {kind}")):
                cells.write(line + "\n")

    for kind in used:
        count = sum(1 for cell in module["cells"].values() if cell["type"] == kind)
        print(f"{count:4d} {kind}")


if __name__ == "__main__":
    main()
