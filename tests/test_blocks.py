import math

import pytest

from sustrim.blocks import (balance, decision_budget, decision_table, half_share, latch_estimate, latch_parts,
                            linear_threshold, race_centre, race_lead, top_plate_capacitance, tracking_table,
                            trim_figures)
from sustrim.waves import Waves


def test_decision_table_takes_the_slower_sign():
    times = {1e-4: 1.20e-9, -1e-4: 1.25e-9, 1e-3: 1.10e-9, -1e-3: 1.00e-9, 1e-2: 0.85e-9, -1e-2: 0.90e-9}
    assert decision_table(times) == ((1e-4, 1.25e-9), (1e-3, 1.10e-9), (1e-2, 0.90e-9))
    swapped = {-overdrive: delay for overdrive, delay in times.items()}
    assert decision_table(swapped) == ((1e-4, 1.25e-9), (1e-3, 1.10e-9), (1e-2, 0.90e-9))


@pytest.mark.parametrize("times", [
    {1e-4: 1e-9, -1e-4: 1e-9, 1e-3: 0.9e-9, -1e-3: 0.9e-9, 1e-2: 0.8e-9},
    {1e-4: 1e-9, -1e-4: 1e-9, 1e-3: 0.9e-9, -1e-3: 0.9e-9},
    {0.0: 1e-9, 1e-3: 0.9e-9, -1e-3: 0.9e-9, 1e-2: 0.8e-9, -1e-2: 0.8e-9},
    {1e-4: -1e-9, -1e-4: 1e-9, 1e-3: 0.9e-9, -1e-3: 0.9e-9, 1e-2: 0.8e-9, -1e-2: 0.8e-9},
    {1e-4: math.nan, -1e-4: 1e-9, 1e-3: 0.9e-9, -1e-3: 0.9e-9, 1e-2: 0.8e-9, -1e-2: 0.8e-9},
])
def test_a_garbled_decision_sweep_fails(times):
    with pytest.raises(ValueError):
        decision_table(times)


def test_trim_step_and_range():
    step, reach = trim_figures({0: -21.6e-3, 15: -0.7e-3, 16: 0.7e-3, 31: 21.6e-3})
    assert step == pytest.approx(43.2e-3 / 31)
    assert reach == pytest.approx(21.6e-3)


def test_trim_range_takes_the_shorter_side_in_both_orders():
    assert trim_figures({0: -20e-3, 15: 0.0, 16: 1e-3, 31: 22e-3})[1] == pytest.approx(20.5e-3)
    assert trim_figures({0: -22e-3, 15: -1e-3, 16: 0.0, 31: 20e-3})[1] == pytest.approx(20.5e-3)


def test_a_falling_trim_keeps_its_sign():
    step, reach = trim_figures({0: 21.6e-3, 15: 0.7e-3, 16: -0.7e-3, 31: -21.6e-3})
    assert step == pytest.approx(-43.2e-3 / 31)
    assert reach == pytest.approx(21.6e-3)


@pytest.mark.parametrize("thresholds", [
    {0: -21e-3, 15: 1e-3, 16: 0.0, 31: 21e-3},
    {0: -21e-3, 15: -1e-3, 31: 21e-3},
    {0: -21e-3, 15: -1e-3, 16: math.inf, 31: 21e-3},
])
def test_garbled_trim_thresholds_fail(thresholds):
    with pytest.raises(ValueError):
        trim_figures(thresholds)


def test_half_share():
    assert half_share(0.7e-3, -0.7e-3, 0.0) == pytest.approx(0.5)
    assert half_share(-0.7e-3, 0.7e-3, 0.0) == pytest.approx(0.5)
    assert half_share(1.0e-3, 0.0, 0.45e-3) == pytest.approx(0.55)
    with pytest.raises(ValueError):
        half_share(1e-3, 1e-3, 0.5e-3)


def test_race_lead_in_any_order():
    trials = [(1e-12, "a"), (3e-12, "b"), (2e-12, "a"), (5e-12, "b"), (-4e-12, "a")]
    for order in (trials, trials[::-1]):
        needed, held, gap = race_lead(order)
        assert needed == pytest.approx(3e-12)
        assert held == pytest.approx(2e-12)
        assert gap == pytest.approx(1e-12)


