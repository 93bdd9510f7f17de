#!/usr/bin/env python3
"""Datasheet plots in doc/, each drawn from the files of one run."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yieldest import butterfly, importance, samplefile  # noqa: E402

CORNERS = ("tt", "ss", "ff", "fs", "sf")
RANGE_COLUMNS = ("process", "vdd", "temp", "access_ns")

# nets of the read deck for the waveform plot, bit 7 reads column 15 at the far end of wl15. The
# extraction is capacitance only, so wl15 is one node from its driver to column 15.
WAVE_NETS = {
    "clk": "v(clk)",
    "phase_clk": "v(phase_clk)",
    "wl15": "v(xdut.wl15)",
    "bl15": "v(xdut.xarray.bl15)",
    "blb15": "v(xdut.xarray.blb15)",
    "sae": "v(xdut.sae)",
    "dout7": "v(dout7)",
}
WAVES_FILE = "read_waves.txt"


class PlotError(ValueError):
    pass


# waveform deck

def waves_deck(source, destination):
    """The read deck with the plot's nets saved and written out after the transient.

    The deck is written below build/, so its includes are made absolute, because signoff
    resolves them against the deck's own folder."""
    text = Path(source).read_text()
    base = Path(source).resolve().parent
    lines, saved, written = [], False, False
    for line in text.splitlines():
        if line.startswith(".include "):
            line = ".include " + str((base / line.split(None, 1)[1]).resolve())
        elif line.startswith("save ") and not saved:
            extra = [net for net in WAVE_NETS.values() if net not in line.split()]
            line = " ".join([line, *extra])
            saved = True
        elif line.startswith("tran ") and saved and not written:
            line += "\nset wr_singlescale\nset wr_vecnames\nwrdata " + WAVES_FILE + " " + " ".join(WAVE_NETS.values())
            written = True
        lines.append(line)
    if not (saved and written):
        raise PlotError(f"{source}: no save line followed by a tran line in its control section")
    lines[0] = "* Nunvex read at the far column with its waveforms written out (from benches/read.sp)"
    Path(destination).parent.mkdir(parents=True, exist_ok=True)
    Path(destination).write_text("\n".join(lines) + "\n")
    return Path(destination)


# measurements

def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames, by vector name."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    if len(lines) < 3:
        raise PlotError(f"{path}: holds no table")
    names = [name.lower() for name in lines[0]]
    if any(len(row) != len(names) for row in lines[1:]):
        raise PlotError(f"{path}: rows and header differ in length")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossing(times, values, level, rising, after=None):
    """Time of the first crossing of level in the given direction after `after`, interpolated."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    start = 0 if after is None else int(np.searchsorted(times, after))
    above = values[start:] > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if not len(edges):
        direction = "rising" if rising else "falling"
        raise PlotError(f"no {direction} crossing of {level:.3f} V after {0 if after is None else after * 1e9:.2f} ns")
    index = start + int(edges[0])
    t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def read_events(waves, clk_edge, vdd):
    """Times after the clk edge (s) of the word line and sense enable on and off and of dout,
    all at 50%, and the bitline split at sense enable (V), for one read of the far column."""
    try:
        time = waves["time"]
        nets = {name: waves[vector] for name, vector in WAVE_NETS.items()}
    except KeyError as error:
        raise PlotError(f"the waveforms lack {error.args[0]}") from None
    # clk overshoots its supply on each edge, so its high level is taken from the upper quarter of samples
    high = float(np.percentile(nets["clk"], 75))
    if abs(high - vdd) > 0.05 * vdd:
        raise PlotError(f"clk sits at {high:.3f} V when high, not at the {vdd:g} V given")
    half = vdd / 2
    clk = crossing(time, nets["clk"], half, True, clk_edge - 0.5e-9)
    word_line = crossing(time, nets["wl15"], half, True, clk)
    word_line_off = crossing(time, nets["wl15"], half, False, word_line)
    sense = crossing(time, nets["sae"], half, True, clk)
    sense_off = crossing(time, nets["sae"], half, False, sense)
    before = nets["dout7"][np.searchsorted(time, clk)] > half
    dout = crossing(time, nets["dout7"], half, not before, clk)
    split = float(np.interp(sense, time, nets["bl15"]) - np.interp(sense, time, nets["blb15"]))
    return {"clk": clk, "word_line": word_line - clk, "word_line_off": word_line_off - clk, "sense": sense - clk,
            "sense_off": sense_off - clk, "access": dout - clk,
            "split": split, "dout_rises": not before}


def running_estimate(samples):
    """Importance-sampled failure probability and its standard error after each sample."""
    points, margins = np.asarray(samples.points, float), np.asarray(samples.margins, float)
    if len(points) < 2 or len(points) != len(margins):
        raise PlotError(f"{samples.region}: needs at least two samples, each with its margin")
    terms = np.where(margins < 0, np.exp(importance.log_weights(points, samples.centre)), 0.0)
    count = np.arange(1, len(terms) + 1)
    mean = np.cumsum(terms) / count
    square = np.cumsum(terms ** 2) / count
    spread = np.maximum(square - mean ** 2, 0.0) * count / np.maximum(count - 1, 1)
    return count, mean, np.sqrt(spread / count)


def combined_running(files):
    """Running sum over the regions of one mode, each read from its sample file; the regions
    must hold the same number of samples."""
    parts = [running_estimate(samplefile.read(path)) for path in files]
    lengths = {len(part[0]) for part in parts}
    if len(lengths) != 1:
        raise PlotError("the regions hold different numbers of samples")
    count = parts[0][0]
    mean = sum(part[1] for part in parts)
    error = np.sqrt(sum(part[2] ** 2 for part in parts))
    return count, mean, error


def gaussian_extrapolation(path):
    """The ordinary Monte Carlo row of the yield record: corner, cells, mean and sigma (V),
    and the two Gaussian tails beside the importance-sampled figure."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    for index, line in enumerate(lines):
        if line.split()[:3] == ["corner", "cells", "mean"]:
            break
    else:
        raise PlotError(f"{path}: has no table of the ordinary Monte Carlo")
    rows = [row.split() for row in lines[index + 2:] if row.strip() and not row.startswith("=")]
    row = rows[0] if rows else []
    if len(row) != 9:
        raise PlotError(f"{path}:{index + 3}: the Monte Carlo row needs nine fields")
    try:
        values = [float(word) for word in (row[1], row[2], row[3], row[4], row[6], row[8])]
    except ValueError:
        raise PlotError(f"{path}:{index + 3}: a field of the Monte Carlo row is not a number") from None
    cells, mean, sigma, smaller_eye, each_eye, sampled = values
    if cells < 10 or sigma <= 0 or min(smaller_eye, each_eye, sampled) <= 0:
        raise PlotError(f"{path}:{index + 3}: the Monte Carlo row holds an impossible value")
    return {"corner": row[0], "cells": int(cells), "mean": mean * 1e-3, "sigma": sigma * 1e-3,
            "smaller_eye": smaller_eye, "each_eye": each_eye, "sampled": sampled}


