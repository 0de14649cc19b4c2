#------------------------------------------------------------------------------
# test_corners.py  Worst-corner pick in either order
#------------------------------------------------------------------------------
import math

import pytest

from bpsd.corners import worst


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_largest_is_worst(order):
    values = {"tt": 12.0, "ss_hot": 31.0}
    assert worst({name: values[name] for name in order}, "max") == ("ss_hot", 31.0)


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_smallest_is_worst(order):
    values = {"tt": 62.0, "ff_cold": 57.5}
    assert worst({name: values[name] for name in order}, "min") == ("ff_cold", 57.5)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_magnitude_is_worst(order):
    values = {"tt": 0.25, "ss_cold": -0.31}
    assert worst({name: values[name] for name in order}, "abs") == ("ss_cold", -0.31)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "ss_hot": math.nan}, "max")
    with pytest.raises(ValueError):
        worst({}, "max")
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "median")
