import pytest

from sustrim.threshold import change_in_lsb, ramp_threshold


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


def test_change_in_lsb_known_and_signed():
    lsb = 2 * 1.2 / 1024
    assert change_in_lsb(0.0, lsb, 1.2, 1.0) == pytest.approx(1.0)
    assert change_in_lsb(0.010, 0.010 - 0.8 * lsb, 1.2, 0.8) == pytest.approx(-1.0)
    with pytest.raises(ValueError, match="attenuation"):
        change_in_lsb(0.0, lsb, 1.2, 0.0)
    with pytest.raises(ValueError, match="not a finite number"):
        change_in_lsb(float("nan"), lsb, 1.2, 0.8)
