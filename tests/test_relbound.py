import math

import pytest
import test_lut_sim
import test_size_sim
from relbound import misses, off


# the bound tables of the second-simulation checks
@pytest.mark.parametrize("bound", [test_lut_sim.BOUND, test_size_sim.BOUND], ids=["lut", "size"])
def test_just_inside_each_bound_passes_and_just_past_misses_on_both_sides(bound):
    for k, b in bound.items():
        assert misses({k: off(1 + b - 1e-4, 1)}, bound) == []
        assert misses({k: off(1 - b + 1e-4, 1)}, bound) == []
        assert misses({k: off(1 + b + 1e-4, 1)}, bound) == [k]
        assert misses({k: off(1 - b - 1e-4, 1)}, bound) == [k]
        assert misses({k: math.nan}, bound) == [k]


def test_figure_without_a_bound_fails():
    with pytest.raises(KeyError):
        misses({"nobound": 0.0}, {})
