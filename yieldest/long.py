"""The recorded long estimator run behind `make yield`."""

import argparse
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import checks, corners, estimator, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nunvex.limits.toml"
TITLES = {"write": "Write failure", "snm": "Read-SNM failure"}


def kit_corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def region_job(mode, corner, index, arguments, folder):
    """Search, shifted samples, sphere check and (for the read) plain draws of one region."""
    setup = spice.Setup.kit_corner(corner["process"], corner["vdd"], corner["temp"], name=corner["name"])
    folder = Path(folder) / mode / corner["name"]
    regions = spice.REGIONS[mode]
    region = regions[index]

    def run():
        started = time.monotonic()
        with estimator.open_worker(mode, region, setup, folder) as worker:
            aim = estimator.target(worker, region)
            result = estimator.estimate_region(aim, index, arguments.samples, arguments.seed, folder)
            sphere = checks.sphere(aim, result.found, arguments.sphere,
                                   estimator.rng(arguments.seed, index, estimator.SPHERE))
            draws = []
            if mode == "snm" and arguments.mc:
                # Each region's worker takes its own share of the plain draws.
                share = arguments.mc // len(regions) + (index < arguments.mc % len(regions))
                draws = checks.ordinary(lambda point: worker.margins(point * aim.sigma), share,
                                        len(aim.devices), estimator.rng(arguments.seed, index, estimator.ORDINARY))
        print(f"{mode} {corner['name']} {region}: beta {result.found.beta:.3f}, p_fail {result.estimate.p_fail:.3e}, "
              f"rel_error {result.estimate.rel_error:.3f}, sphere {sphere.failures} of {sphere.samples} failed "
              f"({sphere.unexplained} unexplained), {time.monotonic() - started:.0f} s", flush=True)
        return result, sphere, draws, time.monotonic() - started
    return run


def gather(mode, corner, parts):
    results = [part[0] for part in parts]
    draws = [draw for part in parts for draw in part[2]]
    return {"mode": mode, "corner": corner, "results": results,
            "total": estimator.importance.combined(result.estimate for result in results),
            "spheres": [part[1] for part in parts], "extrapolation": checks.extrapolations(draws) if draws else None,
            "seconds": max(part[3] for part in parts)}


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def _revision():
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                               text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return found.stdout.strip() or "a tree with no commit yet"


def _decades(extrapolated, sampled):
    try:
        return f"{checks.decades_apart(extrapolated, sampled):+.2f}"
    except ValueError:
        return "undefined (a zero estimate)"