def test_race_lead_takes_an_overlap_within_its_bound():
    # the ff_hot run of the model bench: A won with B 0.137 ps ahead, and B won 0.209 ps behind
    trials = [(0.137e-12, "a"), (-0.209e-12, "b"), (-3e-12, "a"), (2e-12, "b")]
    needed, held, gap = race_lead(trials, overlap=0.5e-12)
    assert (needed, held) == (-0.209e-12, 0.137e-12)
    assert gap == pytest.approx(-0.346e-12)
    with pytest.raises(ValueError, match="A won"):
        race_lead(trials, overlap=0.3e-12)


@pytest.mark.parametrize("trials", [
    [(4e-12, "a"), (3e-12, "b")],
    [(1e-12, "a"), (2e-12, "a")],
    [(3e-12, "b")],
    [(1e-12, "a"), (3e-12, "c")],
    [(math.nan, "a"), (3e-12, "b")],
])
def test_races_that_do_not_bracket_the_window_fail(trials):
    with pytest.raises(ValueError):
        race_lead(trials)


def test_tracking_takes_the_slower_net_at_each_level():
    table = tracking_table({"u228": {0.0: 1.0e-10, 0.6: 2.0e-10}, "u1": {0.6: 1.0e-10, 0.0: 1.5e-10}})
    assert table == ((0.0, 1.5e-10), (0.6, 2.0e-10))


@pytest.mark.parametrize("taus", [
    {},
    {"u228": {0.0: 1e-10}, "u1": {0.6: 1e-10}},
    {"u228": {0.0: -1e-10}},
    {"u228": {0.0: math.nan}},
])
def test_garbled_tracking_fails(taus):
    with pytest.raises(ValueError):
        tracking_table(taus)


def test_top_plate_capacitance_from_the_source_current():
    current = 2 * math.pi * 1e6 * (5.5e-12 + 0.3e-12) / 2
    assert top_plate_capacitance(current, 1e6, 5.5e-12) == pytest.approx(0.3e-12)
    with pytest.raises(ValueError):
        top_plate_capacitance(-current, 1e6, 5.5e-12)
    with pytest.raises(ValueError):
        top_plate_capacitance(current, 0.0, 5.5e-12)


def test_decision_budget():
    assert decision_budget(1 / 28e6, 0.136e-9) == pytest.approx(0.5 / 28e6 - 0.136e-9)
    with pytest.raises(ValueError):
        decision_budget(1 / 28e6, 20e-9)
    with pytest.raises(ValueError):
        decision_budget(1 / 28e6, -1e-12)


def test_balance_of_a_swept_preamplifier():
    levels = [index * 0.5e-3 - 0.03 for index in range(121)]
    outputs = [2.0 * math.tanh((level - 9.87e-3) / 0.07) for level in levels]
    level, slope = balance(levels, outputs)
    assert level == pytest.approx(9.87e-3, abs=1e-8)
    assert slope == pytest.approx(2.0 / 0.07, rel=1e-4)
    falling = balance(levels, [-value for value in outputs])
    assert falling[0] == pytest.approx(9.87e-3, abs=1e-8)
    assert falling[1] == pytest.approx(-2.0 / 0.07, rel=1e-4)


@pytest.mark.parametrize("outputs", [
    [1.0, 2.0, 3.0, 4.0, 5.0],
    [-1.0, 1.0, 2.0, -1.0, -2.0],
    [-1.0, math.nan, 1.0, 2.0, 3.0],
    [-1.0, 1.0, 2.0],
])
def test_a_sweep_without_one_crossing_fails(outputs):
    with pytest.raises(ValueError):
        balance([0.001 * index for index in range(len(outputs))], outputs)


def latch_run(level, threshold, offset=0.0):
    times = [index * 1e-12 for index in range(1500)]
    gain = [0.0 if moment < 0.5e-9 else 10 * math.exp((moment - 0.5e-9) / 50e-12) for moment in times]
    values = [g * (level - threshold) + offset * (g > 0) for g in gain]
    return Waves({"time": times, "out": values})


def test_linear_threshold_in_both_orders():
    below, above = latch_run(-2e-3, 0.4e-3), latch_run(2e-3, 0.4e-3)
    assert linear_threshold((-2e-3, below, "out"), (2e-3, above, "out"), 20e-3) == pytest.approx(0.4e-3)
    assert linear_threshold((2e-3, above, "out"), (-2e-3, below, "out"), 20e-3) == pytest.approx(0.4e-3)
    beyond = latch_run(3e-3, 2.5e-3), latch_run(4e-3, 2.5e-3)
    assert linear_threshold((3e-3, beyond[0], "out"), (4e-3, beyond[1], "out"), 20e-3) == pytest.approx(2.5e-3)