def read_range(path):
    """Rows of the model's access table as (process, vdd, temp, access_ns)."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = tuple(name.strip() for name in (reader.fieldnames or ()))
            if header != RANGE_COLUMNS:
                raise PlotError(f"{path}: the columns must be {','.join(RANGE_COLUMNS)}, not {','.join(header)}")
            rows = []
            for number, row in enumerate(reader, start=2):
                if None in row or any(value is None for value in row.values()):
                    raise PlotError(f"{path}:{number}: the row has {'more' if None in row else 'fewer'} fields than the header")
                try:
                    values = (row["process"].strip(), float(row["vdd"]), float(row["temp"]), float(row["access_ns"]))
                except ValueError:
                    raise PlotError(f"{path}:{number}: vdd, temp or access_ns is not a number") from None
                if values[0] not in CORNERS or not all(math.isfinite(value) for value in values[1:]):
                    raise PlotError(f"{path}:{number}: '{values[0]}' is not a process corner, or a value is not finite")
                if not (1.0 < values[1] < 2.5 and -60 <= values[2] <= 150 and 0.1 < values[3] < 100):
                    raise PlotError(f"{path}:{number}: a value is outside any range the macro is run at")
                rows.append(values)
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    if not rows:
        raise PlotError(f"{path}: holds no rows")
    return rows


# figures

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return pyplot


def _save(figure, path, source):
    figure.text(0.01, 0.005, source, fontsize=6, color="0.35", ha="left", va="bottom")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Description": f"Generated by scripts/plots.py from {source}"})
    import matplotlib.pyplot as pyplot
    pyplot.close(figure)
    return Path(path)


def butterfly_plot(runs, out, source):
    """Read butterflies of the bitcell at each corner, from the snm bench's run folders."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(4.6, 4.4))
    colours = dict(zip(CORNERS, ("k", "tab:blue", "tab:red", "tab:green", "tab:orange")))
    drawn = 0
    for corner in CORNERS:
        path = Path(runs) / corner / "butterfly.txt"
        table = butterfly.read_table(path)
        try:
            forced, qb, q = table["v(force)"], table["v(xa.qb)"], table["v(xb.q)"]
        except KeyError as error:
            raise PlotError(f"{path}: lacks {error.args[0]}") from None
        eye_q0, eye_q1 = butterfly.eyes(forced, qb, forced, q)
        label = f"{corner}, SNM {min(eye_q0, eye_q1) * 1e3:.0f} mV"
        axes.plot(forced, qb, color=colours[corner], lw=1, label=label)
        axes.plot(q, forced, color=colours[corner], lw=1)
        drawn += 1
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.set_xlim(0, None)
    axes.set_ylim(0, None)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left")
    axes.set_title("Read butterfly, word line on, bitcell schematic")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, out, source)


