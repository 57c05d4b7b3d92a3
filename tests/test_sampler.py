import math

import pytest

from sustrim.sampler import dead_time, level_summary, on_intervals, time_constant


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
