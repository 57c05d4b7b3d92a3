"""Calibration figures from the thresholds of the comparator test states."""

import math

TRIMMED = ("a_mod", "b_mod", "a_ln")
UNTRIMMED = ("a_mod_untrimmed", "b_mod_untrimmed", "a_ln_untrimmed")


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return value


def worst_magnitude(values):
    """The largest magnitude among offsets of either sign."""
    values = [_finite(value, "an offset") for value in values]
    if not values:
        raise ValueError("no offsets to compare")
    return max(abs(value) for value in values)


def attenuation(move_low, move_high, step):
    """Share of an array step that reaches the comparator inputs.

    move_low and move_high are the moves of the comparator's differential input when the array goes from
    mid-scale to the lower and to the higher of two states, and step is what the array puts between those
    two states at the converter input. The input falls as the array rises, so move_low is the positive one.
    """
    _finite(move_low, "the move to the lower state")
    _finite(move_high, "the move to the higher state")
    if not _finite(step, "the array step") > 0:
        raise ValueError(f"the array step {step!r} is not positive")
    return (move_low - move_high) / step


def first_opening(waves, top, reset, level):
    """Time at which the top-plate switches first open after reset, read as the first fall of their enable."""
    released = waves.crossings(reset, level)
    if not released:
        raise ValueError("reset was never released")
    falls = [moment for moment in waves.crossings(top, level, rising=False) if moment > released[0]]
    if not falls:
        raise ValueError("the top-plate switches never opened after reset")
    return falls[0]


def calibration_figures(thresholds, references):
    """Offsets, worst offsets and spacing, in the unit of the inputs, for the states that are present.

    thresholds and references map a state name to its threshold and to the comparator input that the
    array alone gives in that state. A figure whose states are not all present is left out.
    """
    figures = {}
    for name in TRIMMED + UNTRIMMED:
        if name in thresholds and name in references:
            threshold = _finite(thresholds[name], f"threshold of {name}")
            figures[f"offset_{name}"] = threshold - _finite(references[name], f"reference of {name}")
    for group, label in ((TRIMMED, "offset_after"), (UNTRIMMED, "offset_before")):
        if all(f"offset_{name}" in figures for name in group):
            figures[label] = worst_magnitude(figures[f"offset_{name}"] for name in group)
    if "offset_a_mod" in figures and "offset_b_mod" in figures:
        figures["shift"] = thresholds["a_mod"] - thresholds["b_mod"]
    return figures



def common_level_error(waves, vcm, top, level, ahead, settled_from):
    """Largest distance of VCM, just ahead of each opening of the top-plate switches, from its settled level.

    The settled level is VCM's time average from settled_from to the end of the run, which should span
    whole conversions. Openings are the falls of the top-plate enable.
    """
    openings = waves.crossings(top, level, rising=False)
    if not openings:
        raise ValueError("the top-plate switches never opened")
    times, values = waves.time, waves[vcm]
    if not times[0] <= settled_from < times[-1]:
        raise ValueError(f"{settled_from:g} s leaves no part of the run to take the settled level from")
    start = waves.at(vcm, settled_from)
    area, moment, value = 0.0, settled_from, start
    for later, level_after in zip(times, values):
        if later <= settled_from:
            continue
        area += 0.5 * (value + level_after) * (later - moment)
        moment, value = later, level_after
    settled = area / (times[-1] - settled_from)
    return max(abs(waves.at(vcm, opening - ahead) - settled) for opening in openings)
