"""Worst-corner selection."""

import math
from collections.abc import Mapping

from measure import MeasureError


def worst(values, sense):
    """Return (corner, value) of the worst figure.

    values maps corner names to figures, or is a list of (corner, figure)
    pairs. sense is 'min' for a lower bound (the smallest is worst) or 'max'
    for an upper bound (the largest is worst). A NaN is worse than any number.
    """
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")
    pairs = list(values.items()) if isinstance(values, Mapping) else list(values)
    if not pairs:
        raise MeasureError("no corners to choose from")

    # Convert every figure to a float
    figures = []
    for pair in pairs:
        try:
            corner, figure = pair
            figures.append((corner, float(figure)))
        except (TypeError, ValueError):
            raise MeasureError(f"corner entry {pair!r} is not a (corner, number) pair") from None

    # Return the first NaN, else the extreme
    for corner, figure in figures:
        if math.isnan(figure):
            return corner, figure
    pick = min if sense == "min" else max
    return pick(figures, key=lambda pair: pair[1])
