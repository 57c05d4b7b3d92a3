import math

import pytest

from sustrim.power import conversion_window, delivered_mw

PERIOD = 35.714e-9


def test_delivered_power_known_and_signed():
    assert delivered_mw(1.8, -100e-6, "supply") == pytest.approx(0.18)
    assert delivered_mw(1.2, -50e-6, "reference") == pytest.approx(0.06)
    with pytest.raises(ValueError, match="absorbs"):
        delivered_mw(1.8, 100e-6, "supply")


def test_delivered_power_garbled_input():
    with pytest.raises(ValueError, match="not a finite number"):
        delivered_mw(1.8, math.nan, "supply")
    with pytest.raises(ValueError, match="not a finite number"):
        delivered_mw(None, -1e-6, "supply")
    with pytest.raises(ValueError, match="not positive"):
        delivered_mw(0.0, -1e-6, "supply")


def test_window_is_fourteen_clocks_from_a_falling_edge():
    first = 10.5 * PERIOD + 0.8e-9
    start, stop = conversion_window(first, first + 14 * PERIOD + 0.05e-9, PERIOD)
    assert start == pytest.approx(10.5 * PERIOD)
    assert stop - start == pytest.approx(14 * PERIOD)


def test_window_rejects_a_wrong_conversion_length():
    first = 10.5 * PERIOD + 0.8e-9
    with pytest.raises(ValueError, match="not 14"):
        conversion_window(first, first + 7 * PERIOD, PERIOD)
    with pytest.raises(ValueError, match="not 14"):
        conversion_window(first, first + 28 * PERIOD, PERIOD)
    with pytest.raises(ValueError, match="half a clock"):
        conversion_window(10.5 * PERIOD + 0.6 * PERIOD, 24.5 * PERIOD + 0.6 * PERIOD, PERIOD)
    with pytest.raises(ValueError, match="not a finite number"):
        conversion_window(math.nan, 1e-6, PERIOD)
