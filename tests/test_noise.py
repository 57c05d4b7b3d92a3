import math

import pytest

from sustrim.noise import (BOLTZMANN, charge, combined, integrate_density, latch_noise, read_spectrum,
                           thermal_voltage, window_weight)


def log_grid(low, high, per_decade=200):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_white_density_over_a_band():
    frequencies = [1e3, 1e6 + 1e3]
    assert integrate_density(frequencies, [10e-9, 10e-9]) == pytest.approx(10e-6, rel=1e-9)


def test_single_pole_gives_its_noise_bandwidth():
    pole = 100e6
    frequencies = log_grid(1e3, 1e13)
    density = [20e-9 / math.sqrt(1 + (f / pole) ** 2) for f in frequencies]
    expected = 20e-9 * math.sqrt(math.pi / 2 * pole)
    assert integrate_density(frequencies, density) == pytest.approx(expected, rel=5e-3)


def test_window_halves_the_band_of_white_noise():
    duration = 100e-12
    frequencies = log_grid(1e3, 1e14, per_decade=2000)
    density = [1e-9] * len(frequencies)
    rms = integrate_density(frequencies, density, window_weight(duration))
    assert rms == pytest.approx(1e-9 * math.sqrt(1 / (2 * duration)), rel=2e-2)
    assert window_weight(duration)(0) == 1.0
    assert window_weight(duration)(1 / duration) == pytest.approx(0, abs=1e-20)


def test_latch_noise_known_value():
    # gm T = gain * charge / swing = 4 * 20 fC / 0.9 V
    temp_c = 27.0
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1.5 / (4 * 20e-15 / 0.9))
    assert latch_noise(temp_c, 1.5, 0.9, 4.0, 20e-15) == pytest.approx(expected, rel=1e-12)
    assert latch_noise(temp_c, 1.5, 0.9, 8.0, 20e-15) == pytest.approx(expected / math.sqrt(2), rel=1e-12)
    hot = latch_noise(110.0, 1.5, 0.9, 4.0, 20e-15)
    assert hot / expected == pytest.approx(math.sqrt(383.15 / 300.15), rel=1e-12)


def test_thermal_voltage_and_sum():
    assert thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert combined(3e-4, 4e-4) == pytest.approx(5e-4)
    assert combined(4e-4, 3e-4) == pytest.approx(5e-4)


def test_charge_of_a_current_pulse():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    currents = [0.0, 1e-3, 1e-3, 0.0]
    assert charge(times, currents, 0.0, 3e-9) == pytest.approx(2e-12)
    assert charge(times, currents, 1e-9, 2e-9) == pytest.approx(1e-12)
    assert charge(times, currents, 0.5e-9, 1e-9) == pytest.approx(0.375e-12)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError, match="do not rise"):
        integrate_density([2e3, 1e3], [1e-9, 1e-9])
    with pytest.raises(ValueError, match="negative"):
        integrate_density([1e3, 2e3], [1e-9, -1e-9])
    with pytest.raises(ValueError, match="not a finite"):
        integrate_density([1e3, 2e3], [1e-9, float("nan")])
    with pytest.raises(ValueError, match="2 frequencies for 1"):
        integrate_density([1e3, 2e3], [1e-9])
    with pytest.raises(ValueError, match="positive"):
        latch_noise(27.0, 1.5, 0.9, -4.0, 20e-15)
    with pytest.raises(ValueError, match="physical"):
        thermal_voltage(-300.0)
    with pytest.raises(ValueError, match="outside"):
        charge([0.0, 1e-9], [0.0, 1.0], 0.0, 2e-9)
    with pytest.raises(ValueError, match="positive"):
        window_weight(0.0)


def test_read_spectrum(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-8\n 1e4 1e-8\n")
    assert read_spectrum(path) == ([1e3, 1e4], [2e-8, 1e-8])
    with pytest.raises(ValueError, match="missing"):
        read_spectrum(tmp_path / "none.dat")
    path.write_text(" frequency inoise_spectrum\n 1e3 2e-8\n 1e4 1e-8\n")
    with pytest.raises(ValueError, match="onoise_spectrum"):
        read_spectrum(path)
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-8\n 1e4\n")
    with pytest.raises(ValueError, match="two numbers"):
        read_spectrum(path)
