def off(x, ref) -> float:
    return x / ref - 1


def misses(errors: dict, bound: dict) -> list[str]:
    """The figures whose |off| exceeds their own bound, a NaN among them."""
    return [k for k, e in errors.items() if not abs(e) <= bound[k]]
