"""Failure probability of one bitcell region by search and shifted sampling."""

import concurrent.futures
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import importance, samplefile, search, spice

# Random streams, kept apart so that each purpose sees its own fixed draws.
SHIFTED, SPHERE, ORDINARY = 1, 2, 3


@dataclass
class RegionResult:
    region: str
    devices: tuple
    sigma: np.ndarray
    found: search.Point
    estimate: importance.Estimate
    nominal: float
    samples_file: Path
    simulations: int


@dataclass
class Target:
    """A failure region and the margin that decides it, at points in sigma per device."""
    mode: str
    region: str
    corner: str
    devices: tuple
    sigma: np.ndarray
    margin: object


def open_worker(mode, region, setup, folder):
    regions = (region,) if mode == "write" else spice.REGIONS[mode]
    return spice.Worker(mode, setup, Path(folder) / region, regions)


def target(worker, region):
    """The region's margin as simulated by a worker, in volts."""
    sigma = spice.sigma_per_device(worker.cell)

    def margin(point):
        return worker.margins(np.asarray(point, float) * sigma)[region]

    return Target(worker.mode, region, worker.setup.corner, tuple(device.name for device in worker.cell.devices),
                  sigma, margin)


def rng(seed, region_index, purpose):
    return np.random.default_rng([int(seed), int(region_index), int(purpose)])


def estimate_region(aim, region_index, count, seed, folder):
    """Search for the failure point, sample around it, and estimate from the file read back."""
    found = search.hasofer_lind(aim.margin, len(aim.devices))
    points = importance.draw(found.point, count, rng(seed, region_index, SHIFTED))
    margins = np.array([aim.margin(point) for point in points])
    path = samplefile.write(Path(folder) / f"samples_{aim.region}.txt", samplefile.Samples(
        aim.mode, aim.region, aim.corner, int(seed), aim.devices, aim.sigma, found.point, points, margins))
    stored = samplefile.read(path)
    if stored.region != aim.region or stored.devices != aim.devices or len(stored.points) != count:
        raise samplefile.SampleFileError(f"{path}: does not hold the {count} samples of {aim.region} that were written")
    result = importance.estimate(stored.points, stored.margins, stored.centre)
    return RegionResult(aim.region, aim.devices, aim.sigma, found, result, found.history[0][1], path,
                        found.evaluations + count)


def in_parallel(jobs, workers):
    """Run callables on up to `workers` threads, each one driving its own ngspice."""
    if workers <= 1:
        return [job() for job in jobs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return [future.result() for future in [pool.submit(job) for job in jobs]]


def estimate_mode(mode, setup, folder, count, seed, workers=2):
    """Both mirrored regions of a failure mode, each with its own search and samples."""
    def job(index, region):
        def run():
            with open_worker(mode, region, setup, folder) as worker:
                return estimate_region(target(worker, region), index, count, seed, folder)
        return run

    regions = spice.REGIONS[mode]
    results = in_parallel([job(index, region) for index, region in enumerate(regions)], workers)
    return results, importance.combined(result.estimate for result in results)


def report(mode, results, total):
    """Figure lines, one `name = number` each."""
    lines = [f"p_fail = {total.p_fail:.4e}", f"rel_error = {total.rel_error:.4f}", f"samples = {total.samples}",
             f"beta = {min(result.found.beta for result in results):.4f}",
             f"simulations = {sum(result.simulations for result in results)}"]
    for result in results:
        name = result.region
        lines += [f"p_fail_{name} = {result.estimate.p_fail:.4e}", f"rel_error_{name} = {result.estimate.rel_error:.4f}",
                  f"samples_{name} = {result.estimate.samples}", f"failures_{name} = {result.estimate.failures}",
                  f"beta_{name} = {result.found.beta:.4f}", f"nominal_{name}_mv = {result.nominal * 1e3:.3f}"]
        lines += [f"point_{name}_{device}_sigma = {value:.4f}" for device, value in zip(result.devices, result.found.point)]
    return lines
