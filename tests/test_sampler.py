import math

import pytest

from sustrim.sampler import (conduction_threshold, dead_time, level_summary, net_intervals, on_intervals, side_dead_time,
                             skew, step_charge, time_constant)


def step(tau, start=5e-9, initial=0.0, final=1.0, stop=30e-9, spacing=10e-12, delay=0.0):
    times, values = [], []
    count = int(round(stop / spacing))
    for index in range(count + 1):
        moment = index * spacing
        settled = moment - start - delay
        level = initial if settled <= 0 else final + (initial - final) * math.exp(-settled / tau)
        times.append(moment)
        values.append(level)
    return times, values


def test_rising_and_falling_steps():
    times, values = step(1e-9)
    assert time_constant(times, values, 5e-9, 30e-9) == pytest.approx(1e-9, rel=0.01)
    times, values = step(0.3e-9, initial=0.605, final=0.595)
    assert time_constant(times, values, 5e-9, 30e-9) == pytest.approx(0.3e-9, rel=0.01)


def test_drive_delay_is_left_out_of_the_fit():
    times, values = step(0.5e-9, delay=0.2e-9)
    assert time_constant(times, values, 5e-9, 30e-9) == pytest.approx(0.5e-9, rel=0.01)


def test_tail_window_for_a_reference_step():
    times, values = step(2e-9, initial=1.2, final=0.0, stop=45e-9)
    tau = time_constant(times, values, 5e-9, 45e-9, upper=0.1, lower=0.005)
    assert tau == pytest.approx(2e-9, rel=0.01)


def test_bad_inputs_fail():
    times, values = step(1e-9)
    with pytest.raises(ValueError, match="no step"):
        time_constant(times, [0.3] * len(times), 5e-9, 30e-9)
    with pytest.raises(ValueError, match="not inside"):
        time_constant(times, values, 5e-9, 40e-9)
    with pytest.raises(ValueError, match="times for"):
        time_constant(times, values[:-1], 5e-9, 30e-9)
    with pytest.raises(ValueError, match="lower < upper"):
        time_constant(times, values, 5e-9, 30e-9, upper=0.01, lower=0.5)
    coarse_times, coarse_values = step(0.1e-9, spacing=1e-9)
    with pytest.raises(ValueError, match="too coarse"):
        time_constant(coarse_times, coarse_values, 5e-9, 30e-9)


def test_summary_picks_the_worst_in_either_order():
    for taus in ({0.0: 0.2e-9, 0.85: 0.5e-9}, {0.85: 0.5e-9, 0.0: 0.2e-9}):
        summary = level_summary(taus)
        assert summary["max"] == pytest.approx(0.5e-9)
        assert summary["spread"] == pytest.approx(0.3e-9)
        assert summary["worst_level"] == 0.85


def test_summary_refuses_bad_values():
    with pytest.raises(ValueError, match="no time constants"):
        level_summary({})
    with pytest.raises(ValueError, match="not a positive"):
        level_summary({0.0: 0.2e-9, 0.6: float("nan")})
    with pytest.raises(ValueError, match="not a positive"):
        level_summary({0.0: -0.2e-9})


def test_intervals_of_high_and_low_active_gates():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    gate = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    assert on_intervals(times, gate, 0.9) == [(pytest.approx(1.5), pytest.approx(3.5))]
    assert on_intervals(times, gate, 0.9, active_high=False) == [(0.0, pytest.approx(1.5)),
                                                                 (pytest.approx(3.5), math.inf)]


def test_dead_time_in_either_order_and_overlap():
    first = [(0.0, 10e-9)]
    second = [(10.2e-9, 20e-9)]
    assert dead_time({"a": first, "b": second}) == pytest.approx(0.2e-9)
    assert dead_time({"b": second, "a": first}) == pytest.approx(0.2e-9)
    overlapping = [(9.9e-9, 20e-9)]
    assert dead_time({"a": first, "b": overlapping}) == pytest.approx(-0.1e-9)
    assert dead_time({"b": overlapping, "a": first}) == pytest.approx(-0.1e-9)


def test_dead_time_needs_two_switches_that_conduct():
    with pytest.raises(ValueError, match="at least two"):
        dead_time({"a": [(0.0, 1.0)]})
    with pytest.raises(ValueError, match="ever conducted"):
        dead_time({"a": [], "b": []})


def exponential_sweep(active_high=True, slope=0.1, top=1.8, leakage=0.0, points=361):
    gates = [top * index / (points - 1) for index in range(points)]
    drive = gates if active_high else [top - gate for gate in gates]
    return gates, [leakage + 1e-3 * math.exp((level - top) / slope) for level in drive]


def test_threshold_of_an_exponential_switch():
    # fraction 1e-3 of the fully-on current is reached slope * ln(1e-3) below the top of the sweep
    gates, amps = exponential_sweep()
    assert conduction_threshold(gates, amps) == pytest.approx(1.8 + 0.1 * math.log(1e-3), abs=2e-3)
    gates, amps = exponential_sweep(active_high=False)
    assert conduction_threshold(gates, amps, active_high=False) == pytest.approx(-0.1 * math.log(1e-3), abs=2e-3)


def test_threshold_leaves_out_leakage_and_sign():
    gates, amps = exponential_sweep(leakage=1e-7)
    assert conduction_threshold(gates, [-value for value in amps]) == pytest.approx(1.109, abs=2e-3)
    assert conduction_threshold(gates, amps, fraction=1e-2) == pytest.approx(1.8 + 0.1 * math.log(1e-2), abs=2e-3)


