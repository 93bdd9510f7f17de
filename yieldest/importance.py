"""Mean-shift importance sampling of a failure probability."""

import math
from dataclasses import dataclass

import numpy as np


class EstimateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Estimate:
    p_fail: float
    variance: float
    samples: int
    failures: int

    @property
    def rel_error(self):
        return math.sqrt(self.variance) / self.p_fail

    def __add__(self, other):
        return Estimate(self.p_fail + other.p_fail, self.variance + other.variance,
                        self.samples + other.samples, self.failures + other.failures)


def log_weights(points, centre):
    """Log of the true density over the shifted one, both unit Gaussians."""
    centre = np.asarray(centre, float)
    return -np.asarray(points, float) @ centre + 0.5 * float(centre @ centre)


def draw(centre, count, rng):
    """Points of a unit Gaussian centred on the failure point."""
    centre = np.asarray(centre, float)
    return centre + rng.standard_normal((count, len(centre)))


def estimate(points, margins, centre):
    """Failure probability from samples of the shifted Gaussian, failure being a
    negative margin, with the variance of the estimate."""
    points, margins = np.asarray(points, float), np.asarray(margins, float)
    if points.ndim != 2 or len(points) != len(margins) or len(points) < 2:
        raise EstimateError("an estimate needs at least two samples, each with its margin")
    failed = margins < 0
    if not failed.any():
        raise EstimateError(f"none of {len(points)} samples failed, so the shifted Gaussian missed the failure region")
    terms = np.where(failed, np.exp(log_weights(points, centre)), 0.0)
    p_fail = float(terms.mean())
    variance = float(terms.var(ddof=1)) / len(terms)
    return Estimate(p_fail, variance, len(terms), int(failed.sum()))


def combined(estimates):
    """Sum over disjoint failure regions, each sampled on its own."""
    estimates = list(estimates)
    if not estimates:
        raise EstimateError("no region was estimated")
    total = estimates[0]
    for part in estimates[1:]:
        total = total + part
    return total
