"""Time constants of switch step responses over input levels, and the thresholds, conducting intervals and
dead times of the bottom-plate switches."""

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


def conduction_threshold(gate, current, active_high=True, fraction=1e-3):
    """Gate voltage at which a switch starts to conduct, from a sweep of its gate across the supply.

    The switch current, less its current with the gate fully off, reaches fraction of its fully-on value
    there. active_high is true for an NMOS switch, which conducts with its gate high.
    """
    if len(gate) != len(current):
        raise ValueError(f"{len(gate)} gate voltages for {len(current)} currents")
    if len(gate) < 3:
        raise ValueError("a threshold needs a sweep of at least three points")
    if not 0 < fraction < 1:
        raise ValueError(f"fraction {fraction:g} must lie between 0 and 1")
    points = sorted(zip(gate, current))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("the gate sweep repeats a voltage")
    for level, amps in points:
        if not math.isfinite(amps):
            raise ValueError(f"current {amps!r} at {level:g} V is not a number")
    if not active_high:
        points.reverse()

    off = abs(points[0][1])
    on = abs(points[-1][1])
    if on <= off * (1 + 1e-6):
        raise ValueError("the switch never conducts over the sweep")
    target = fraction * (on - off)
    before_level, before_amps = points[0][0], 0.0
    for level, amps in points[1:]:
        conducted = abs(amps) - off
        if conducted >= target:
            if before_amps > 0 and conducted > 0:
                share = math.log(target / before_amps) / math.log(conducted / before_amps)
            else:
                share = (target - before_amps) / (conducted - before_amps)
            return before_level + share * (level - before_level)
        before_level, before_amps = level, conducted
    raise ValueError("the current never reaches its threshold share")


def net_intervals(time, gates, thresholds):
    """Conducting intervals of a net's input, VREF and VSS switches from the gates tn, tp, pg and ng.

    tn and ng conduct above their thresholds, tp and pg below them.
    """
    for gate in ("tn", "tp", "pg", "ng"):
        if gate not in gates or gate not in thresholds:
            raise ValueError(f"gate {gate} needs a waveform and a threshold")
    return {"input": (on_intervals(time, gates["tn"], thresholds["tn"])
                      + on_intervals(time, gates["tp"], thresholds["tp"], active_high=False)),
            "vref": on_intervals(time, gates["pg"], thresholds["pg"], active_high=False),
            "vss": on_intervals(time, gates["ng"], thresholds["ng"])}


def side_dead_time(nets):
    """Least gap inside each net, and between any input switch and any reference switch of the side.

    nets maps each net to its net_intervals. Reference switches of different nets are never compared,
    since one net on VREF and another on VSS is the normal state.
    """
    if len(nets) < 2:
        raise ValueError("the side needs at least two nets, the nearest and the farthest")
    within = {name: dead_time(intervals) for name, intervals in nets.items()}
    inputs = [interval for intervals in nets.values() for interval in intervals["input"]]
    references = [interval for intervals in nets.values() for interval in intervals["vref"] + intervals["vss"]]
    return within, dead_time({"input": inputs, "reference": references})


def skew(near, far):
    """Largest time between matching crossings of one line at its nearest and its farthest tap."""
    if not near:
        raise ValueError("the line never crosses its level")
    if len(near) != len(far):
        raise ValueError(f"{len(near)} crossings at the nearest tap and {len(far)} at the farthest")
    return max(abs(later - earlier) for earlier, later in zip(near, far))


def step_charge(time, current, start, stop, tail=0.2):
    """Charge that a source delivers after a step at start, less its steady current.

    The steady current (leakage at the new level) is the mean over the last tail share of the window.
    """
    if len(time) != len(current):
        raise ValueError(f"{len(time)} times for {len(current)} currents")
    if len(time) < 2 or not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the run")
    if not 0 < tail < 1:
        raise ValueError(f"tail share {tail:g} must lie between 0 and 1")
    settled = stop - tail * (stop - start)
    steady = [amps for moment, amps in zip(time, current) if settled <= moment <= stop]
    if len(steady) < 2:
        raise ValueError("too few samples in the settled end of the window")
    baseline = sum(steady) / len(steady)

    inside = [(moment, amps) for moment, amps in zip(time, current) if start < moment < stop]
    moments = [start] + [moment for moment, _ in inside] + [stop]
    values = ([_interpolate(time, current, start)] + [amps for _, amps in inside]
              + [_interpolate(time, current, stop)])
    values = [amps - baseline for amps in values]
    charge = sum((later - earlier) * (first + second) / 2
                 for earlier, later, first, second in zip(moments, moments[1:], values, values[1:]))
    return charge
