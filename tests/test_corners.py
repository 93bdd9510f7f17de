import itertools

import pytest

from yieldest.corners import CornerResult, worst_corner

RESULTS = [CornerResult("ss", 3.1e-12, 0.09), CornerResult("fs", 8.4e-11, 0.11), CornerResult("tt", 2.0e-15, 0.10)]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_same_worst_in_every_order(order):
    assert worst_corner([RESULTS[index] for index in order]).corner == "fs"


def test_tie_goes_to_the_larger_upper_bound_in_both_orders():
    first, second = CornerResult("ff", 1e-10, 0.05), CornerResult("sf", 1e-10, 0.20)
    assert worst_corner([first, second]).corner == "sf"
    assert worst_corner([second, first]).corner == "sf"


def test_bad_input_is_rejected():
    with pytest.raises(ValueError, match="no corner results"):
        worst_corner([])
    with pytest.raises(ValueError, match="appears twice"):
        worst_corner([CornerResult("ss", 1e-12), CornerResult("ss", 2e-12)])
    with pytest.raises(ValueError, match="no usable estimate"):
        worst_corner([CornerResult("ss", float("nan"))])
