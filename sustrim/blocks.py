"""Block figures for the behavioural model, taken from transistor runs of the comparator pair and the sampler."""

import math

from sustrim.decision import crossing_after
from sustrim.noise import charge

TRIM_CODES = (0, 15, 16, 31)


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return value


def decision_table(times):
    """Decision time against overdrive magnitude from {signed overdrive: time}, the slower sign at each.

    Both signs must be present at every magnitude, and at least three magnitudes.
    """
    magnitudes = {}
    for overdrive, delay in times.items():
        _finite(overdrive, "an overdrive")
        if not _finite(delay, f"the decision time at {overdrive:g} V") > 0:
            raise ValueError(f"the decision time at {overdrive:g} V is {delay:g} s, not positive")
        if overdrive == 0:
            raise ValueError("an overdrive of zero has no side")
        key = round(abs(overdrive), 12)
        magnitudes.setdefault(key, {})[overdrive > 0] = delay
    missing = [key for key, sides in magnitudes.items() if len(sides) != 2]
    if missing:
        raise ValueError(f"overdrives {missing} are measured on one side only")
    if len(magnitudes) < 3:
        raise ValueError(f"{len(magnitudes)} overdrives, at least three are needed")
    return tuple((key, max(sides.values())) for key, sides in sorted(magnitudes.items()))


def trim_figures(thresholds):
    """Step (V per code) and range (V either side of the mid-code centre) from the thresholds at codes
    0, 15, 16 and 31. The thresholds must move one way with the code; the step keeps its sign."""
    for code in TRIM_CODES:
        if code not in thresholds:
            raise ValueError(f"no threshold at trim code {code}")
        _finite(thresholds[code], f"the threshold at code {code}")
    values = [thresholds[code] for code in TRIM_CODES]
    moves = [later - earlier for earlier, later in zip(values, values[1:])]
    if not (all(move > 0 for move in moves) or all(move < 0 for move in moves)):
        raise ValueError(f"the thresholds at codes {TRIM_CODES} do not move one way: {values}")
    step = (thresholds[31] - thresholds[0]) / 31
    centre = (thresholds[15] + thresholds[16]) / 2
    reach = min(abs(thresholds[31] - centre), abs(centre - thresholds[0]))
    return step, reach


def race_lead(trials, overlap=0.0):
    """Lead of B's DONE that B needs to be captured, from races that each give (lead of B, captured side).

    Returns the least lead with which B won, the greatest with which A won, and the gap between them,
    negative where the two overlap. An A win with a lead larger than a B win's by more than overlap means
    the arbiter is not monotonic, and fails.
    """
    wins = {"a": [], "b": []}
    for lead, side in trials:
        _finite(lead, "a lead")
        if side not in wins:
            raise ValueError(f"the captured side {side!r} is neither a nor b")
        wins[side].append(lead)
    for side, leads in wins.items():
        if not leads:
            raise ValueError(f"no race was won by {side}, so the search did not bracket the tie")
    needed, held = min(wins["b"]), max(wins["a"])
    if held > needed + overlap:
        raise ValueError(f"A won with B leading by {held * 1e12:.3f} ps and B won with {needed * 1e12:.3f} ps")
    return needed, held, needed - held


def tracking_table(taus):
    """Tracking time constant against input level, the larger of the measured nets at each level.

    taus maps each net to {level: tau}; every net must have the same levels.
    """
    if not taus:
        raise ValueError("no net was measured")
    levels = None
    for net, found in taus.items():
        if not found:
            raise ValueError(f"net {net} has no time constant")
        for level, tau in found.items():
            _finite(level, "an input level")
            if not _finite(tau, f"the time constant of {net} at {level:g} V") > 0:
                raise ValueError(f"the time constant of {net} at {level:g} V is not positive")
        if levels is None:
            levels = sorted(found)
        elif sorted(found) != levels:
            raise ValueError(f"net {net} was measured at other levels")
    return tuple((level, max(found[level] for found in taus.values())) for level in levels)


