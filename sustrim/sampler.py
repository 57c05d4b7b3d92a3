"""Time constants of switch step responses, and their worst and spread over input levels."""

import math


def _interpolate(time, value, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            before, after = time[index - 1], time[index]
            if after == before:
                return value[index]
            share = (at - before) / (after - before)
            return value[index - 1] + share * (value[index] - value[index - 1])
    raise ValueError(f"{at:g} s is after the last point ({time[-1]:g} s)")


def time_constant(time, value, start, stop, upper=0.5, lower=0.02):
    """Time constant of a settling step between start and stop, from a log-linear fit.

    The error is taken relative to the values at start and stop, and only the
    samples where it has fallen from upper to lower are fitted, so the edge of the
    drive and the noise floor at the end are left out.
    """
    if len(time) != len(value):
        raise ValueError(f"{len(time)} times for {len(value)} values")
    if len(time) < 2 or not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the run")
    if not 0 < lower < upper < 1:
        raise ValueError(f"error bounds {upper:g} and {lower:g} must satisfy 0 < lower < upper < 1")

    initial = _interpolate(time, value, start)
    final = _interpolate(time, value, stop)
    step = final - initial
    scale = max(abs(initial), abs(final), 1e-3)
    if abs(step) < 1e-6 * scale:
        raise ValueError(f"no step between {start:g} and {stop:g} s (it moves by {step:g})")

    points = []
    falling_in = False
    for moment, sample in zip(time, value):
        if moment <= start or moment > stop:
            continue
        error = (final - sample) / step
        if error <= upper:
            falling_in = True
        if not falling_in:
            continue
        if error < lower:
            break
        points.append((moment, math.log(error)))
    if len(points) < 4:
        raise ValueError(f"only {len(points)} samples settle from {upper:g} to {lower:g} of the step; "
                         f"the run is too coarse or the step never settles")

    count = len(points)
    mean_time = sum(moment for moment, _ in points) / count
    mean_log = sum(log for _, log in points) / count
    covariance = sum((moment - mean_time) * (log - mean_log) for moment, log in points)
    variance = sum((moment - mean_time) ** 2 for moment, _ in points)
    slope = covariance / variance
    if slope >= 0:
        raise ValueError("the error grows instead of settling")
    return -1.0 / slope


def level_summary(taus):
    """Worst time constant, least one and their spread from {level: tau}."""
    if not taus:
        raise ValueError("no time constants to summarise")
    for level, tau in taus.items():
        if not (tau > 0 and math.isfinite(tau)):
            raise ValueError(f"time constant {tau!r} at {level!r} is not a positive number")
    worst = max(taus.values())
    least = min(taus.values())
    return {"max": worst, "min": least, "spread": worst - least,
            "worst_level": max(taus, key=taus.get)}


def on_intervals(time, gate, threshold, active_high=True):
    """Intervals during which a switch's gate is past its threshold in the conducting sense."""
    if len(time) != len(gate) or len(time) < 2:
        raise ValueError("gate waveform needs matching times and at least two points")

    def conducting(level):
        return level > threshold if active_high else level < threshold

    intervals = []
    start = time[0] if conducting(gate[0]) else None
    for index in range(1, len(time)):
        before, after = gate[index - 1], gate[index]
        if conducting(before) == conducting(after):
            continue
        share = (threshold - before) / (after - before)
        moment = time[index - 1] + share * (time[index] - time[index - 1])
        if conducting(after):
            start = moment
        else:
            intervals.append((start, moment))
            start = None
    if start is not None:
        intervals.append((start, math.inf))
    return intervals


def dead_time(intervals):
    """Least gap between any two switches' conducting intervals, negative where they overlap.

    intervals maps each switch to its list of (start, end).
    """
    names = list(intervals)
    if len(names) < 2:
        raise ValueError("dead time needs at least two switches")
    least = math.inf
    for first_index, first in enumerate(names):
        for second in names[first_index + 1:]:
            for first_start, first_end in intervals[first]:
                for second_start, second_end in intervals[second]:
                    if first_start <= second_start:
                        gap = second_start - first_end
                    else:
                        gap = first_start - second_end
                    least = min(least, gap)
    if least == math.inf:
        raise ValueError("no two switches ever conducted, so there is no handover")
    return least