def read_plot(path, out, source, vdd, clk_edge, before=1.0e-9, after=8.0e-9):
    """One read of the far column against time from the clk edge, with its measured events."""
    waves = read_columns(path)
    events = read_events(waves, clk_edge, vdd)
    time = waves["time"]
    window = (time >= events["clk"] - before) & (time <= events["clk"] + after)
    if window.sum() < 10:
        raise PlotError(f"{path}: fewer than ten points in the plotted window")
    shown = (time[window] - events["clk"]) * 1e9

    def trace(name):
        return waves[WAVE_NETS[name]][window]

    pyplot = _pyplot()
    figure, panels = pyplot.subplots(4, 1, sharex=True, figsize=(6.0, 5.6))
    panels[0].plot(shown, trace("clk"), "k", lw=1, label="clk")
    panels[0].plot(shown, trace("phase_clk"), color="0.6", lw=1, label="phase_clk")
    panels[1].plot(shown, trace("wl15"), "tab:blue", lw=1, label="wl15")
    panels[1].plot(shown, trace("sae"), "tab:red", lw=1, label="sae")
    panels[2].plot(shown, trace("bl15"), "tab:green", lw=1, label="bl15")
    panels[2].plot(shown, trace("blb15"), "tab:purple", lw=1, label="blb15")
    panels[3].plot(shown, trace("dout7"), "k", lw=1, label="dout7")
    marks = (("word_line", panels[1], "wl", 0.75), ("sense", panels[1], "sae", 0.3), ("access", panels[3], "dout", 0.5))
    for key, panel, name, height in marks:
        at = events[key] * 1e9
        panel.axvline(at, color="0.5", ls=":", lw=0.8)
        panel.annotate(f"{name} {at:.2f} ns", (at, vdd * height), xytext=(3, 0), textcoords="offset points", fontsize=7)
    panels[2].annotate(f"split {abs(events['split']) * 1e3:.0f} mV at sae", (events["sense"] * 1e9, vdd * 0.15),
                       xytext=(3, 0), textcoords="offset points", fontsize=7)
    for panel in panels:
        panel.set_ylabel("V")
        panel.set_ylim(-0.1, vdd + 0.15)
        panel.grid(alpha=0.3)
        panel.legend(loc="center right")
    panels[-1].set_xlabel("time from the clk edge (ns)")
    direction = "1" if events["dout_rises"] else "0"
    panels[0].set_title(f"Read of a {direction} at the far column, ss, {vdd:g} V, extracted column and sense amplifier")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, out, source)
    return events


