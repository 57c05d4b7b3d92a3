"""Comparator threshold from decisions taken along a slow rising ramp."""

import math


def ramp_threshold(levels, decisions):
    """The input at which the decisions turn from 0 to 1 for good, midway between the last 0 and the first 1 after it.

    levels are the comparator's input at each decision and must rise. A ramp that never crosses, or one that
    starts above the threshold, has no threshold in its window and raises.
    """
    levels, decisions = list(levels), list(decisions)
    if len(levels) != len(decisions):
        raise ValueError(f"{len(levels)} levels for {len(decisions)} decisions")
    if len(levels) < 2:
        raise ValueError("a ramp needs at least two decisions")
    for level in levels:
        if not isinstance(level, (int, float)) or not math.isfinite(level):
            raise ValueError(f"level {level!r} is not a finite number")
    if any(decision not in (0, 1) for decision in decisions):
        raise ValueError(f"decisions must be 0 or 1, not {sorted(set(decisions) - {0, 1})}")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError("the levels do not rise along the ramp")
    if 0 not in decisions:
        raise ValueError("every decision is 1: the threshold lies below the ramp")
    if decisions[-1] != 1:
        raise ValueError("the last decision is 0: the threshold lies above the ramp")
    last_zero = max(index for index, decision in enumerate(decisions) if decision == 0)
    return 0.5 * (levels[last_zero] + levels[last_zero + 1])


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
