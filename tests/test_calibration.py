import math

import pytest

from sustrim.calibration import attenuation, calibration_figures, first_opening, worst_magnitude
from sustrim.waves import Waves


def complete():
    thresholds = {"a_mod": 7.3e-3, "b_mod": -7.0e-3, "a_ln": 0.2e-3,
                  "a_mod_untrimmed": 3.0e-3, "b_mod_untrimmed": -6.5e-3, "a_ln_untrimmed": 1.5e-3}
    references = {"a_mod": 7.0e-3, "b_mod": -7.2e-3, "a_ln": 0.0,
                  "a_mod_untrimmed": 0.0, "b_mod_untrimmed": 0.0, "a_ln_untrimmed": 0.0}
    return thresholds, references


def test_known_figures():
    figures = calibration_figures(*complete())
    assert figures["offset_a_mod"] == pytest.approx(0.3e-3)
    assert figures["offset_b_mod"] == pytest.approx(0.2e-3)
    assert figures["offset_a_ln"] == pytest.approx(0.2e-3)
    assert figures["offset_after"] == pytest.approx(0.3e-3)
    assert figures["offset_before"] == pytest.approx(6.5e-3)
    assert figures["shift"] == pytest.approx(14.3e-3)


def test_shift_is_a_above_b():
    thresholds, references = complete()
    thresholds["a_mod"], thresholds["b_mod"] = thresholds["b_mod"], thresholds["a_mod"]
    assert calibration_figures(thresholds, references)["shift"] == pytest.approx(-14.3e-3)


def test_worst_in_both_orders():
    assert worst_magnitude([-0.9e-3, 0.5e-3]) == pytest.approx(0.9e-3)
    assert worst_magnitude([0.5e-3, -0.9e-3]) == pytest.approx(0.9e-3)
    assert worst_magnitude([0.4e-3, 0.7e-3]) == pytest.approx(0.7e-3)
    assert worst_magnitude([0.7e-3, 0.4e-3]) == pytest.approx(0.7e-3)


def test_missing_state_leaves_its_figures_out():
    thresholds, references = complete()
    del thresholds["b_mod"]
    figures = calibration_figures(thresholds, references)
    assert "offset_b_mod" not in figures
    assert "offset_after" not in figures
    assert "shift" not in figures
    assert figures["offset_before"] == pytest.approx(6.5e-3)


def test_garbled_input_fails():
    thresholds, references = complete()
    thresholds["a_ln"] = math.nan
    with pytest.raises(ValueError, match="finite"):
        calibration_figures(thresholds, references)
    with pytest.raises(ValueError, match="no offsets"):
        worst_magnitude([])
    with pytest.raises(ValueError, match="finite"):
        worst_magnitude([1e-3, "0.5"])


def test_attenuation_known_answer():
    step = 8 * 2 * 1.2 / 1024
    assert attenuation(0.8 * step / 2, -0.8 * step / 2, step) == pytest.approx(0.8)
    assert attenuation(0.6 * step / 2, -0.2 * step / 2, step) == pytest.approx(0.4)
    assert attenuation(-0.8 * step / 2, 0.8 * step / 2, step) == pytest.approx(-0.8)


def test_attenuation_garbled_input_fails():
    with pytest.raises(ValueError, match="not positive"):
        attenuation(1e-3, -1e-3, 0.0)
    with pytest.raises(ValueError, match="finite"):
        attenuation(math.inf, -1e-3, 18.75e-3)


def enables(top_falls):
    times = [index * 1e-9 for index in range(1001)]
    reset = [0.0 if moment < 100e-9 else 1.8 for moment in times]
    top = [1.8] * len(times)
    for start, stop in top_falls:
        top = [0.0 if start <= moment < stop else value for moment, value in zip(times, top)]
    return Waves({"time": times, "v(rst_n)": reset, "v(top)": top})


def test_first_opening_skips_the_reset():
    waves = enables([(20e-9, 50e-9), (600.5e-9, 700e-9), (800e-9, 900e-9)])
    assert first_opening(waves, "v(top)", "v(rst_n)", 0.9) == pytest.approx(600.5e-9, abs=1e-12)


def test_first_opening_refuses_what_did_not_happen():
    with pytest.raises(ValueError, match="never opened"):
        first_opening(enables([(20e-9, 50e-9)]), "v(top)", "v(rst_n)", 0.9)
    waves = enables([(600e-9, 700e-9)])
    waves.columns["v(rst_n)"] = [0.0] * len(waves.time)
    with pytest.raises(ValueError, match="never released"):
        first_opening(waves, "v(top)", "v(rst_n)", 0.9)
    with pytest.raises(ValueError, match="no waveform"):
        first_opening(enables([(600e-9, 700e-9)]), "v(topp)", "v(rst_n)", 0.9)