def top_plate_capacitance(current, frequency, fixture):
    """Capacitance on each top plate besides the fixture's, from the imaginary part of the current that a
    1 V differential AC source draws between the plates."""
    _finite(current, "the AC current")
    if not _finite(frequency, "the frequency") > 0:
        raise ValueError(f"frequency {frequency!r} Hz is not positive")
    # each plate sees half the source, so the source sees the two plates in series
    per_side = 2 * current / (2 * math.pi * frequency) - fixture
    if not per_side > 0:
        raise ValueError(f"the plates carry {per_side:g} F beside the fixture's {fixture:g} F")
    return per_side


def decision_budget(period, buffer_delay):
    """Time from the latch clock's rise to the falling controller edge that reads the decision."""
    _finite(buffer_delay, "the latch clock buffer delay")
    if not _finite(period, "the clock period") > 0 or not 0 <= buffer_delay < period / 2:
        raise ValueError(f"a buffer delay of {buffer_delay:g} s does not fit half of {period:g} s")
    return period / 2 - buffer_delay


def latch_parts(waves, clock, p, q, pp, pn, ground, vdd):
    """Integration window, drain swing, charge removed by one input device, and drain difference and
    latch input difference at the end of the window, from one transient of a StrongARM decision.

    The window runs from the latch clock's rise until the common mode of the drain nodes p and q has
    fallen to half the supply. The charge is the ground current over the window less the current just
    before the clock, halved for one device.
    """
    edge = crossing_after(waves, clock, vdd / 2, 0.0)
    waves.columns["common"] = [(first + second) / 2 for first, second in zip(waves[p], waves[q])]
    end = crossing_after(waves, "common", vdd / 2, edge, rising=False)
    steady = waves.at(ground, edge - 0.2e-9)
    waves.columns["latch"] = [current - steady for current in waves[ground]]
    removed = abs(charge(waves.time, waves["latch"], edge - 0.2e-9, end)) / 2
    return {"window": end - edge, "swing": vdd - waves.at("common", end), "charge": removed,
            "drain": waves.at(q, end) - waves.at(p, end), "input": waves.at(pp, edge) - waves.at(pn, edge)}


def latch_estimate(above, below):
    """Window, swing, charge and integration gain from the latch parts on either side of the threshold."""
    input_step = above["input"] - below["input"]
    if input_step == 0:
        raise ValueError("the two transients gave the latch the same input")
    gain = (above["drain"] - below["drain"]) / input_step
    if not gain > 0:
        raise ValueError(f"the latch integrated a differential input with gain {gain:g}")
    return {name: (above[name] + below[name]) / 2 for name in ("window", "swing", "charge")} | {"gain": gain}


def balance(levels, outputs):
    """Input at which a swept differential output crosses zero, and the slope there, from a cubic through the
    four points around the one sign change."""
    levels, outputs = list(levels), list(outputs)
    if len(levels) != len(outputs) or len(levels) < 4:
        raise ValueError(f"{len(levels)} levels for {len(outputs)} outputs, four or more of each needed")
    for value in levels + outputs:
        _finite(value, "a swept value")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError("the sweep does not rise")
    changes = [index for index in range(1, len(outputs)) if (outputs[index - 1] < 0) != (outputs[index] < 0)]
    if not changes:
        raise ValueError(f"the output does not cross zero between {levels[0]:g} and {levels[-1]:g} V")
    if len(changes) > 1:
        raise ValueError(f"the output crosses zero {len(changes)} times")
    first = min(max(changes[0] - 2, 0), len(levels) - 4)
    xs, ys = levels[first:first + 4], outputs[first:first + 4]

    # newton on the cubic through the four points, from the linear crossing
    def cubic(x, derivative=False):
        total = 0.0
        for index, (xi, yi) in enumerate(zip(xs, ys)):
            others = [xj for j, xj in enumerate(xs) if j != index]
            scale = yi / math.prod(xi - xj for xj in others)
            if derivative:
                total += scale * sum(math.prod(x - xk for xk in others if xk != xj) for xj in others)
            else:
                total += scale * math.prod(x - xj for xj in others)
        return total

    low, high = levels[changes[0] - 1], levels[changes[0]]
    low_out, high_out = outputs[changes[0] - 1], outputs[changes[0]]
    x = low - low_out * (high - low) / (high_out - low_out)
    for _ in range(20):
        slope = cubic(x, derivative=True)
        if slope == 0:
            raise ValueError("the output is flat at its crossing")
        x -= cubic(x) / slope
    if not low <= x <= high:
        raise ValueError(f"the fitted crossing {x:g} V lies outside its interval {low:g} to {high:g} V")
    return x, cubic(x, derivative=True)


