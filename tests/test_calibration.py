import math

import pytest

from sustrim.calibration import attenuation, calibration_figures, common_level_error, first_opening, worst_magnitude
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


def common_level_run(dip):
    # vcm settled at 0.9 V, with one dip of the given size after the switches close and through their second
    # opening; the dense samples around the dip must not weigh on the settled level
    time = [0.0, 1e-6, 1.9e-6, 1.95e-6, 1.96e-6, 1.97e-6, 1.98e-6, 2.0e-6, 2.05e-6, 3.0e-6, 4.0e-6]
    vcm = [0.9, 0.9, 0.9, 0.9, 0.9, 0.9 - dip, 0.9 - dip, 0.9 - dip, 0.9, 0.9, 0.9]
    top = [1.8, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0, 0.0]
    return Waves({"time": time, "v(vcm)": vcm, "v(top)": top})


def test_common_level_error_finds_the_dip_ahead_of_an_opening():
    error = common_level_error(common_level_run(3e-3), "v(vcm)", "v(top)", 0.9, 1e-9, 0.0)
    assert error == pytest.approx(3e-3, rel=0.1)


def test_common_level_error_is_small_without_a_dip():
    assert common_level_error(common_level_run(0.0), "v(vcm)", "v(top)", 0.9, 1e-9, 0.0) < 1e-9


def test_common_level_error_needs_an_opening():
    waves = Waves({"time": [0.0, 1e-6], "v(vcm)": [0.9, 0.9], "v(top)": [1.8, 1.8]})
    with pytest.raises(ValueError):
        common_level_error(waves, "v(vcm)", "v(top)", 0.9, 1e-9, 0.0)


def test_common_level_error_needs_a_settling_window_inside_the_run():
    with pytest.raises(ValueError):
        common_level_error(common_level_run(0.0), "v(vcm)", "v(top)", 0.9, 1e-9, 5e-6)
