import cmath
import math

import pytest

from sustrim.loop import middlebrook, phase_margin, read_table, release_time, settle_time, supply_ready


def approach(tau, start, initial, final, stop, spacing):
    times = [index * spacing for index in range(int(round(stop / spacing)) + 1)]
    values = [initial if moment < start else final + (initial - final) * math.exp(-(moment - start) / tau)
              for moment in times]
    return times, values


def test_settle_of_rising_and_falling_outputs():
    times, values = approach(50e-9, 1e-6, 0.0, 2.5e-6, 4e-6, 1e-9)
    assert settle_time(times, values, 1e-6) == pytest.approx(50e-9 * math.log(100), rel=0.01)
    times, values = approach(80e-9, 1e-6, 1.8, 0.9, 4e-6, 1e-9)
    assert settle_time(times, values, 1e-6) == pytest.approx(80e-9 * math.log(100), rel=0.01)


def test_settle_counts_from_the_supply_and_not_the_start():
    times, values = approach(50e-9, 1e-6, 0.0, 1.0, 4e-6, 1e-9)
    early = settle_time(times, values, 1e-6)
    late = settle_time(times, values, 1.1e-6)
    assert early - late == pytest.approx(0.1e-6, rel=1e-3)


def test_settle_takes_the_last_excursion():
    times, values = approach(20e-9, 0.5e-6, 0.0, 1.0, 4e-6, 1e-9)
    values = [value + (0.05 if 1.5e-6 <= moment <= 1.6e-6 else 0.0) for moment, value in zip(times, values)]
    assert settle_time(times, values, 0.5e-6) == pytest.approx(1.1e-6, abs=2e-9)


def test_settle_is_zero_when_already_inside():
    times = [index * 1e-9 for index in range(3001)]
    values = [2.5e-6] * len(times)
    assert settle_time(times, values, 1e-6) == 0.0


def test_settle_refuses_what_it_cannot_judge():
    times = [index * 1e-9 for index in range(3001)]
    with pytest.raises(ValueError, match="final value is zero"):
        settle_time(times, [0.0] * len(times), 1e-6)
    with pytest.raises(ValueError, match="outside the run"):
        settle_time(times, [1.0] * len(times), 5e-6)
    with pytest.raises(ValueError, match="ends before"):
        settle_time(times, [1.0] * len(times), 2.95e-6)
    ramp = [moment * 1e6 for moment in times]
    with pytest.raises(ValueError, match="outside its band at the end"):
        settle_time(times, ramp, 1e-6)
    with pytest.raises(ValueError, match="matching"):
        settle_time(times, ramp[:-1], 1e-6)


def test_supply_ready_on_a_ramp():
    times = [index * 1e-9 for index in range(2001)]
    supply = [min(1.8, 1.8 * moment / 1e-6) for moment in times]
    assert supply_ready(times, supply) == pytest.approx(0.999e-6, rel=1e-4)
    with pytest.raises(ValueError, match="never came up"):
        supply_ready(times, [0.0] * len(times))


def test_middlebrook_recovers_a_loaded_loop():
    gain = 100.0
    for frequency in (1e3, 1e6, 1e8):
        forward = 1 / (2j * math.pi * frequency * 1e-12)
        back = complex(20e3, 0)
        voltage = gain + back / forward
        current = (1 + gain) * forward / back
        assert middlebrook(voltage, current) == pytest.approx(gain * forward / (forward + back))


def two_pole(frequency, gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]


def test_phase_margin_of_two_poles():
    frequency = [10 ** (index / 100) for index in range(0, 1001)]
    loop_gain = two_pole(frequency, 1000, 1e3, 1e6)
    low, high = 1e3, 1e8
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], 1000, 1e3, 1e6)[0]) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))
    margin, crossing = phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(low, rel=0.01)


def test_phase_margin_unwraps_past_minus_180():
    frequency = [10 ** (index / 100) for index in range(0, 1001)]
    loop_gain = [1000 / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e4) ** 2 for f in frequency]
    margin, _ = phase_margin(frequency, loop_gain)
    assert margin < 0


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    frequency = [1.0, 2.0, 3.0, 4.0, 5.0]
    magnitudes = [10.0, 0.5, 2.0, 0.5, 0.1]
    share = math.log(10) / (math.log(10) - math.log(0.5))
    cases = (([0, -100, -110, -150, -160], 180 - 130),
             ([0, -170, -110, -100, -120], 180 - 170 * share))
    for phases, worst in cases:
        loop_gain = [cmath.rect(size, math.radians(angle)) for size, angle in zip(magnitudes, phases)]
        margin, crossing = phase_margin(frequency, loop_gain)
        assert margin == pytest.approx(worst, abs=1e-6)
        assert 1.0 < crossing < 2.0


def test_phase_margin_refuses_bad_loops():
    frequency = [1.0, 10.0, 100.0]
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(frequency, [100, 50, 20])
    with pytest.raises(ValueError, match="no gain"):
        phase_margin(frequency, [0.5, 0.2, 0.1])
    with pytest.raises(ValueError, match="wrong sign"):
        phase_margin(frequency, [-100, -10, -0.1])
    with pytest.raises(ValueError, match="rise"):
        phase_margin([1.0, 1.0, 2.0], [100, 10, 0.1])


def test_read_table(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency tv_re\n 1 50\n 10 49\n")
    assert read_table(path) == {"frequency": [1.0, 10.0], "tv_re": [50.0, 49.0]}
    with pytest.raises(ValueError, match="missing"):
        read_table(tmp_path / "none.dat")
    path.write_text(" frequency tv_re\n 1 50\n 10\n")
    with pytest.raises(ValueError, match="1 values for 2"):
        read_table(path)
    path.write_text(" frequency tv_re\n 1 50\n 10 nope\n")
    with pytest.raises(ValueError, match="not a number"):
        read_table(path)


def test_release_time_of_a_gate_edge():
    times = [index * 1e-9 for index in range(1001)]
    supply = [min(1.8, 1.8 * moment / 100e-9) for moment in times]
    gate = [0.0 if moment < 400e-9 else min(1.8, (moment - 400e-9) / 10e-9 * 1.8) for moment in times]
    assert release_time(times, gate, supply) == pytest.approx(405e-9, abs=1e-10)


def test_release_time_refuses_a_stuck_or_missing_release():
    times = [index * 1e-9 for index in range(1001)]
    supply = [1.8] * len(times)
    with pytest.raises(ValueError, match="never released"):
        release_time(times, [0.0] * len(times), supply)
    with pytest.raises(ValueError, match="high from the start"):
        release_time(times, [1.8] * len(times), supply)
    with pytest.raises(ValueError, match="never came up"):
        release_time(times, [1.8] * len(times), [0.0] * len(times))
    with pytest.raises(ValueError, match="matching"):
        release_time(times, [1.8] * 10, supply)
