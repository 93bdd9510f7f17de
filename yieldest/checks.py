"""Checks beside the importance-sampled figure: a sphere outside the failure
point, and ordinary Monte Carlo of the read margin with a Gaussian tail."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import betainc
from scipy.stats import norm


@dataclass
class SphereCheck:
    region: str
    radius: float
    samples: int
    failures: int
    unexplained: int
    widest_angle_deg: float


def on_sphere(count, dimension, radius, rng):
    directions = rng.standard_normal((count, dimension))
    return radius * directions / np.linalg.norm(directions, axis=1, keepdims=True)


def sphere(aim, found, count, rng, factor=1.1):
    """Sample a sphere just outside the failure point and look for failures that its
    own region does not explain.

    A flat limit surface at distance beta meets a sphere of radius r inside the cone of
    half-angle acos(beta / r) about the failure point. Failures more than twice that
    angle away point to a further region that the search did not find."""
    radius = factor * found.beta
    points = on_sphere(count, len(found.point), radius, rng)
    margins = np.array([aim.margin(point) for point in points])
    failed = points[margins < 0]
    if len(failed):
        cosine = failed @ found.point / (radius * found.beta)
        angles = np.degrees(np.arccos(np.clip(cosine, -1, 1)))
    else:
        angles = np.zeros(0)
    limit = 2 * math.degrees(math.acos(1 / factor))
    return SphereCheck(aim.region, radius, count, int(len(failed)), int(np.sum(angles > limit)),
                       float(angles.max()) if len(angles) else 0.0)


def cone_fraction(dimension, factor=1.1):
    """Share of a sphere of radius factor * beta that lies beyond a flat limit surface at beta."""
    if dimension < 2 or factor <= 1:
        raise ValueError("the sphere needs two or more dimensions and a radius beyond beta")
    return float(betainc((dimension - 1) / 2, 0.5, 1 - 1 / factor ** 2) / 2)


@dataclass
class GaussianTail:
    name: str
    mean: float
    deviation: float
    samples: int
    observed_failures: int

    @property
    def p_fail(self):
        """Probability below zero of the fitted Gaussian."""
        return float(norm.cdf(-self.mean / self.deviation))

    @property
    def beta(self):
        return self.mean / self.deviation


def gaussian_tail(name, values):
    values = np.asarray(values, float)
    if len(values) < 10 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: a Gaussian fit needs at least ten finite values")
    return GaussianTail(name, float(values.mean()), float(values.std(ddof=1)), len(values), int(np.sum(values < 0)))


def ordinary(margins, count, dimension, rng):
    """Margins of `count` plain draws of the thresholds, as an array of dicts."""
    return [margins(point) for point in rng.standard_normal((count, dimension))]


def extrapolations(draws):
    """Gaussian tails of the read margin: the cell's smaller eye fitted as one
    Gaussian, and each eye fitted on its own with the two tails added."""
    eye_q0 = [draw["eye_q0"] for draw in draws]
    eye_q1 = [draw["eye_q1"] for draw in draws]
    cell = gaussian_tail("smaller eye", np.minimum(eye_q0, eye_q1))
    eyes = [gaussian_tail("eye_q0", eye_q0), gaussian_tail("eye_q1", eye_q1)]
    return cell, eyes


def decades_apart(extrapolated, sampled):
    """Signed log10 of the Gaussian extrapolation over the importance-sampled failure
    probability. Below zero the Gaussian counts fewer failures, so it overstates yield."""
    if not (extrapolated > 0 and sampled > 0) or not (math.isfinite(extrapolated) and math.isfinite(sampled)):
        raise ValueError("both failure probabilities must be positive and finite")
    return math.log10(extrapolated) - math.log10(sampled)
