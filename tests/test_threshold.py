import pytest

from sustrim.threshold import ramp_threshold, search_threshold


def test_midpoint_of_the_turn():
    levels = [-1.0, -0.5, 0.0, 0.5, 1.0]
    assert ramp_threshold(levels, [0, 0, 0, 1, 1]) == pytest.approx(0.25)
    assert ramp_threshold(levels, [0, 1, 1, 1, 1]) == pytest.approx(-0.75)


def test_chatter_takes_the_last_zero():
    levels = [0.1 * n for n in range(8)]
    assert ramp_threshold(levels, [0, 0, 1, 0, 1, 1, 1, 1]) == pytest.approx(0.35)


def test_sign_and_scale():
    levels = [-3e-3 + 1e-4 * n for n in range(61)]
    decisions = [int(level > 1.23e-3) for level in levels]
    assert ramp_threshold(levels, decisions) == pytest.approx(1.25e-3, abs=1e-9)
    decisions = [int(level > -1.23e-3) for level in levels]
    assert ramp_threshold(levels, decisions) == pytest.approx(-1.25e-3, abs=1e-9)


def test_no_crossing_fails():
    levels = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError, match="below the ramp"):
        ramp_threshold(levels, [1, 1, 1])
    with pytest.raises(ValueError, match="above the ramp"):
        ramp_threshold(levels, [0, 0, 0])
    with pytest.raises(ValueError, match="above the ramp"):
        ramp_threshold(levels, [0, 1, 0])


def test_garbled_input_fails():
    with pytest.raises(ValueError, match="do not rise"):
        ramp_threshold([0.0, 2.0, 1.0], [0, 1, 1])
    with pytest.raises(ValueError, match="0 or 1"):
        ramp_threshold([0.0, 1.0], [0, 2])
    with pytest.raises(ValueError, match="2 levels for 3"):
        ramp_threshold([0.0, 1.0], [0, 1, 1])
    with pytest.raises(ValueError, match="finite"):
        ramp_threshold([0.0, float("inf")], [0, 1])


def bisection(threshold, half_width, count):
    """Levels and decisions of a bisection about 0 against a comparator with the given threshold."""
    levels, decisions, level = [], [], 0.0
    for index in range(count):
        decision = int(level > threshold)
        levels.append(level)
        decisions.append(decision)
        level += (-1 if decision else 1) * half_width / 2 ** (index + 1)
    return levels, decisions


def test_search_known_answer():
    levels, decisions = bisection(1.234e-3, 5e-3, 11)
    assert search_threshold(levels, decisions, 10e-6) == pytest.approx(1.234e-3, abs=3e-6)
    levels, decisions = bisection(-1.234e-3, 5e-3, 11)
    assert search_threshold(levels, decisions, 10e-6) == pytest.approx(-1.234e-3, abs=3e-6)


def test_search_order_does_not_matter():
    levels, decisions = bisection(0.77e-3, 5e-3, 11)
    expected = search_threshold(levels, decisions, 10e-6)
    assert search_threshold(levels[::-1], decisions[::-1], 10e-6) == expected


def test_search_at_interval_end_fails():
    levels, decisions = bisection(6e-3, 5e-3, 11)
    with pytest.raises(ValueError, match="high end"):
        search_threshold(levels, decisions, 10e-6)
    levels, decisions = bisection(-6e-3, 5e-3, 11)
    with pytest.raises(ValueError, match="low end"):
        search_threshold(levels, decisions, 10e-6)


def test_search_stopped_short_fails():
    levels, decisions = bisection(1.234e-3, 5e-3, 4)
    with pytest.raises(ValueError, match="wide"):
        search_threshold(levels, decisions, 10e-6)


def test_search_disagreeing_decisions_fail():
    with pytest.raises(ValueError, match="lies above"):
        search_threshold([0.0, 1e-3, 2e-3], [0, 1, 0], 10e-6)


def test_search_garbled_input_fails():
    with pytest.raises(ValueError, match="2 levels for 3"):
        search_threshold([0.0, 1.0], [0, 1, 1], 0.1)
    with pytest.raises(ValueError, match="0 or 1"):
        search_threshold([0.0, 1.0], [0, 2], 0.1)
    with pytest.raises(ValueError, match="finite"):
        search_threshold([0.0, float("nan")], [0, 1], 0.1)
    with pytest.raises(ValueError, match="not positive"):
        search_threshold([0.0, 1.0], [0, 1], 0)
