"""Devices of the bitcell, as drawn in its subcircuit file."""

import re
from dataclasses import dataclass
from pathlib import Path

from .kit import KitError, assignments, subcircuit

DEFAULT_NETLIST = Path(__file__).resolve().parent.parent / "cells" / "bitcell.spice"
PORTS = ("bl", "blb", "wl", "vdd", "vss")


@dataclass(frozen=True)
class Device:
    name: str       # instance name without the X, as pd0
    model: str
    drain: str
    gate: str
    source: str
    width: float    # um
    length: float   # um

    def path(self, instance):
        """ngspice name of the transistor inside the kit subcircuit of this device."""
        return f"m.{instance}.x{self.name}.m{self.model}"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple

    def index(self, name):
        return [device.name for device in self.devices].index(name)

    def mirror(self):
        """Permutation that swaps each device with its twin on the other side (pd0 and pd1)."""
        names = [device.name for device in self.devices]
        order = []
        for name in names:
            twin = re.sub(r"[01]$", lambda match: "1" if match.group(0) == "0" else "0", name)
            if twin == name or twin not in names:
                raise KitError(f"device {name} of {self.name} has no twin to mirror it")
            order.append(names.index(twin))
        return tuple(order)


def read(path=DEFAULT_NETLIST, name="bitcell"):
    lines = subcircuit(path, name)
    ports = tuple(word.lower() for word in lines[0].split()[2:] if "=" not in word)
    if ports != PORTS:
        raise KitError(f"{path}: {name} has ports {' '.join(ports)}, where {' '.join(PORTS)} is expected")
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise KitError(f"{path}: {words[0]} is not a kit transistor instance")
        values = assignments(line)
        try:
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise KitError(f"{path}: {words[0]} needs numeric w and l") from None
        if "m" in values or "mult" in values:
            raise KitError(f"{path}: {words[0]} carries a multiplier, which the mismatch model would share")
        drain, gate, source, _, model = (word.lower() for word in words[1:6])
        devices.append(Device(words[0][1:].lower(), model, drain, gate, source, width, length))
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    if not {"q", "qb"} <= nodes:
        raise KitError(f"{path}: {name} has no storage nodes named q and qb")
    if len(devices) != 6:
        raise KitError(f"{path}: {name} has {len(devices)} transistors, where a 6T cell has six")
    return Cell(name, ports, tuple(devices))
