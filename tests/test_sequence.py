import pytest

from sustrim.sequence import PERIOD, REGISTER_DELAY, conversion, pwl, step_marks


def level_at(steps, moment):
    level = steps[0][1]
    for when, value in steps:
        if when <= moment:
            level = value
    return level


def rising_edges(steps):
    return [when for (_, before), (when, after) in zip(steps, steps[1:]) if before == 0 and after == 1]


def test_b_is_off_from_f4_to_f10_and_races_again_at_r0():
    first = 5e-9
    steps, measured = conversion(15, 16, 16, first=first)
    assert measured == pytest.approx(first + 14 * PERIOD)
    f4, f10 = first + 4.5 * PERIOD, first + 10.5 * PERIOD
    assert steps["mod_b"] == [(0.0, 1), (pytest.approx(f4 + REGISTER_DELAY), 0), (pytest.approx(f10 + REGISTER_DELAY), 1)]
    assert steps["ln_b"] == [(0.0, 0)]
    assert measured - (f10 + REGISTER_DELAY) == pytest.approx(3.5 * PERIOD - REGISTER_DELAY)
    assert level_at(steps["ln_a"], first + 7 * PERIOD) == 1
    assert level_at(steps["shift_a"], first + 7 * PERIOD) == 0
    assert level_at(steps["shift_a"], measured) == 1


def test_latch_clocks_and_codes():
    first = 5e-9
    steps, measured = conversion(15, 16, 16, first=first)
    assert rising_edges(steps["latch_a"]) == pytest.approx([first + k * PERIOD for k in list(range(11)) + [14]])
    assert rising_edges(steps["latch_b"]) == pytest.approx([first + k * PERIOD for k in list(range(5)) + [14]])
    during = first + 7 * PERIOD
    code_a = sum(level_at(steps[f"code_a{bit}"], during) << bit for bit in range(5))
    assert code_a == 16
    code_a = sum(level_at(steps[f"code_a{bit}"], measured) << bit for bit in range(5))
    assert code_a == 15
    with pytest.raises(ValueError, match="0 to 31"):
        conversion(32, 16, 16)


def test_pwl_ramps_and_rejects_bad_steps():
    text = pwl([(0.0, 0), (1e-9, 1), (3e-9, 0)], 1.8)
    assert text == "pwl(0 0 1e-09 0 1.1e-09 1.8 3e-09 1.8 3.1e-09 0)"
    with pytest.raises(ValueError, match="time 0"):
        pwl([(1e-9, 0)], 1.8)
    with pytest.raises(ValueError, match="previous one"):
        pwl([(0.0, 0), (1e-9, 1), (1.05e-9, 0)], 1.8)
    with pytest.raises(ValueError, match="not 0 or 1"):
        pwl([(0.0, 0), (1e-9, 2)], 1.8)


def test_step_marks_around_each_edge():
    text = step_marks([1e-9, 5e-9], before=20e-12, after=40e-12, spacing=10e-12)
    numbers = [float(word) for word in text[4:-1].split()]
    times = numbers[0::2]
    assert times == pytest.approx([0, 0.98e-9, 0.99e-9, 1e-9, 1.01e-9, 1.02e-9, 1.03e-9, 1.04e-9,
                                   4.98e-9, 4.99e-9, 5e-9, 5.01e-9, 5.02e-9, 5.03e-9, 5.04e-9])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    with pytest.raises(ValueError, match="overlap"):
        step_marks([1e-9, 1.2e-9], before=0.5e-9, after=0.5e-9)