def document(runs, arguments, command, seconds):
    lines = ["Bitcell yield results", "=====================", "",
             f"These results were written by ``{command}`` at revision {_revision()}, in "
             f"{seconds / 60:.1f} minutes on {arguments.workers} workers. Each failure region had its own "
             f"minimum-norm search and {arguments.samples} samples of a unit Gaussian centred on its failure point. "
             f"The sphere check drew {arguments.sphere} points a region at 1.1 times the region's beta, and the "
             f"ordinary Monte Carlo of the read margin drew {arguments.mc} cells a corner. Seeds start at "
             f"{arguments.seed}. Every figure is from the schematic.", ""]
    first = runs[0]["results"][0]
    lines += ["Each threshold sigma is the kit's closed-form mismatch at the drawn size.", ""]
    lines += _table(["device", *first.devices], [["sigma (mV)", *(f"{value * 1e3:.2f}" for value in first.sigma)]])
    seen = {run["corner"]["name"]: run["corner"] for run in runs}
    lines += _table(["corner", "process", "vdd (V)", "temp (C)"],
                    [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}"] for name, corner in seen.items()])
    for mode in arguments.modes:
        chosen = [run for run in runs if run["mode"] == mode]
        if not chosen:
            continue
        lines += [TITLES[mode], "-" * len(TITLES[mode]), ""]
        rows = []
        for run in chosen:
            for result in run["results"]:
                rows.append([run["corner"]["name"], result.region, f"{result.found.beta:.3f}",
                             f"{result.estimate.p_fail:.3e}", f"{result.estimate.rel_error:.3f}",
                             result.estimate.samples, result.estimate.failures,
                             " ".join(f"{value:+.2f}" for value in result.found.point)])
            rows.append([run["corner"]["name"], "both", "", f"{run['total'].p_fail:.3e}",
                         f"{run['total'].rel_error:.3f}", run["total"].samples, run["total"].failures, ""])
        devices = " ".join(chosen[0]["results"][0].devices)
        lines += _table(["corner", "region", "beta", "p_fail", "rel_error", "samples", "failures",
                         f"failure point, sigma ({devices})"], rows)
        worst = corners.worst_corner(corners.CornerResult(run["corner"]["name"], run["total"].p_fail,
                                                          run["total"].rel_error) for run in chosen)
        lines += [f"The worst of the corners run is {worst.corner}, with p_fail {worst.p_fail:.3e} "
                  f"(relative error {worst.rel_error:.3f}).", ""]
        sphere_rows = [[run["corner"]["name"], sphere.region, f"{sphere.radius:.3f}", sphere.samples, sphere.failures,
                        sphere.unexplained, f"{sphere.widest_angle_deg:.1f}" if sphere.failures else ""] for run in chosen for sphere in run["spheres"]]
        share = checks.cone_fraction(len(chosen[0]["results"][0].devices))
        lines += ["On the sphere, a failure is unexplained when it lies more than twice the flat-surface "
                  "cone angle from its region's failure point. A further region as likely as the one found "
                  f"would hold {100 * share:.2f}% of the sphere, which is about {share * arguments.sphere:.1f} of "
                  f"the {arguments.sphere} points, so it would show up as unexplained failures.", ""]
        lines += _table(["corner", "region", "radius", "samples", "failures", "unexplained", "widest angle (deg)"],
                        sphere_rows)
        if mode == "snm":
            rows = []
            for run in chosen:
                if not run["extrapolation"]:
                    continue
                cell, eyes = run["extrapolation"]
                by_eyes = sum(eye.p_fail for eye in eyes)
                sampled = run["total"].p_fail
                rows.append([run["corner"]["name"], cell.samples, f"{cell.mean * 1e3:.1f}", f"{cell.deviation * 1e3:.1f}",
                             f"{cell.p_fail:.3e}", _decades(cell.p_fail, sampled), f"{by_eyes:.3e}",
                             _decades(by_eyes, sampled), f"{sampled:.3e}"])
            if rows:
                lines += ["The ordinary Monte Carlo fits a Gaussian to the smaller eye of each cell, and "
                          "separately to each eye with the two tails added. Both extrapolations are printed "
                          "beside the importance-sampled figure, each with the signed factor between them in "
                          "decades (log10 of the Gaussian over the importance-sampled probability). A negative "
                          "factor means that the Gaussian counts fewer failures, so it overstates the yield.", ""]
                lines += _table(["corner", "cells", "mean (mV)", "sigma (mV)", "Gaussian, smaller eye", "decades",
                                 "Gaussian, each eye", "decades", "importance sampled"], rows)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yieldest.long")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--samples", type=int, default=3000, help="shifted samples a region")
    parser.add_argument("--sphere", type=int, default=3000, help="sphere points a region")
    parser.add_argument("--mc", type=int, default=2000, help="ordinary Monte Carlo cells a read corner")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--write-corners", default="ss")
    parser.add_argument("--snm-corners", default="ff")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "yield")
    arguments = parser.parse_args(argv)
    arguments.modes = ("write", "snm")
    command = "python3 -m yieldest.long " + " ".join(shlex.quote(word) for word in (sys.argv[1:] if argv is None else argv))

    started = time.monotonic()
    try:
        known = kit_corners()
        wanted = [(mode, name) for mode, names in (("write", arguments.write_corners), ("snm", arguments.snm_corners))
                  for name in filter(None, names.split(","))]
        for _, name in wanted:
            if name not in known:
                raise ValueError(f"corner {name} is not one of {', '.join(known)}")
        jobs = [region_job(mode, known[name], index, arguments, arguments.folder)
                for mode, name in wanted for index in range(len(spice.REGIONS[mode]))]
        parts = estimator.in_parallel(jobs, arguments.workers)
        runs = []
        for mode, name in wanted:
            count = len(spice.REGIONS[mode])
            runs.append(gather(mode, known[name], parts[:count]))
            parts = parts[count:]
        for run in runs:
            total, name = run["total"], run["corner"]["name"]
            print(f"{run['mode']} {name}: p_fail {total.p_fail:.3e}, rel_error {total.rel_error:.3f}, "
                  f"{total.samples} samples, beta {min(result.found.beta for result in run['results']):.3f}")
            if run["extrapolation"]:
                cell, eyes = run["extrapolation"]
                by_eyes = sum(eye.p_fail for eye in eyes)
                print(f"snm {name}: Gaussian extrapolation {cell.p_fail:.3e} (smaller eye, "
                      f"{_decades(cell.p_fail, total.p_fail)} decades), {by_eyes:.3e} (each eye, "
                      f"{_decades(by_eyes, total.p_fail)} decades), importance sampled {total.p_fail:.3e}")
        text = document(runs, arguments, command, time.monotonic() - started)
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
