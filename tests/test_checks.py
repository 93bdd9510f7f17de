import math

import numpy as np
import pytest

from yieldest import checks


def test_cone_fraction_in_three_dimensions():
    # On an ordinary sphere the cap of half-angle t holds (1 - cos t) / 2.
    assert checks.cone_fraction(3, 1.1) == pytest.approx((1 - 1 / 1.1) / 2, rel=1e-9)
    assert checks.cone_fraction(3, 2.0) == pytest.approx(0.25, rel=1e-9)


def test_cone_fraction_against_uniform_directions():
    directions = np.random.default_rng(5).standard_normal((400000, 6))
    cosine = directions[:, 0] / np.linalg.norm(directions, axis=1)
    share = float(np.mean(cosine > 1 / 1.1))
    assert checks.cone_fraction(6, 1.1) == pytest.approx(share, rel=0.1)
    assert checks.cone_fraction(6, 1.1) < checks.cone_fraction(3, 1.1)


@pytest.mark.parametrize("dimension, factor", [(1, 1.1), (6, 1.0), (6, 0.9)])
def test_cone_fraction_refuses_a_sphere_inside_beta(dimension, factor):
    with pytest.raises(ValueError):
        checks.cone_fraction(dimension, factor)


def test_decades_apart_has_a_sign():
    assert checks.decades_apart(1e-12, 1e-10) == pytest.approx(-2.0)
    assert checks.decades_apart(1e-10, 1e-12) == pytest.approx(2.0)
    assert checks.decades_apart(2.2e-47, 2.2e-47) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("extrapolated, sampled", [(0.0, 1e-10), (1e-10, 0.0), (-1e-10, 1e-10), (math.nan, 1e-10)])
def test_decades_apart_refuses_what_has_no_logarithm(extrapolated, sampled):
    with pytest.raises(ValueError):
        checks.decades_apart(extrapolated, sampled)
