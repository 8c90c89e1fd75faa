"""tests/relbound.py against each bound table that uses it: just inside each bound passes, just
past it fails, on both sides; a NaN never passes."""
import math

import pytest
import test_lut_sim
import test_size_sim
from relbound import misses, off


@pytest.mark.parametrize("bound", [test_lut_sim.BOUND, test_size_sim.BOUND], ids=["lut", "size"])
def test_just_inside_and_just_past_each_bound(bound):
    for k, b in bound.items():
        assert misses({k: off(1 + b - 1e-4, 1)}, bound) == []
        assert misses({k: off(1 - b + 1e-4, 1)}, bound) == []
        assert misses({k: off(1 + b + 1e-4, 1)}, bound) == [k]
        assert misses({k: off(1 - b - 1e-4, 1)}, bound) == [k]
        assert misses({k: math.nan}, bound) == [k]


def test_missing_bound_fails():
    with pytest.raises(KeyError):
        misses({"nobound": 0.0}, {})
