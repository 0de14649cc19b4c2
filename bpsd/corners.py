#------------------------------------------------------------------------------
# corners.py  Worst-corner pick over per-corner figures
#------------------------------------------------------------------------------
import math


def worst(figures, sense):
    """Corner and value of the worst figure.

    sense is "max" where a larger value is worse, "min" where a smaller one is, and "abs"
    where the larger magnitude is worse (signed errors).
    """
    if not figures:
        raise ValueError("worst: no figures")
    keys = {"max": lambda item: item[1], "min": lambda item: -item[1],
            "abs": lambda item: abs(item[1])}
    if sense not in keys:
        raise ValueError(f"worst: unknown sense {sense!r}")
    for corner, value in figures.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"worst: corner {corner} has no finite figure")
    return max(figures.items(), key=keys[sense])
