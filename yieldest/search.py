"""Most probable failure point of a margin in unit-Gaussian space."""

from dataclasses import dataclass, field

import numpy as np


class SearchError(RuntimeError):
    pass


@dataclass
class Point:
    point: np.ndarray       # failure point, sigma per device
    margin: float           # margin there, close to zero
    gradient: np.ndarray    # margin per sigma at the point
    iterations: int
    evaluations: int
    history: list = field(default_factory=list)

    @property
    def beta(self):
        return float(np.linalg.norm(self.point))

    @property
    def direction(self):
        """Unit vector towards failure; its entries rank the devices."""
        return -self.gradient / np.linalg.norm(self.gradient)


def gradient(margin, point, value, step):
    """Forward differences, one evaluation per device."""
    found = np.empty(len(point))
    for index in range(len(point)):
        moved = point.copy()
        moved[index] += step
        found[index] = (margin(moved) - value) / step
    return found


def hasofer_lind(margin, dimension, step=0.1, tolerance=0.01, iterations=30, start=None):
    """Hasofer-Lind iteration with a merit line search (the improved HL-RF form).

    Each step goes to the foot of the perpendicular from the origin on the margin's
    linearisation. A step is halved while it does not lower the merit, half the
    squared distance plus a weighted absolute margin, which keeps the iteration from
    bouncing where the margin bends."""
    evaluations = 0

    def measure(point):
        nonlocal evaluations
        evaluations += 1
        value = float(margin(point))
        if not np.isfinite(value):
            raise SearchError(f"the margin is not finite at {np.round(point, 3).tolist()}")
        return value

    point = np.zeros(dimension) if start is None else np.asarray(start, float).copy()
    value = measure(point)
    slope = gradient(measure, point, value, step)
    history = [(point.copy(), value)]
    for iteration in range(1, iterations + 1):
        size = float(slope @ slope)
        if size == 0:
            raise SearchError("the margin does not change with any threshold")
        target = (float(slope @ point) - value) / size * slope
        move = target - point
        weight = 2 * max(np.linalg.norm(point) / np.sqrt(size), 1 / np.sqrt(size))

        def merit(candidate, candidate_value):
            return 0.5 * float(candidate @ candidate) + weight * abs(candidate_value)

        scale, before = 1.0, merit(point, value)
        while True:
            trial = point + scale * move
            trial_value = measure(trial)
            if merit(trial, trial_value) < before or scale < 1 / 32:
                break
            scale /= 2
        shift = float(np.linalg.norm(trial - point))
        point, value = trial, trial_value
        history.append((point.copy(), value))
        slope = gradient(measure, point, value, step)
        if shift < tolerance and abs(value) / np.linalg.norm(slope) < tolerance:
            return Point(point, value, slope, iteration, evaluations, history)
    raise SearchError(f"no failure point within {iterations} iterations "
                      f"(last at beta {np.linalg.norm(point):.3f}, margin {value:.4g})")