def test_linear_threshold_fails_on_a_falling_or_silent_latch():
    below, above = latch_run(-2e-3, 0.4e-3), latch_run(2e-3, 0.4e-3)
    with pytest.raises(ValueError):
        linear_threshold((2e-3, below, "out"), (-2e-3, above, "out"), 20e-3)
    silent = Waves({"time": [0.0, 1e-9, 2e-9], "out": [0.0, 1e-4, 2e-4]})
    with pytest.raises(ValueError):
        linear_threshold((-2e-3, silent, "out"), (2e-3, above, "out"), 20e-3)


def lead(level, upper=9e-3, lower=-10e-3, rate=30e-12, bias=10e-12):
    return rate * math.log((level - lower) / (upper - level)) + bias


def test_race_centre_from_two_races_in_both_orders():
    points = [(7e-3, lead(7e-3)), (-6e-3, lead(-6e-3))]
    for order in (points, points[::-1]):
        centre = race_centre(order, 9e-3, -10e-3)
        assert lead(centre) == pytest.approx(0.0, abs=1e-18)
    assert race_centre(points, 9e-3, -10e-3) < -0.5e-3


@pytest.mark.parametrize("points, upper, lower", [
    ([(7e-3, 1e-11), (-6e-3, -1e-11)], -10e-3, 9e-3),
    ([(9.5e-3, 1e-11), (-6e-3, -1e-11)], 9e-3, -10e-3),
    ([(7e-3, -1e-11), (-6e-3, 1e-11)], 9e-3, -10e-3),
    ([(7e-3, 1e-11)], 9e-3, -10e-3),
])
def test_garbled_races_fail(points, upper, lower):
    with pytest.raises(ValueError):
        race_centre(points, upper, lower)


def strongarm(input_difference, vdd=1.8, edge=1e-9, window=100e-12, pulse=1e-3, steady=1e-5):
    """A latch whose drains fall together from the clock edge to half the supply over the window."""
    times = [index * 1e-12 for index in range(2001)]
    slope = vdd / 2 / window
    columns = {"time": times, "clock": [], "p": [], "q": [], "pp": [], "pn": [], "ground": []}
    for moment in times:
        fall = max(0.0, moment - edge) * slope
        columns["clock"].append(vdd if moment >= edge else 0.0)
        columns["p"].append(vdd - fall * (1 + 50 * input_difference))
        columns["q"].append(vdd - fall * (1 - 50 * input_difference))
        columns["pp"].append(0.9 + input_difference / 2)
        columns["pn"].append(0.9 - input_difference / 2)
        columns["ground"].append(steady + (pulse if edge <= moment <= edge + window else 0.0))
    return Waves(columns)


def test_latch_parts_of_a_known_latch():
    parts = latch_parts(strongarm(1e-3), "clock", "p", "q", "pp", "pn", "ground", 1.8)
    assert parts["window"] == pytest.approx(100e-12, rel=1e-2)
    assert parts["swing"] == pytest.approx(0.9, rel=1e-2)
    assert parts["charge"] == pytest.approx(1e-3 * 100e-12 / 2, rel=2e-2)
    assert parts["input"] == pytest.approx(1e-3)
    assert parts["drain"] == pytest.approx(2 * 50 * 1e-3 * 0.9, rel=2e-2)


def test_latch_estimate_in_both_orders():
    above = latch_parts(strongarm(0.2e-3), "clock", "p", "q", "pp", "pn", "ground", 1.8)
    below = latch_parts(strongarm(-0.2e-3), "clock", "p", "q", "pp", "pn", "ground", 1.8)
    assert latch_estimate(above, below)["gain"] == pytest.approx(90.0, rel=2e-2)
    assert latch_estimate(below, above)["gain"] == pytest.approx(90.0, rel=2e-2)
    with pytest.raises(ValueError):
        latch_estimate(above, above)
    inverted = dict(below, drain=-below["drain"])
    with pytest.raises(ValueError):
        latch_estimate(dict(above, drain=-above["drain"]), inverted)
