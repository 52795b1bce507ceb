"""tester/corners.py: the worst corner does not depend on the order of the corners."""

import itertools
import math

import pytest

from tester.corners import worst

FIGS = {"tt": -52.1, "ss_cold": -47.3, "ss_hot": -44.9, "ff_hot": -49.0}


@pytest.mark.parametrize("direction, want", [("max", ("ss_hot", -44.9)),
                                             ("min", ("tt", -52.1)),
                                             ("abs", ("tt", -52.1))])
def test_unequal_corners_same_worst_in_every_order(direction, want):
    items = list(FIGS.items())
    for perm in itertools.permutations(items):
        assert worst(list(perm), direction) == want
        assert worst(dict(perm), direction) == want


def test_either_way_round():
    a = [("ss_cold", 2.4), ("ff_hot", -2.9)]
    assert worst(a, "abs") == worst(a[::-1], "abs") == ("ff_hot", -2.9)
    assert worst(a, "max") == worst(a[::-1], "max") == ("ss_cold", 2.4)
    assert worst(a, "min") == worst(a[::-1], "min") == ("ff_hot", -2.9)


def test_ties_go_to_the_first_name():
    for perm in itertools.permutations([("tt", 1.0), ("ff_hot", -1.0), ("ss_hot", 1.0)]):
        assert worst(perm, "abs") == ("ff_hot", -1.0)
        assert worst(perm, "max") == ("ss_hot", 1.0)


def test_bad_inputs():
    with pytest.raises(ValueError, match="NaN"):
        worst({"tt": 1.0, "ss_hot": math.nan}, "max")
    with pytest.raises(ValueError, match="twice"):
        worst([("tt", 1.0), ("tt", 2.0)], "max")
    with pytest.raises(ValueError, match="no corners"):
        worst({}, "max")
    with pytest.raises(ValueError, match="direction"):
        worst({"tt": 1.0}, "largest")
    with pytest.raises(ValueError, match="no number"):
        worst({"tt": None}, "min")
