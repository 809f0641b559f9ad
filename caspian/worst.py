# ============================================================================
# worst.py
# Worst figure across runs or corners
# ============================================================================
import math
from collections.abc import Mapping
from numbers import Real

from caspian.errors import MeasurementError


class WorstError(MeasurementError):
    """Figures from which no worst can be picked."""


def _pick(figures, largest):
    figures = list(figures.items() if isinstance(figures, Mapping) else figures)
    if not figures:
        raise WorstError("no figures to pick from")
    for name, value in figures:
        if not isinstance(value, Real) or math.isnan(value):
            raise WorstError(f"figure of {name} is {value!r}, not a number")
    choose = max if largest else min
    return choose(figures, key=lambda item: item[1])


def highest(figures):
    """(name, value) of the largest figure in a mapping or in (name, value) pairs."""
    return _pick(figures, largest=True)


def lowest(figures):
    """(name, value) of the smallest figure in a mapping or in (name, value) pairs."""
    return _pick(figures, largest=False)


def worst_thd(figures):
    return highest(figures)


def worst_bandwidth(figures):
    return lowest(figures)


def worst_sinad(figures):
    return lowest(figures)
