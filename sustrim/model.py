"""Behavioural model of the converter: DAC mismatch, sampling, comparator race, noise and calibration."""

import math
from dataclasses import dataclass

import numpy as np

CODES = 1024
MID = 512
STEPS = (228, 136, 68, 34, 18, 13, 7, 4, 2, 1)
UNITS = tuple(size for size in STEPS for _ in (0, 1)) + (1, 1)
NETS = len(UNITS)
RACE_COMPARISONS = 5
COMPARISONS = len(STEPS) + 1
TRIM_CODES = 32
TRIM_MID = 16
BOLTZMANN = 1.380649e-23


@dataclass
class Array:
    nets: np.ndarray
    parasitic: float


@dataclass
class Comparator:
    threshold: float
    noise: float
    decision: tuple


@dataclass
class Parameters:
    vref: float
    temp_c: float
    array_p: Array
    array_n: Array
    a_mod: Comparator
    b_mod: Comparator
    a_ln: Comparator
    race_window: float
    decision_budget: float
    tracking: tuple
    trim_step: float
    trim_range: float
    clock: float = 28e6
    clocks: int = 14
    half_ratio: float = 0.5


# input checks

def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return float(value)


def _positive(value, name):
    if not _finite(value, name) > 0:
        raise ValueError(f"{name} is {value!r}, not positive")
    return float(value)


def _not_negative(value, name):
    if _finite(value, name) < 0:
        raise ValueError(f"{name} is {value!r}, which is negative")
    return float(value)