def linear_threshold(first, second, limit):
    """Input at which a latch decision turns, from two runs either side of it while the latch is still linear.

    Each run is (input level, Waves, name of its differential output). The outputs are read at the first
    moment at which either has grown to limit, and the input that would give zero there is interpolated.
    """
    if not limit > 0:
        raise ValueError(f"limit {limit!r} V is not positive")
    moments = []
    for level, waves, name in (first, second):
        _finite(level, "an input level")
        values = waves[name]
        reached = next((index for index, value in enumerate(values) if abs(value) >= limit), None)
        if reached is None or reached == 0:
            raise ValueError(f"the run at {level * 1e3:.4f} mV never grows to {limit * 1e3:g} mV from a smaller value")
        before, after = abs(values[reached - 1]), abs(values[reached])
        share = (limit - before) / (after - before)
        moments.append(waves.time[reached - 1] + share * (waves.time[reached] - waves.time[reached - 1]))
    moment = min(moments)
    (low, low_waves, low_name), (high, high_waves, high_name) = first, second
    low_value, high_value = low_waves.at(low_name, moment), high_waves.at(high_name, moment)
    if low == high or low_value == high_value:
        raise ValueError("the two runs give the latch the same input")
    slope = (high_value - low_value) / (high - low)
    if not slope > 0:
        raise ValueError(f"the latch output falls as its input rises ({slope:g} V/V)")
    return low - low_value / slope


def race_centre(points, upper, lower):
    """Input difference at which both comparators would decide together, from races between the thresholds.

    points are (input difference, lead of B's DONE) with A deciding 0 and B deciding 1, upper and lower the
    thresholds of A and B. Each decision time is taken as falling with the log of its overdrive at one rate
    for both comparators, so the lead is a straight line in log((v - lower) / (upper - v)).
    """
    if len(points) != 2:
        raise ValueError(f"{len(points)} races given, two are needed")
    if not upper > lower:
        raise ValueError(f"A's threshold {upper:g} V is not above B's {lower:g} V")
    logs = []
    for level, lead in points:
        _finite(lead, "a lead")
        if not lower < _finite(level, "an input difference") < upper:
            raise ValueError(f"a race at {level * 1e3:.4f} mV lies outside the thresholds")
        logs.append(math.log((level - lower) / (upper - level)))
    (first, first_lead), (second, second_lead) = zip(logs, (lead for _, lead in points))
    if first == second:
        raise ValueError("the two races are at the same input")
    rate = (second_lead - first_lead) / (second - first)
    if not rate > 0:
        raise ValueError("B's lead does not grow as the input moves towards A's threshold")
    tie = first - first_lead / rate
    return (lower + upper * math.exp(tie)) / (1 + math.exp(tie))


def half_share(mid, below, half):
    """The search cell's share of a trim step: its move of the threshold at mid code over the step to the
    code below, both moves taken from the mid-code threshold."""
    for value, name in ((mid, "the mid-code threshold"), (below, "the threshold a code below"),
                        (half, "the threshold with the search cell")):
        _finite(value, name)
    if mid == below:
        raise ValueError("the code below mid code moves the threshold by nothing")
    return (mid - half) / (mid - below)
