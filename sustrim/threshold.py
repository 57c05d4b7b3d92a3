"""Comparator threshold from a search of held input levels."""

import math


def search_threshold(levels, decisions, resolution):
    """The input midway between the highest level decided 0 and the lowest level decided 1.

    levels and decisions come from a search that holds each level for one decision. Both outcomes must
    occur, so a search that ran to either end of its interval raises. The two sides must meet within
    resolution: a wider gap means the search stopped short, and an overlap means decisions that
    disagree with their levels.
    """
    levels, decisions = list(levels), list(decisions)
    if len(levels) != len(decisions):
        raise ValueError(f"{len(levels)} levels for {len(decisions)} decisions")
    if len(levels) < 2:
        raise ValueError("a search needs at least two decisions")
    for level in levels:
        if not isinstance(level, (int, float)) or not math.isfinite(level):
            raise ValueError(f"level {level!r} is not a finite number")
    if any(decision not in (0, 1) for decision in decisions):
        raise ValueError(f"decisions must be 0 or 1, not {sorted(set(decisions) - {0, 1})}")
    if not resolution > 0:
        raise ValueError(f"resolution {resolution!r} is not positive")
    if 0 not in decisions:
        raise ValueError("every decision is 1: the search ran to the low end of its interval")
    if 1 not in decisions:
        raise ValueError("every decision is 0: the search ran to the high end of its interval")
    highest_zero = max(level for level, decision in zip(levels, decisions) if decision == 0)
    lowest_one = min(level for level, decision in zip(levels, decisions) if decision == 1)
    if highest_zero - lowest_one > resolution:
        raise ValueError(f"a 0 at {highest_zero:.6g} lies above a 1 at {lowest_one:.6g}")
    if lowest_one - highest_zero > resolution:
        raise ValueError(f"the search ended {lowest_one - highest_zero:.3g} wide, more than {resolution:.3g}")
    return 0.5 * (highest_zero + lowest_one)


def change_in_lsb(steady, after, vref, attenuation, bits=10):
    """A threshold change on the top plates in LSB at the converter input, signed as after minus steady.

    One LSB at the input is 2 VREF / 2^bits, and the array passes `attenuation` of it to the top plates.
    """
    for value, name in ((steady, "steady threshold"), (after, "threshold after"), (vref, "VREF"),
                        (attenuation, "attenuation")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a finite number")
    if not vref > 0:
        raise ValueError(f"VREF {vref:g} V is not positive")
    if not 0 < attenuation <= 1:
        raise ValueError(f"attenuation {attenuation:g} must lie above 0 and at most 1")
    return (after - steady) / (2 * vref / 2**bits * attenuation)
