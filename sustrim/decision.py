"""Comparator decisions taken from waveforms: decision time, output hold and threshold search."""

import math
import re


def crossing_after(waves, name, level, after, rising=True):
    """The first time after `after` at which a waveform crosses a level in the given direction."""
    found = [moment for moment in waves.crossings(name, level, rising) if moment > after]
    if not found:
        edge = "rise" if rising else "fall"
        raise ValueError(f"{name} does not {edge} through {level:g} V after {after * 1e9:.3f} ns")
    return found[0]


def decision_delay(waves, clock, output, vdd, after=0.0):
    """Time from the clock's rising edge to the output's rising edge after it, both at half the supply."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd!r} V is not positive")
    edge = crossing_after(waves, clock, vdd / 2, after, rising=True)
    return crossing_after(waves, output, vdd / 2, edge, rising=True) - edge


def level_at(waves, name, moment, vdd, band=0.1):
    """The logic level of a waveform at one moment, 0 or 1, failing if it lies between the two bands."""
    value = waves.at(name, moment)
    if value <= band * vdd:
        return 0
    if value >= (1 - band) * vdd:
        return 1
    raise ValueError(f"{name} is {value:.3f} V at {moment * 1e9:.3f} ns, neither a 0 nor a 1")


def hold_times(waves, clock, output, vdd, band=0.1):
    """For every falling clock edge, how long the output keeps the level that it had at that edge.

    The output counts as held while it stays within band * vdd of its rail, so a glitch ends the hold as a full
    change would. An edge after which the output never leaves its level within the run gives no entry.
    """
    if not 0 < band < 0.5:
        raise ValueError(f"band {band!r} must lie between 0 and 0.5")
    times, values = waves.time, waves[output]
    holds = []
    for fall in waves.crossings(clock, vdd / 2, rising=False):
        held = level_at(waves, output, fall, vdd, band)
        limit = (1 - band) * vdd if held else band * vdd
        start = next(index for index, moment in enumerate(times) if moment > fall)
        for index in range(start, len(times)):
            left = values[index] < limit if held else values[index] > limit
            if left:
                before, now = values[index - 1], values[index]
                if index == start:
                    before = waves.at(output, fall)
                    previous = fall
                else:
                    previous = times[index - 1]
                share = (limit - before) / (now - before) if now != before else 0.0
                holds.append((fall, previous + share * (times[index] - previous) - fall))
                break
    return holds


def bisection_control(source, low, high, steps, analysis, decided):
    """ngspice control lines that bisect the DC value of a source for the level at which a decision turns to 1.

    analysis is the command that runs one trial (a transient, which starts from its own operating point), and
    decided an expression on its vectors that is positive when the trial decided 1. The source is altered in
    place, because a reset re-reads the whole netlist. The last line prints the midpoint of the final interval
    as "<source>_threshold" and its width as "<source>_span".
    """
    if not high > low:
        raise ValueError(f"the interval {low!r} to {high!r} is empty")
    if not isinstance(steps, int) or steps < 1:
        raise ValueError(f"steps must be a positive whole number, not {steps!r}")
    name = re.sub(r"\W", "_", source)
    # every vector is made in the const plot first, because one made after an analysis lives in that
    # analysis's plot and is lost when the next trial starts a new one
    return "\n".join([
        "setplot const",
        f"let {name}_low = {low!r}",
        f"let {name}_high = {high!r}",
        f"let {name}_step = 0",
        f"let {name}_mid = 0",
        f"let {name}_decided = 0",
        f"let {name}_threshold = 0",
        f"let {name}_span = 0",
        f"while {name}_step < {steps}",
        f"  let {name}_mid = ({name}_low + {name}_high) / 2",
        f"  alter {source} dc = $&{name}_mid",
        f"  {analysis}",
        f"  let {name}_decided = {decided}",
        f"  if {name}_decided > 0",
        f"    let {name}_high = {name}_mid",
        "  else",
        f"    let {name}_low = {name}_mid",
        "  end",
        f"  let {name}_step = {name}_step + 1",
        "end",
        f"let {name}_threshold = ({name}_low + {name}_high) / 2",
        f"let {name}_span = {name}_high - {name}_low",
        f"print {name}_threshold {name}_span",
    ])


def printed_value(log, name):
    """The one value that a simulator log prints as "name = number", its plot's prefix allowed (const.name)."""
    pattern = re.compile(rf"^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(log)
    if not found:
        raise ValueError(f"the log prints no value for {name}")
    if len(found) > 1:
        raise ValueError(f"the log prints {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} is printed as {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is printed as {found[0]}")
    return value



def worst(values, largest):
    """The largest (a delay) or the smallest (a hold) of several measurements, none of them missing."""
    values = list(values)
    if not values:
        raise ValueError("there is no measurement to take the worst of")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"measurement {value!r} is not a finite number")
    return max(values) if largest else min(values)
