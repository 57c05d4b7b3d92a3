import pytest

from sustrim.threshold import change_in_lsb, search_threshold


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


def test_change_in_lsb_known_and_signed():
    lsb = 2 * 1.2 / 1024
    assert change_in_lsb(0.0, lsb, 1.2, 1.0) == pytest.approx(1.0)
    assert change_in_lsb(0.010, 0.010 - 0.8 * lsb, 1.2, 0.8) == pytest.approx(-1.0)
    with pytest.raises(ValueError, match="attenuation"):
        change_in_lsb(0.0, lsb, 1.2, 0.0)
    with pytest.raises(ValueError, match="not a finite number"):
        change_in_lsb(float("nan"), lsb, 1.2, 0.8)