def test_threshold_refuses_bad_sweeps():
    gates, amps = exponential_sweep()
    with pytest.raises(ValueError, match="gate voltages for"):
        conduction_threshold(gates, amps[:-1])
    with pytest.raises(ValueError, match="never conducts"):
        conduction_threshold(gates, [1e-9] * len(gates))
    with pytest.raises(ValueError, match="never conducts"):
        conduction_threshold(gates, amps, active_high=False)
    with pytest.raises(ValueError, match="repeats"):
        conduction_threshold([0.0, 0.5, 0.5, 1.0], [0.0, 1e-6, 2e-6, 1e-3])
    with pytest.raises(ValueError, match="fraction"):
        conduction_threshold(gates, amps, fraction=1.5)
    with pytest.raises(ValueError, match="not a number"):
        conduction_threshold([0.0, 1.0, 2.0], [0.0, float("nan"), 1e-3])


def ramp(start, stop, low, high, moments):
    def level(moment):
        if moment <= start:
            return low
        if moment >= stop:
            return high
        return low + (high - low) * (moment - start) / (stop - start)
    return [level(moment) for moment in moments]


def test_dead_time_at_own_thresholds_differs_from_half_supply():
    # pg rises over 0 to 1 ns and opens the vref switch at 0.75 V (0.4167 ns); ng rises over 0.2 to 1.2 ns
    # and closes the vss switch at 0.35 V (0.3944 ns): they overlap by 22 ps, while at 0.9 V the gap is 0.2 ns
    moments = [index * 1e-12 for index in range(3001)]
    gates = {"tn": [0.0] * len(moments), "tp": [1.8] * len(moments),
             "pg": ramp(0.0, 1e-9, 0.0, 1.8, moments), "ng": ramp(0.2e-9, 1.2e-9, 0.0, 1.8, moments)}
    own = net_intervals(moments, gates, {"tn": 0.5, "tp": 0.9, "pg": 0.75, "ng": 0.35})
    assert dead_time(own) == pytest.approx(0.3944e-9 - 0.4167e-9, abs=1e-12)
    half = net_intervals(moments, gates, {"tn": 0.9, "tp": 0.9, "pg": 0.9, "ng": 0.9})
    assert dead_time(half) == pytest.approx(0.2e-9, abs=1e-12)


def test_net_intervals_need_every_gate():
    moments = [0.0, 1.0]
    with pytest.raises(ValueError, match="gate ng"):
        net_intervals(moments, {"tn": [0, 0], "tp": [1, 1], "pg": [1, 1]}, {"tn": 0.5, "tp": 0.9, "pg": 0.7})


def test_side_dead_time_includes_the_skew_between_nets():
    # the near net's input nmos closes (tn past 0.5 V) at 1.15 ns, while the far net's vref switch opens
    # (pg past 0.75 V) only at 1.25 ns: the side overlaps by 0.1 ns though each net alone has a gap of 1 ns
    moments = [index * 1e-12 for index in range(4001)]
    low, high = [0.0] * len(moments), [1.8] * len(moments)
    near = {"tn": ramp(0.9e-9, 1.8e-9, 0.0, 1.8, moments), "tp": high, "pg": high,
            "ng": ramp(0.0, 0.1e-9, 1.8, 0.0, moments)}
    far = {"tn": ramp(2.0e-9, 3.8e-9, 0.0, 1.8, moments), "tp": high,
           "pg": ramp(1.0e-9, 1.6e-9, 0.0, 1.8, moments), "ng": low}
    limits = {"tn": 0.5, "tp": 0.9, "pg": 0.75, "ng": 0.5}
    nets = {"near": net_intervals(moments, near, limits), "far": net_intervals(moments, far, limits)}
    within, across = side_dead_time(nets)
    assert within["far"] == pytest.approx(2.5e-9 - 1.25e-9, abs=1e-12)
    assert within["near"] == pytest.approx(1.15e-9 - 0.1e-9 * 1.3 / 1.8, abs=1e-12)
    assert across == pytest.approx(-0.1e-9, abs=1e-12)
    with pytest.raises(ValueError, match="at least two nets"):
        side_dead_time({"near": nets["near"]})


def test_skew_of_matching_crossings():
    assert skew([1e-9, 5e-9], [1.02e-9, 5.05e-9]) == pytest.approx(50e-12)
    assert skew([1.02e-9], [1e-9]) == pytest.approx(20e-12)
    with pytest.raises(ValueError, match="crossings at the nearest"):
        skew([1e-9, 5e-9], [1.02e-9])
    with pytest.raises(ValueError, match="never crosses"):
        skew([], [])


def test_step_charge_of_a_capacitor_with_leakage():
    # 0.5 pF charged by 0.1 V through 50 Ohm, with 2 uA of leakage before and after the step
    moments = [index * 1e-12 for index in range(12001)]
    current = [2e-6 + (0.0 if moment < 1e-9 else 0.1 / 50 * math.exp(-(moment - 1e-9) / 25e-12))
               for moment in moments]
    assert step_charge(moments, current, 1e-9, 11e-9) == pytest.approx(0.5e-12 * 0.1, rel=0.01)


def test_step_charge_refuses_bad_windows():
    moments = [index * 1e-12 for index in range(101)]
    current = [0.0] * len(moments)
    with pytest.raises(ValueError, match="not inside"):
        step_charge(moments, current, 50e-12, 200e-12)
    with pytest.raises(ValueError, match="currents"):
        step_charge(moments, current[:-1], 10e-12, 90e-12)
    with pytest.raises(ValueError, match="tail"):
        step_charge(moments, current, 10e-12, 90e-12, tail=0)
    with pytest.raises(ValueError, match="too few"):
        step_charge([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 0.5e-9, 1.5e-9)