def _values(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds something that is not a number") from None
    if array.size == 0:
        raise ValueError(f"no {name} given")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _generator(rng):
    if not isinstance(rng, np.random.Generator):
        raise ValueError(f"rng is {type(rng).__name__}, not a seeded numpy Generator")
    return rng


def _nets(array, name="array"):
    if not isinstance(array, Array):
        raise ValueError(f"{name} is {type(array).__name__}, not an Array")
    nets = _values(array.nets, f"{name} net capacitances")
    if nets.shape != (NETS,):
        raise ValueError(f"{name} has {nets.size} nets, not {NETS} (bot0 to bot21)")
    if not np.all(nets > 0):
        raise ValueError(f"{name} has a net capacitance that is not positive")
    _not_negative(array.parasitic, f"{name} top-plate parasitic")
    return nets


def _table(table, name, least):
    try:
        rows = np.asarray(table, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a table of number pairs") from None
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise ValueError(f"{name} is not a table of number pairs")
    if len(rows) < least:
        raise ValueError(f"{name} has {len(rows)} points, at least {least} are needed")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{name} holds a value that is not finite")
    return rows


def _decision_table(table):
    rows = _table(table, "decision table", 3)
    magnitude = np.abs(rows[:, 0])
    order = np.argsort(magnitude)
    magnitude, time = magnitude[order], rows[order, 1]
    if not magnitude[0] > 0:
        raise ValueError("decision table has a zero overdrive")
    if not np.all(np.diff(magnitude) > 0):
        raise ValueError("decision table repeats an overdrive; merge the two signs before handing it in")
    if not np.all(time > 0):
        raise ValueError("decision table has a time that is not positive")
    if not np.all(np.diff(time) < 0):
        raise ValueError("decision table is not monotonic: time must fall as the overdrive grows")
    return magnitude, time


def _tracking_table(table):
    rows = _table(table, "tracking table", 2)
    if not np.all(np.diff(rows[:, 0]) > 0):
        raise ValueError("tracking table levels must rise from point to point")
    if not np.all(rows[:, 1] >= 0):
        raise ValueError("tracking table has a negative time constant")
    return rows[:, 0], rows[:, 1]


def _comparator(comparator, name):
    if not isinstance(comparator, Comparator):
        raise ValueError(f"{name} is {type(comparator).__name__}, not a Comparator")
    _finite(comparator.threshold, f"{name} threshold")
    _not_negative(comparator.noise, f"{name} noise")
    _decision_table(comparator.decision)


def check_parameters(params):
    if not isinstance(params, Parameters):
        raise ValueError(f"parameters are {type(params).__name__}, not Parameters")
    _positive(params.vref, "vref")
    if not _finite(params.temp_c, "temp_c") > -273.15:
        raise ValueError(f"temp_c is {params.temp_c!r}, below absolute zero")
    _nets(params.array_p, "array_p")
    _nets(params.array_n, "array_n")
    for name in ("a_mod", "b_mod", "a_ln"):
        _comparator(getattr(params, name), name)
    _not_negative(params.race_window, "race_window")
    _positive(params.decision_budget, "decision_budget")
    _tracking_table(params.tracking)
    _positive(params.trim_step, "trim_step")
    _positive(params.trim_range, "trim_range")
    _positive(params.clock, "clock")
    if isinstance(params.clocks, bool) or not isinstance(params.clocks, (int, np.integer)) or params.clocks < COMPARISONS:
        raise ValueError(f"clocks is {params.clocks!r}, not a whole number of at least {COMPARISONS}")
    if not 0 < _finite(params.half_ratio, "half_ratio") < 1:
        raise ValueError(f"half_ratio is {params.half_ratio!r}, not between 0 and 1")


def check_codes(codes, name="codes"):
    values = _values(codes, name)
    if values.ndim != 1:
        raise ValueError(f"{name} is not a flat sequence")
    if np.any(values != np.round(values)):
        raise ValueError(f"{name} holds a value that is not a whole code")
    if np.any(values < 0) or np.any(values > CODES - 1):
        raise ValueError(f"{name} holds a value outside 0..{CODES - 1}")
    return values.astype(int)


# array

def lsb(vref):
    return 2.0 * vref / CODES


def nominal_nets(unit_cap):
    return unit_cap * np.array(UNITS, dtype=float)


def shares(array):
    """Each net's share of its side's sampled capacitance, w_i = C_i / C_s with C_s = sum of C_i."""
    nets = _nets(array)
    return nets / nets.sum()


def attenuation(array):
    """a = C_s / (C_s + C_par): the share of a bottom-plate move that reaches the top plate."""
    nets = _nets(array)
    return nets.sum() / (nets.sum() + array.parasitic)


def weights(array_p, array_n):
    """Real step sizes of the DAC in LSB of the ideal array (one unit is C_s / 1024 of its side).

    A decision of 1 in comparison k sets half b on P and clears it on N, moving the differential DAC by
    up_k = 512 (w_p[2k+1] + w_n[2k+1]); a 0 clears half a on P and sets it on N, moving it by
    down_k = 512 (w_p[2k] + w_n[2k]). The mid-scale word sits at mid = 512 (S_p - S_n) from zero, where
    S_p = sum of w_p over the half a nets and bot20, and S_n = sum of w_n over the half b nets and bot21.
    Returns (up, down, mid). The controller steps R by the integers in STEPS, so up and down against
    STEPS are the DAC's contribution to DNL.
    """
    share_p, share_n = shares(array_p), shares(array_n)
    up = MID * (share_p[1:20:2] + share_n[1:20:2])
    down = MID * (share_p[0:20:2] + share_n[0:20:2])
    mid = MID * (_mid_share(share_p, "p") - _mid_share(share_n, "n"))
    return up, down, mid


def _mid_share(share, side):
    """S, the share of a side's capacitance that the mid-scale word puts at VREF."""
    if side == "p":
        return share[0:20:2].sum() + share[20]
    return share[1:20:2].sum() + share[21]


def draw_arrays(units_p, units_n, unit_cap, sigma, rng):
    """Net capacitances of both sides with one mismatch draw per unit.

    C_i = C_u sum over the units of net i of (1 + sigma z), z standard normal, so a net of n units has a
    relative sigma of sigma / sqrt(n). Returns (nets_p, nets_n) in F.
    """
    _positive(unit_cap, "unit_cap")
    _not_negative(sigma, "sigma")
    _generator(rng)
    drawn = []
    for name, units in (("units_p", units_p), ("units_n", units_n)):
        counts = _values(units, name)
        if counts.shape != (NETS,):
            raise ValueError(f"{name} has {counts.size} nets, not {NETS}")
        if np.any(counts < 1) or np.any(counts != np.round(counts)):
            raise ValueError(f"{name} holds a unit count that is not a whole number of at least 1")
        counts = counts.astype(int)
        capacitance = unit_cap * (1.0 + sigma * rng.standard_normal(counts.sum()))
        starts = np.concatenate(([0], np.cumsum(counts)[:-1]))
        drawn.append(np.add.reduceat(capacitance, starts))
    return drawn[0], drawn[1]


# sampling

def sampled(v_in, slope, tracking):
    """Level held by one side's bottom plates: v_s = v - tau(v) dv/dt.

    tau is interpolated in the tracking table against the single-ended level and held at its end values
    outside it. A tau that varies with level is the sampler's distortion term.
    """
    levels, taus = _tracking_table(tracking)
    v = _values(v_in, "input levels")
    rate = _values(slope, "input slopes")
    return v - np.interp(v, levels, taus) * rate


def ktc_noise(array, temp_c):
    """Input-referred rms of the charge frozen on one side's top plate: sqrt(k T (C_s + C_par)) / C_s."""
    nets = _nets(array)
    kelvin = _finite(temp_c, "temp_c") + 273.15
    if not kelvin > 0:
        raise ValueError(f"temp_c is {temp_c!r}, below absolute zero")
    total = nets.sum() + array.parasitic
    return math.sqrt(BOLTZMANN * kelvin * total) / nets.sum()


def top_plates(held_p, held_n, share_p, share_n, gain_p, gain_n, vref):
    """Differential comparator input, v = a_p (v_p - VREF S_p) - a_n (v_n - VREF S_n).

    It is positive when the input is above the DAC, which is the sense in which a decision is 1.
    """
    return gain_p * (held_p - vref * share_p) - gain_n * (held_n - vref * share_n)


# comparators

def decision_time(overdrive, table):
    """Decision time against overdrive, log-interpolated in a sweep.

    Between points t is linear in ln|v|. Below the smallest overdrive v_1 the latch regenerates with
    tau_r = (t_1 - t_2) / ln(v_2 / v_1), so t = t_1 + tau_r ln(v_1 / |v|). Above the largest point t keeps
    its last value, and a zero overdrive never decides.
    """
    magnitude, time = _decision_table(table)
    drive = np.abs(_values(overdrive, "overdrive"))
    regeneration = (time[0] - time[1]) / math.log(magnitude[1] / magnitude[0])
    with np.errstate(divide="ignore"):
        logs = np.log(drive)
    result = np.interp(logs, np.log(magnitude), time)
    below = drive < magnitude[0]
    result[below] = time[0] + regeneration * (math.log(magnitude[0]) - logs[below])
    return result


def _decide(v_top, comparator, rng):
    """Overdrive v - theta - sigma z with its own draw, its decision (overdrive > 0) and its time."""
    overdrive = v_top - comparator.threshold - comparator.noise * rng.standard_normal(v_top.shape)
    return overdrive > 0, decision_time(overdrive, comparator.decision)


def _settle(decision, time, budget, rng):
    """A decision not done within the budget is metastable and read as a coin flip."""
    metastable = time > budget
    flips = rng.random(decision.shape) < 0.5
    return np.where(metastable, flips, decision), metastable


def race(v_top, a, b, window, budget, rng):
    """Comparisons 1 to 5: both comparators decide, and B steers only when t_A - t_B > window.

    A tie therefore goes to A. Returns (decision, b_steers, metastable) as boolean arrays.
    """
    _generator(rng)
    v = np.atleast_1d(_values(v_top, "top-plate input"))
    decision_a, time_a = _decide(v, a, rng)
    decision_b, time_b = _decide(v, b, rng)
    b_steers = time_a - time_b > window
    decision, metastable = _settle(np.where(b_steers, decision_b, decision_a),
                                   np.where(b_steers, time_b, time_a), budget, rng)
    return decision, b_steers, metastable


def alone(v_top, comparator, budget, rng):
    """Comparisons 6 to 11: A in low-noise mode decides alone. Returns (decision, metastable)."""
    _generator(rng)
    v = np.atleast_1d(_values(v_top, "top-plate input"))
    decision, time = _decide(v, comparator, rng)
    return _settle(decision, time, budget, rng)


# conversion

def ideal_codes(v_diff, vref):
    """floor(v / LSB + 512), held to 0..1023."""
    v = _values(v_diff, "inputs")
    return np.clip(np.floor(v / lsb(vref) + MID), 0, CODES - 1).astype(int)


def convert(v_diff, params, rng, slope=0.0):
    """Codes of differential inputs v_diff (V) with slopes dv/dt (V/s) at the sampling instant.

    Each side holds v_s plus its kT/C noise. After sampling R = 512 and the array holds the mid-scale
    word. Comparison k (1 to 10) compares the top plates, then R moves by s_k and the array by the real
    charge of the half capacitor that the decision switches. Comparisons 1 to 5 race with both moderate
    states, 6 to 11 use A in low-noise mode alone, and the code is R_11 - 1 + d_11.

    Returns a dict of codes, held (the held differential input, V), metastable (counts per comparison),
    wins_a and wins_b.
    """
    check_parameters(params)
    _generator(rng)
    v = np.atleast_1d(_values(v_diff, "inputs"))
    if v.ndim != 1:
        raise ValueError("inputs are not a flat sequence")
    rate = np.broadcast_to(_values(slope, "slopes"), v.shape)

    # sampling
    common = 0.5 * params.vref
    held_p = sampled(common + 0.5 * v, 0.5 * rate, params.tracking)
    held_n = sampled(common - 0.5 * v, -0.5 * rate, params.tracking)
    held_p = held_p + ktc_noise(params.array_p, params.temp_c) * rng.standard_normal(v.shape)
    held_n = held_n + ktc_noise(params.array_n, params.temp_c) * rng.standard_normal(v.shape)

    # array at mid-scale
    share_p, share_n = shares(params.array_p), shares(params.array_n)
    gain_p, gain_n = attenuation(params.array_p), attenuation(params.array_n)
    level_p = np.full(v.shape, _mid_share(share_p, "p"))
    level_n = np.full(v.shape, _mid_share(share_n, "n"))
    register = np.full(v.shape, MID, dtype=int)
    metastable = np.zeros(COMPARISONS, dtype=int)
    wins_b = 0

    for k in range(COMPARISONS):
        v_top = top_plates(held_p, held_n, level_p, level_n, gain_p, gain_n, params.vref)
        if k < RACE_COMPARISONS:
            decision, b_steers, stuck = race(v_top, params.a_mod, params.b_mod, params.race_window,
                                             params.decision_budget, rng)
            wins_b += int(b_steers.sum())
        else:
            decision, stuck = alone(v_top, params.a_ln, params.decision_budget, rng)
        metastable[k] = int(stuck.sum())
        if k == COMPARISONS - 1:
            break

        register += np.where(decision, STEPS[k], -STEPS[k])
        level_p += np.where(decision, share_p[2 * k + 1], -share_p[2 * k])
        level_n += np.where(decision, -share_n[2 * k + 1], share_n[2 * k])

    codes = register - 1 + decision.astype(int)
    return {"codes": codes, "held": held_p - held_n, "metastable": metastable,
            "wins_a": RACE_COMPARISONS * v.size - wins_b, "wins_b": wins_b}


# calibration

def replay_calibration(offset_before, comparator_noise, trim_step, rng, moderate=True, half_ratio=0.5):
    """The controller's trim search of one comparator state, replayed with that mode's noise.

    offset_before is the state's threshold from its target at code 16 with the half cell on. A trial code
    c (half cell on) puts the threshold at theta_c = offset_before + (c - 16) q, with q the trim step,
    and decides 1 when -theta_c + sigma z > 0, which keeps the bit under test. Bits 4 to 2 take one
    decision each, and bits 1 and 0 a majority of three in a moderate search. The search closes with
    trials c+1, c, c+1, c (moderate) or c+1, c (low-noise): the code moves up when every c+1 trial
    decides 1 and down when every c trial decides 0, within 0 to 31. In use the half cell is off, so
    offset_after = offset_before + (c - 16 + h) q with h the half cell's share of a step.
    Returns (code, offset_after), vectorised over offset_before.
    """
    offset = np.atleast_1d(_values(offset_before, "offset_before"))
    sigma = _not_negative(comparator_noise, "comparator_noise")
    step = _positive(trim_step, "trim_step")
    _generator(rng)
    if not 0 < _finite(half_ratio, "half_ratio") < 1:
        raise ValueError(f"half_ratio is {half_ratio!r}, not between 0 and 1")

    def decide(code):
        theta = offset + (code - TRIM_MID) * step
        return -theta + sigma * rng.standard_normal(offset.shape) > 0

    # bits 4 to 2
    code = np.zeros(offset.shape, dtype=int)
    for bit in (4, 3, 2):
        trial = code | (1 << bit)
        code = np.where(decide(trial), trial, code)

    # bits 1 and 0
    for bit in (1, 0):
        trial = code | (1 << bit)
        if moderate:
            votes = decide(trial).astype(int) + decide(trial) + decide(trial)
            code = np.where(votes >= 2, trial, code)
        else:
            code = np.where(decide(trial), trial, code)

    # closing trials
    above = np.minimum(code + 1, TRIM_CODES - 1)
    if moderate:
        up_first, down_first, up_second, down_second = decide(above), decide(code), decide(above), decide(code)
        up = up_first & up_second
        down = ~down_first & ~down_second
    else:
        up = decide(above)
        down = ~decide(code)
    kept = np.where(up & (code != TRIM_CODES - 1), code + 1, np.where(down & (code != 0), code - 1, code))
    return kept, offset + (kept - TRIM_MID + half_ratio) * step


def calibration_sweep(noise_a, noise_b, noise_ln, trim_step, trim_range, rng, points=161, repeats=25,
                      half_ratio=0.5, limit=None):
    """Worst residual offsets over untrimmed offsets swept evenly across the trim range.

    The sweep covers +-min(trim_range, 16 q), the offsets that codes 0 to 31 can bring within half a step,
    with repeats replays at each of points offsets, for A and B in moderate mode and A in low-noise mode.
    The spacing between the race thresholds moves from its target by offset_A - offset_B, and its extremes
    over independent states are min(offset_A) - max(offset_B) and max(offset_A) - min(offset_B).
    Returns a dict of worst_a_mod, worst_b_mod, worst_ln, worst (the largest of the three), spacing_low
    and spacing_high (V), and with a limit (V) also beyond_a_mod, beyond_b_mod and beyond_ln, the share of
    replays that end with |residual| > limit. Over an even sweep of offsets that share is the chance of
    ending beyond the limit for an untrimmed offset spread evenly across the trim range.
    """
    step = _positive(trim_step, "trim_step")
    span = min(_positive(trim_range, "trim_range"), (TRIM_CODES - TRIM_MID) * step)
    if points < 2 or repeats < 1:
        raise ValueError(f"{points} points and {repeats} repeats are too few for a sweep")
    offsets = np.repeat(np.linspace(-span, span, points), repeats)
    _, after_a = replay_calibration(offsets, noise_a, step, rng, True, half_ratio)
    _, after_b = replay_calibration(offsets, noise_b, step, rng, True, half_ratio)
    _, after_ln = replay_calibration(offsets, noise_ln, step, rng, False, half_ratio)
    found = {"worst_a_mod": float(np.abs(after_a).max()), "worst_b_mod": float(np.abs(after_b).max()),
             "worst_ln": float(np.abs(after_ln).max())}
    found["worst"] = max(found.values())
    found["spacing_low"] = float(after_a.min() - after_b.max())
    found["spacing_high"] = float(after_a.max() - after_b.min())
    if limit is not None:
        for name, after in (("a_mod", after_a), ("b_mod", after_b), ("ln", after_ln)):
            found[f"beyond_{name}"] = float(np.mean(np.abs(after) > _positive(limit, "limit")))
    return found


# figures

def spectrum_figures(codes, tone_bin):
    """SNDR, SFDR and ENOB of a coherent tone, without a window.

    P_k = |X_k|^2 over bins 1 to N/2 of the record's DFT; bin 0 (DC) is left out. The signal is bin
    tone_bin alone, noise and distortion are every other bin from 1 to N/2, SFDR is the signal over the
    largest of those, and ENOB = (SNDR - 1.76) / 6.02.
    """
    values = check_codes(codes).astype(float)
    size = values.size
    if size < 16 or size % 2:
        raise ValueError(f"a record of {size} codes is too short or odd")
    if isinstance(tone_bin, bool) or not isinstance(tone_bin, (int, np.integer)) or not 0 < tone_bin < size // 2:
        raise ValueError(f"tone bin {tone_bin!r} is not a whole bin between DC and N/2")
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:-1] *= 2.0
    signal = power[tone_bin]
    rest = np.delete(power[1:], tone_bin - 1)
    if not signal > 0 or not rest.sum() > 0:
        raise ValueError("the record has no tone or no noise in its spectrum")
    sndr = 10.0 * math.log10(signal / rest.sum())
    return {"sndr_db": sndr, "sfdr_db": 10.0 * math.log10(signal / rest.max()), "enob": (sndr - 1.76) / 6.02}


def code_density(codes, kind="sine"):
    """DNL and INL in LSB from the code histogram of a ramp or of a sine that clips at neither end.

    With H_k the share of codes below k, the transition into code k lies at T_k = H_k for a ramp and at
    T_k = -cos(pi H_k) for a sine. The lowest and highest codes hit collect the ends and are left out.
    DNL_k = (T_{k+1} - T_k) / W - 1 with W the mean width of the codes between, and INL_k is T_k's
    distance from the line through the first and last transitions, in W.
    Returns a dict of codes, dnl and inl (arrays over the same codes).
    """
    values = check_codes(codes)
    if kind not in ("sine", "ramp"):
        raise ValueError(f"kind is {kind!r}, not sine or ramp")
    low, high = values.min(), values.max()
    if high - low < 3:
        raise ValueError(f"codes span {low} to {high}, too few for a density")
    counts = np.bincount(values - low, minlength=high - low + 1)
    below = np.cumsum(counts)[:-1] / values.size
    transitions = below if kind == "ramp" else -np.cos(np.pi * below)
    widths = np.diff(transitions)
    width = (transitions[-1] - transitions[0]) / widths.size
    inl = (transitions[:-1] - transitions[0]) / width - np.arange(widths.size)
    return {"codes": np.arange(low + 1, high), "dnl": widths / width - 1.0, "inl": inl}


def word_error_rate(codes, ideal, limit_lsb):
    """Words whose code is more than limit_lsb from the ideal code. Returns (count, share of the record)."""
    found = check_codes(codes)
    wanted = check_codes(ideal, "ideal codes")
    limit = _not_negative(limit_lsb, "limit_lsb")
    if found.size != wanted.size:
        raise ValueError(f"{found.size} codes for {wanted.size} ideal codes")
    count = int(np.count_nonzero(np.abs(found - wanted) > limit))
    return count, count / found.size


def sine_run(params, rng, points=4096, cycles=2029, amplitude_dbfs=-0.5, phase=0.3, error_limit=2.0):
    """A coherent sine record: v = A sin(2 pi cycles n / points + phase), with A in dBFS of VREF.

    Returns (codes, figures): SNDR, SFDR, ENOB, the word errors against the ideal codes of the held input,
    metastable decisions in all and race wins.
    """
    check_parameters(params)
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 16 or points % 2:
        raise ValueError(f"points is {points!r}, not an even whole number of at least 16")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or not 0 < cycles < points // 2:
        raise ValueError(f"cycles is {cycles!r}, not between 0 and {points // 2}")
    if math.gcd(int(cycles), int(points)) != 1:
        raise ValueError(f"{cycles} cycles in {points} points repeat the same samples")
    if _finite(amplitude_dbfs, "amplitude_dbfs") > 0:
        raise ValueError(f"amplitude {amplitude_dbfs} dBFS is above full scale")

    rate = params.clock / params.clocks
    amplitude = params.vref * 10.0 ** (amplitude_dbfs / 20.0)
    angle = 2.0 * math.pi * cycles * np.arange(points) / points + _finite(phase, "phase")
    slope = amplitude * 2.0 * math.pi * rate * cycles / points * np.cos(angle)
    result = convert(amplitude * np.sin(angle), params, rng, slope)

    codes = result["codes"]
    figures = spectrum_figures(codes, cycles)
    errors, share = word_error_rate(codes, ideal_codes(result["held"], params.vref), error_limit)
    figures.update({"word_errors": errors, "word_error_rate": share,
                    "metastable": int(result["metastable"].sum()),
                    "wins_a": result["wins_a"], "wins_b": result["wins_b"]})
    return codes, figures
