"""Reductions of several figures to one, named by what they mean; each raises CheckError on no values.

- greatest: every worst-case figure (max_transition, max_capacitance, capacitance of an input, worst delay);
- least: the best-case counterpart;
- mean: cell_leakage_power over the input states, as the kit's Liberty files write it.
"""
from plaxel import CheckError


def greatest(values) -> float:
    vals = list(values)
    if not vals:
        raise CheckError("no values to take the greatest of")
    return max(vals)


def least(values) -> float:
    vals = list(values)
    if not vals:
        raise CheckError("no values to take the least of")
    return min(vals)


def mean(values) -> float:
    vals = list(values)
    if not vals:
        raise CheckError("no values to take the mean of")
    return sum(vals) / len(vals)
