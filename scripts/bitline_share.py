#!/usr/bin/env python3
"""Share of the supply current that restores the bitlines, from a power-bench run with the column extracted.

Run as: python3 scripts/bitline_share.py build/signoff/nunvex.sim.power/spec/power/tt
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

# the simulator settings of signoff's own runs, so the rerun gives the same idd_ua
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
COLUMNS = 16
MODEL = "sky130_fd_pr__pfet_01v8"


def pullups(netlist):
    """Instance names of the column's precharge pull-ups: pfets gated by pre_n between vdd and bl or blb."""
    block = re.search(r"(?ims)^\.subckt\s+column\s.*?^\.ends", netlist)
    if not block:
        raise ValueError("the netlist holds no column subcircuit")
    found = []
    for line in block[0].replace("\n+", " ").split("\n"):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != MODEL:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == "pre_n" and {drain, source} in ({"vdd", "bl"}, {"vdd", "blb"}):
            found.append(words[0].lower())
    if len(found) != 2:
        raise ValueError(f"expected two precharge pull-ups in the column, found {len(found)}: {found}")
    return found


def measured_deck(deck, names, start_ns, end_ns):
    """The power deck with every pull-up's average current saved, measured and summed after idd_ua."""
    vectors = [f"@m.xdut.xarray.xc{column}.{name}.m{MODEL}[id]" for column in range(COLUMNS) for name in names]
    save = re.search(r"(?m)^save .*$", deck)
    anchor = re.search(r"(?m)^print idd_ua$", deck)
    if not save or not anchor:
        raise ValueError("the deck has no save line or no idd_ua")
    lines = ["let bitline = 0"]
    for number, vector in enumerate(vectors):
        # the sign of id follows which end the extraction named the drain, and a pull-up's
        # current only ever flows from vdd into its bitline, so each one counts by its size
        lines += [f"meas tran pullup{number} avg {vector} from={start_ns}n to={end_ns}n",
                  f"let bitline = bitline + abs(pullup{number})"]
    lines += ["let bitline_ua = bitline * 1e6", "print bitline_ua",
              "let bitline_share_pct = 100 * bitline_ua / idd_ua", "print bitline_share_pct"]
    deck = deck[:anchor.end()] + "\n" + "\n".join(lines) + deck[anchor.end():]
    return deck[:save.end()] + " " + " ".join(vectors) + deck[save.end():]


def window(deck):
    found = re.search(r"(?m)^meas tran supply avg i\(vdd\) from=([\d.]+)n to=([\d.]+)n", deck)
    if not found:
        raise ValueError("the deck has no supply measure to take the window from")
    return found[1], found[2]


def figures(log):
    values = {name: float(value) for name, value in re.findall(r"(?m)^(idd_ua|bitline_ua|bitline_share_pct) = (\S+)", log)}
    if len(values) != 3:
        raise ValueError("the rerun printed no bitline figures")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of a power-bench run that signoff left")
    arguments = parser.parse_args()
    folder = arguments.run.parent / (arguments.run.name + "_bitline_share")
    folder.mkdir(exist_ok=True)
    netlist = (arguments.run / "cells.spice").read_text()
    deck = (arguments.run / "run.sp").read_text()
    (folder / "run.sp").write_text(measured_deck(deck, pullups(netlist), *window(deck)))
    shutil.copy(arguments.run / "cells.spice", folder / "cells.spice")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^error", done.stdout + done.stderr):
        sys.exit(f"ngspice failed, see {folder / 'run.log'}")
    for name, value in figures(done.stdout).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
