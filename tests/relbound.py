"""The relative bound of the second-simulation checks (tests/test_lut_sim.py, tests/test_size_sim.py):
off(x, ref) = x / ref - 1, and the figures whose |off| exceeds their own bound (a NaN never passes).
Its just-past cases are in tests/test_relbound.py, for each bound table that uses it."""


def off(x, ref) -> float:
    return x / ref - 1


def misses(errors: dict, bound: dict) -> list[str]:
    return [k for k, e in errors.items() if not abs(e) <= bound[k]]
