import math

import pytest

from sustrim import codes


def test_ideal_code_edges_and_centres():
    step = codes.lsb(1.2)
    assert step == pytest.approx(2.34375e-3)
    assert codes.ideal_code(0.0, 1.2) == 512
    assert codes.ideal_code(-0.5 * step, 1.2) == 511
    assert codes.ideal_code(1.21, 1.2) == 1023
    assert codes.ideal_code(-1.21, 1.2) == 0
    for code in (0, 51, 512, 972, 1023):
        assert codes.ideal_code(codes.code_centre(code, 1.2), 1.2) == code
    assert codes.code_centre(51, 1.2) == pytest.approx((51.5 - 512) * step)


def test_code_centre_out_of_range():
    with pytest.raises(ValueError, match="outside"):
        codes.code_centre(1024, 1.2)


def test_level_error_removes_offset():
    expected = [51, 281, 512, 742, 972]
    shifted = [code + 3 for code in expected]
    assert codes.worst_level_error(shifted, expected) == pytest.approx(0.0)
    bent = [51, 281, 512, 742, 976]
    errors, offset = codes.level_errors(bent, expected)
    assert offset == pytest.approx(0.8)
    assert codes.worst_level_error(bent, expected) == pytest.approx(3.2)


def test_level_error_worst_in_both_orders():
    expected = [100, 200, 300, 400]
    low_first = [98, 200, 301, 401]
    high_first = [101, 200, 300, 397]
    assert codes.worst_level_error(low_first, expected) == pytest.approx(2.0)
    assert codes.worst_level_error(high_first, expected) == pytest.approx(2.5)
    assert codes.worst_level_error(list(reversed(high_first)), list(reversed(expected))) == pytest.approx(2.5)


def test_level_error_garbled_input():
    with pytest.raises(ValueError, match="no codes"):
        codes.level_errors([], [])
    with pytest.raises(ValueError, match="not a finite"):
        codes.level_errors([1, float("nan")], [1, 2])
    with pytest.raises(ValueError, match="2 codes for 3"):
        codes.level_errors([1, 2], [1, 2, 3])
    with pytest.raises(ValueError, match="not a finite"):
        codes.level_errors(["512"], [512])


def test_fit_sine_known_tone():
    ratio = 7 / 16
    samples = [512 + 400 * math.sin(2 * math.pi * ratio * n + 0.3) for n in range(16)]
    amplitude, _, offset, residuals = codes.fit_sine(samples, ratio)
    assert amplitude == pytest.approx(400, rel=1e-9)
    assert offset == pytest.approx(512, rel=1e-9)
    assert max(map(abs, residuals)) < 1e-6


def test_fit_sine_sees_a_harmonic_and_a_spike():
    ratio = 7 / 16
    clean = [400 * math.sin(2 * math.pi * ratio * n) for n in range(16)]
    third = [value + 4 * math.sin(3 * 2 * math.pi * ratio * n) for n, value in enumerate(clean)]
    assert codes.worst_sine_error(third, ratio) == pytest.approx(4, rel=0.05)
    spiked = list(clean)
    spiked[5] += 3
    assert 2 < codes.worst_sine_error(spiked, ratio) < 3
    doubled = [2 * value for value in third]
    assert codes.worst_sine_error(doubled, ratio) == pytest.approx(8, rel=0.05)


def test_fit_sine_garbled_input():
    with pytest.raises(ValueError, match="cannot fit"):
        codes.fit_sine([1, 2, 3], 0.25)
    with pytest.raises(ValueError, match="Nyquist"):
        codes.fit_sine([1, 2, 3, 4, 5], 0.5)
    with pytest.raises(ValueError, match="not a finite"):
        codes.fit_sine([1, 2, None, 4, 5], 0.2)