def range_plot(path, out, source, limit_ns=4.5, stretch_ns=3.5):
    """Read access of the model over supply, one line for each process and temperature."""
    rows = read_range(path)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(5.2, 3.8))
    colours = dict(zip(CORNERS, ("k", "tab:blue", "tab:red", "tab:green", "tab:orange")))
    styles = ("-", "--", ":", "-.")
    temps = sorted({row[2] for row in rows})
    for process in [corner for corner in CORNERS if any(row[0] == corner for row in rows)]:
        for index, temp in enumerate(temps):
            chosen = sorted((row[1], row[3]) for row in rows if row[0] == process and row[2] == temp)
            if not chosen:
                continue
            supply, access = zip(*chosen)
            axes.plot(supply, access, color=colours[process], ls=styles[index % len(styles)], marker="o", ms=3,
                      lw=1, label=f"{process}, {temp:g} C")
    axes.axhline(limit_ns, color="tab:red", lw=1)
    axes.axhline(stretch_ns, color="tab:red", lw=0.8, ls="--")
    axes.text(axes.get_xlim()[0], limit_ns, " limit 4.5 ns", va="bottom", fontsize=7, color="tab:red")
    axes.text(axes.get_xlim()[0], stretch_ns, " stretch 3.5 ns", va="bottom", fontsize=7, color="tab:red")
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("read access, clk to dout (ns)")
    axes.grid(alpha=0.3)
    axes.legend(ncol=2, loc="lower left")
    axes.set_title("Read access over supply and temperature, real-number model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, out, source)


def yield_plot(folder, record, out, source):
    """Running importance-sampled estimates of both failure modes, and the read-SNM figure
    beside the Gaussian extrapolations of ordinary Monte Carlo."""
    folder = Path(folder)
    write_files = sorted((folder / "write").glob("*/samples_write*.txt"))
    snm_files = sorted((folder / "snm").glob("*/samples_eye_q*.txt"))
    if len(write_files) != 2 or len(snm_files) != 2:
        raise PlotError(f"{folder}: needs the two write and the two read-SNM sample files of one corner each")
    gaussian = gaussian_extrapolation(record)
    if samplefile.read(snm_files[0]).corner != gaussian["corner"]:
        raise PlotError(f"{record}: its Monte Carlo is at {gaussian['corner']}, the read-SNM samples are not")
    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, 3, figsize=(10.0, 3.4), gridspec_kw={"width_ratios": (1, 1, 0.9)})
    finals = {}
    for panel, files, title in ((panels[0], write_files, "write failure"), (panels[1], snm_files, "read-SNM failure")):
        corner = samplefile.read(files[0]).corner
        count, mean, error = combined_running(files)
        start = 20
        panel.fill_between(count[start:], np.maximum(mean - error, mean * 1e-3)[start:], (mean + error)[start:],
                           color="tab:blue", alpha=0.25, lw=0, label="one standard error")
        panel.plot(count[start:], mean[start:], "tab:blue", lw=1, label="estimate")
        panel.set_yscale("log")
        panel.set_xlabel("shifted samples a region")
        panel.set_title(f"{title} at {corner}\n{mean[-1]:.2e}, relative error {error[-1] / mean[-1]:.3f}")
        panel.grid(alpha=0.3, which="both")
        panel.legend(loc="lower right")
        finals[title] = (corner, mean[-1], error[-1])
    panels[0].set_ylabel("p_fail")
    corner, sampled, error = finals["read-SNM failure"]
    labels = ("importance\nsampled", "Gaussian,\neach eye", "Gaussian,\nsmaller eye")
    values = (sampled, gaussian["each_eye"], gaussian["smaller_eye"])
    panels[2].bar(range(3), values, color=("tab:blue", "0.6", "0.6"), bottom=1e-100)
    panels[2].set_yscale("log")
    panels[2].set_ylim(1e-95, 1e-40)
    panels[2].set_xticks(range(3), labels)
    for index, value in enumerate(values):
        panels[2].text(index, value * 30, f"{value:.1e}", ha="center", fontsize=7)
    panels[2].set_title(f"read-SNM failure at {gaussian['corner']}, Gaussian fit\nof {gaussian['cells']} plain cells "
                        f"(mean {gaussian['mean'] * 1e3:.1f} mV,\nsigma {gaussian['sigma'] * 1e3:.1f} mV)")
    panels[2].grid(alpha=0.3, axis="y")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    _save(figure, out, source)
    return finals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the read deck with its waveforms saved")
    deck.add_argument("--source", type=Path, default=ROOT / "benches" / "read.sp")
    deck.add_argument("--out", type=Path, required=True)
    for name, inputs in (("butterfly", ("runs",)), ("read", ("waves",)), ("range", ("table",)),
                         ("yield", ("samples", "record"))):
        command = commands.add_parser(name)
        for argument in inputs:
            command.add_argument(argument, type=Path)
        command.add_argument("--out", type=Path, required=True)
        command.add_argument("--source", required=True, help="the run named under the plot")
        if name == "read":
            command.add_argument("--vdd", type=float, required=True)
            command.add_argument("--edge-ns", type=float, required=True, help="clk edge of the read shown")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "deck":
            print(f"wrote {waves_deck(arguments.source, arguments.out)}")
        elif arguments.command == "butterfly":
            print(f"wrote {butterfly_plot(arguments.runs, arguments.out, arguments.source)}")
        elif arguments.command == "read":
            events = read_plot(arguments.waves, arguments.out, arguments.source, arguments.vdd, arguments.edge_ns * 1e-9)
            print(f"word_line_ns = {events['word_line'] * 1e9:.3f}")
            print(f"word_line_off_ns = {events['word_line_off'] * 1e9:.3f}")
            print(f"sense_ns = {events['sense'] * 1e9:.3f}")
            print(f"sense_off_ns = {events['sense_off'] * 1e9:.3f}")
            print(f"access_ns = {events['access'] * 1e9:.3f}")
            print(f"split_mv = {abs(events['split']) * 1e3:.1f}")
            print(f"wrote {arguments.out}")
        elif arguments.command == "range":
            print(f"wrote {range_plot(arguments.table, arguments.out, arguments.source)}")
        else:
            finals = yield_plot(arguments.samples, arguments.record, arguments.out, arguments.source)
            for title, (corner, value, error) in finals.items():
                print(f"{title} at {corner}: p_fail {value:.4e}, rel_error {error / value:.4f}")
            print(f"wrote {arguments.out}")
    except (PlotError, butterfly.ButterflyError, samplefile.SampleFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
