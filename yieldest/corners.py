"""Worst corner of a set of failure estimates."""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class CornerResult:
    corner: str
    p_fail: float
    rel_error: float = 0.0


def worst_corner(results):
    """The result with the highest failure probability.

    Ties go to the larger upper bound, p_fail (1 + rel_error), and then to the corner
    name, so the choice never depends on the order of the results."""
    results = list(results)
    if not results:
        raise ValueError("no corner results to choose from")
    names = [result.corner for result in results]
    if len(set(names)) != len(names):
        raise ValueError(f"a corner appears twice among {', '.join(names)}")
    for result in results:
        if not (math.isfinite(result.p_fail) and result.p_fail >= 0 and math.isfinite(result.rel_error)):
            raise ValueError(f"corner {result.corner} has no usable estimate ({result.p_fail}, {result.rel_error})")
    return max(results, key=lambda result: (result.p_fail, result.p_fail * (1 + result.rel_error), result.corner))
