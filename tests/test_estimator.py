import numpy as np
import pytest
from scipy.stats import norm

from yieldest import estimator, importance, search

DEVICES = ("pd0", "pd1", "pu0", "pu1", "pg0", "pg1")
BETA = 6.4
COUNT = 800


def linear(direction, beta=BETA):
    direction = np.asarray(direction, float) / np.linalg.norm(direction)
    return lambda point: beta - float(direction @ np.asarray(point))


def region(name, margin):
    return estimator.Target("write", name, "test", DEVICES, np.full(6, 0.025), margin)


def within_quoted_error(found, exact):
    return abs(found.p_fail - exact) <= 3 * found.rel_error * found.p_fail


@pytest.mark.parametrize("direction", [np.eye(6)[4], np.ones(6), [1, -1, 1, -1, 1, -1]],
                         ids=["axis", "diagonal", "alternating"])
def test_linear_margin_one_region(tmp_path, direction):
    result = estimator.estimate_region(region("write0", linear(direction)), 0, COUNT, 7, tmp_path)
    exact = norm.sf(BETA)

    assert result.found.beta == pytest.approx(BETA, abs=1e-6)
    assert np.allclose(result.found.direction, np.asarray(direction) / np.linalg.norm(direction))
    assert result.estimate.samples == COUNT
    assert 0.05 < result.estimate.rel_error < 0.2
    assert within_quoted_error(result.estimate, exact)


def test_two_mirrored_regions_add(tmp_path):
    first = np.array([0.3, -0.2, 0.4, 0.0, 1.0, 0.1])
    mirror = first[[1, 0, 3, 2, 5, 4]]
    results = [estimator.estimate_region(region(name, linear(direction)), index, COUNT, 7, tmp_path)
               for index, (name, direction) in enumerate([("write0", first), ("write1", mirror)])]
    total = importance.combined(result.estimate for result in results)

    # The two half-spaces overlap with a probability far below the error.
    exact = 2 * norm.sf(BETA)
    for result in results:
        assert 0.05 < result.estimate.rel_error < 0.2
        assert within_quoted_error(result.estimate, norm.sf(BETA))
    assert total.samples == 2 * COUNT
    assert total.rel_error < max(result.estimate.rel_error for result in results)
    assert within_quoted_error(total, exact)


def test_shallow_tail():
    """At beta 2 the shifted and the true densities overlap widely."""
    margin = linear(np.ones(6), 2.0)
    found = search.hasofer_lind(margin, 6)
    points = importance.draw(found.point, 4000, np.random.default_rng(3))
    result = importance.estimate(points, [margin(point) for point in points], found.point)
    assert within_quoted_error(result, norm.sf(2.0))


def test_no_failure_is_an_error():
    points = np.random.default_rng(1).standard_normal((50, 6))
    with pytest.raises(importance.EstimateError, match="none of 50 samples failed"):
        importance.estimate(points, np.ones(50), np.zeros(6))


def test_search_follows_a_bent_margin():
    """A curved limit surface with a known nearest point at (0, 0, 0, 0, 3, 0)."""
    def margin(point):
        return 3.0 - point[4] + 0.1 * (point[0] ** 2 + point[1] ** 2)

    found = search.hasofer_lind(margin, 6)
    assert found.beta == pytest.approx(3.0, abs=0.02)
    assert found.point[4] == pytest.approx(3.0, abs=0.02)


def test_search_reports_a_flat_margin():
    with pytest.raises(search.SearchError, match="does not change"):
        search.hasofer_lind(lambda point: 1.0, 6)
