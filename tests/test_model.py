import itertools
import math

import numpy as np
import pytest

from sustrim import model

VREF = 1.2
UNIT = 5.4e-15
PARASITIC = 0.8e-12
LSB = 2 * VREF / 1024


def table(floor=0.3e-9, slope=0.1e-9, knee=0.1):
    return tuple((volts, floor + slope * math.log(knee / volts)) for volts in (1e-4, 1e-3, 1e-2, 1e-1))


def flat(tau):
    return ((0.0, tau), (VREF, tau))


def parameters(nets_p=None, nets_n=None, unit=UNIT, parasitic=PARASITIC, shift=4.0, noise_mod=0.0, noise_ln=0.0,
               tracking=flat(0.0), budget=17.9e-9, window=3e-12):
    array_p = model.Array(model.nominal_nets(unit) if nets_p is None else nets_p, parasitic)
    array_n = model.Array(model.nominal_nets(unit) if nets_n is None else nets_n, parasitic)
    step = LSB * model.attenuation(array_p)
    return model.Parameters(
        vref=VREF, temp_c=27.0, array_p=array_p, array_n=array_n,
        a_mod=model.Comparator(shift * step, noise_mod, table()),
        b_mod=model.Comparator(-shift * step, noise_mod, table()),
        a_ln=model.Comparator(0.0, noise_ln, table()),
        race_window=window, decision_budget=budget, tracking=tracking, trim_step=1.2e-3, trim_range=19.2e-3)


def levels(codes):
    """Inputs at fractions of codes, in V."""
    return (np.asarray(codes, dtype=float) - 512) * LSB


# array

def test_weights_nominal_and_one_large_half():
    up, down, mid = model.weights(model.Array(model.nominal_nets(UNIT), PARASITIC),
                                  model.Array(model.nominal_nets(UNIT), PARASITIC))
    assert up == pytest.approx(model.STEPS, abs=1e-9)
    assert down == pytest.approx(model.STEPS, abs=1e-9)
    assert mid == pytest.approx(0.0, abs=1e-9)

    # half b of step 4 at 19 units on both sides: 1025 units a side, and the N side holds it at VREF at mid-scale
    nets = model.nominal_nets(UNIT)
    nets[9] = 19 * UNIT
    up, down, mid = model.weights(model.Array(nets, 0.0), model.Array(nets.copy(), 0.0))
    assert up[4] == pytest.approx(38 * 512 / 1025)
    assert down[4] == pytest.approx(36 * 512 / 1025)
    assert up[0] == pytest.approx(456 * 512 / 1025)
    assert mid == pytest.approx((512 - 513) * 512 / 1025)


def test_attenuation_and_ktc_known():
    array = model.Array(model.nominal_nets(UNIT), PARASITIC)
    sampled = 1024 * UNIT
    assert model.attenuation(array) == pytest.approx(sampled / (sampled + PARASITIC))
    assert model.attenuation(array) == pytest.approx(0.87361, abs=1e-5)
    assert model.ktc_noise(array, 27.0) == pytest.approx(
        math.sqrt(1.380649e-23 * 300.15 * (sampled + PARASITIC)) / sampled)
    assert model.ktc_noise(array, 27.0) == pytest.approx(29.3e-6, abs=0.1e-6)
    assert model.ktc_noise(array, 110.0) / model.ktc_noise(array, 27.0) == pytest.approx(math.sqrt(383.15 / 300.15))


def test_draw_arrays_per_unit():
    units = np.array(model.UNITS)
    nets_p, nets_n = model.draw_arrays(units, units, UNIT, 0.0, np.random.default_rng(1))
    assert nets_p == pytest.approx(units * UNIT)
    assert nets_n == pytest.approx(units * UNIT)

    # a net of n units spreads by sigma / sqrt(n)
    draws = [model.draw_arrays(units, units, UNIT, 0.01, np.random.default_rng(seed))[0] for seed in range(400)]
    relative = np.array(draws) / (units * UNIT) - 1
    assert relative[:, 0].std() == pytest.approx(0.01 / math.sqrt(228), rel=0.15)
    assert relative[:, 20].std() == pytest.approx(0.01, rel=0.15)
    again = model.draw_arrays(units, units, UNIT, 0.01, np.random.default_rng(7))
    assert np.array_equal(again[0], model.draw_arrays(units, units, UNIT, 0.01, np.random.default_rng(7))[0])


# sampling and decisions

def test_sampled_tracking_term():
    tracking = ((0.0, 1e-9), (1.2, 3e-9))
    assert model.sampled([0.6], [1e6], tracking) == pytest.approx([0.6 - 2e-9 * 1e6])
    assert model.sampled([0.3], [-1e6], tracking) == pytest.approx([0.3 + 1.5e-9 * 1e6])
    assert model.sampled([1.5], [1e6], tracking) == pytest.approx([1.5 - 3e-9 * 1e6])


def test_decision_time_known():
    sweep = table()
    assert model.decision_time([10 ** -2.5], sweep) == pytest.approx([0.3e-9 + 0.1e-9 * math.log(10 ** 1.5)])
    assert model.decision_time([-1e-3], sweep) == pytest.approx(model.decision_time([1e-3], sweep))
    assert model.decision_time([1e-6], sweep) == pytest.approx([0.3e-9 + 0.1e-9 * math.log(1e5)])
    assert model.decision_time([1.0], sweep) == pytest.approx([0.3e-9])
    assert model.decision_time([0.0], sweep)[0] == math.inf

    # the table's order and sign do not matter
    shuffled = tuple((-volts, time) for volts, time in reversed(sweep))
    assert model.decision_time([3e-5], shuffled) == pytest.approx(model.decision_time([3e-5], sweep))


def test_race_first_decision_steers():
    params = parameters()
    step = LSB * model.attenuation(params.array_p)
    rng = np.random.default_rng(1)

    # 2 LSB above the DAC: A (+4) says 0, B (-4) says 1 and is further from its threshold
    decision, b_steers, stuck = model.race([2 * step], params.a_mod, params.b_mod, 3e-12, 17.9e-9, rng)
    assert decision[0] and b_steers[0] and not stuck[0]
    decision, b_steers, _ = model.race([-2 * step], params.a_mod, params.b_mod, 3e-12, 17.9e-9, rng)
    assert not decision[0] and not b_steers[0]

    # an exact tie goes to A
    decision, b_steers, _ = model.race([0.0], params.a_mod, params.b_mod, 3e-12, 17.9e-9, rng)
    assert not decision[0] and not b_steers[0]

    # swapped thresholds swap the result
    decision, b_steers, _ = model.race([2 * step], params.b_mod, params.a_mod, 3e-12, 17.9e-9, rng)
    assert decision[0] and not b_steers[0]
    decision, b_steers, _ = model.race([0.0], params.b_mod, params.a_mod, 3e-12, 17.9e-9, rng)
    assert decision[0] and not b_steers[0]

    # with no window an exact tie still goes to A
    decision, b_steers, _ = model.race([0.0], params.a_mod, params.b_mod, 0.0, 17.9e-9, rng)
    assert not decision[0] and not b_steers[0]

    # a lead shorter than the window stays with A
    decision, b_steers, _ = model.race([2 * step], params.a_mod, params.b_mod, 1e-9, 17.9e-9, rng)
    assert not decision[0] and not b_steers[0]


def test_metastable_decision_counted():
    # large capacitors make kT/C negligible, so the held input stays 3 uV above level 513; its path is
    # 512, 740, 604, 536, 502, 520, 507, 514, 510, 512, 513, so only comparison 11 meets that level
    v = levels([513]) + 3e-6
    tight = parameters(unit=1e-9, parasitic=0.0, budget=1.0e-9)
    result = model.convert(v, tight, np.random.default_rng(3))
    assert result["metastable"].tolist() == [0] * 10 + [1]
    assert result["codes"][0] in (512, 513)

    loose = parameters(unit=1e-9, parasitic=0.0, budget=17.9e-9)
    result = model.convert(v, loose, np.random.default_rng(3))
    assert result["metastable"].sum() == 0
    assert result["codes"].tolist() == [513]


# conversion

def test_ideal_converter_floors_every_code():
    params = parameters()
    points = np.concatenate([code + np.array([0.1, 0.5, 0.9]) for code in range(1024)] + [[-2.0, 1027.0]])
    codes = model.convert(levels(points), params, np.random.default_rng(2))["codes"]
    assert np.array_equal(codes, np.clip(np.floor(points), 0, 1023))


def test_ideal_sine_record():
    codes, figures = model.sine_run(parameters(), np.random.default_rng(1))
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.1)
    assert figures["enob"] == pytest.approx(10 - 0.5 / 6.02, abs=0.02)
    assert figures["word_errors"] == 0 and figures["metastable"] == 0
    assert codes.min() > 0 and codes.max() < 1023


def test_redundancy_covers_race_thresholds():
    # thresholds up to 10 LSB either way in the race still give every code
    points = np.concatenate([code + np.array([0.25, 0.75]) for code in range(1024)])
    for shift in (-10.0, 10.0):
        codes = model.convert(levels(points), parameters(shift=shift), np.random.default_rng(2))["codes"]
        assert np.array_equal(codes, np.floor(points))


def test_large_half_capacitor_gives_known_dnl():
    nets = model.nominal_nets(UNIT)
    nets[9] = 19 * UNIT
    params = parameters(nets.copy(), nets.copy())
    ramp = (np.arange(0.5 * 128, 1023.5 * 128) + 0.37) / 128
    density = model.code_density(model.convert(levels(ramp), params, np.random.default_rng(4))["codes"], "ramp")

    # step 4 moves 19 units up and 18 down while R moves 18, so every input that takes d5 = 1 reads one code low:
    # the code below the start of that range is two wide and the code below its end is missing
    wide, missing = set(), set()
    for signs in itertools.product((-1, 1), repeat=4):
        path = [512]
        for sign, size in zip(signs, model.STEPS):
            path.append(path[-1] + sign * size)
        lower = max([level for level, sign in zip(path, signs) if sign > 0], default=0)
        upper = min([level for level, sign in zip(path, signs) if sign < 0], default=1024)
        start = max(path[-1], lower)
        if start < upper:
            wide.add(start - 1)
            if upper < 1024:
                missing.add(upper - 1)
    assert 511 in wide and 535 in missing and 45 in wide and 79 in missing

    dnl = dict(zip(density["codes"].tolist(), density["dnl"]))
    for code in wide:
        assert dnl[code] == pytest.approx(1.0, abs=0.1)
    for code in missing:
        assert dnl[code] == pytest.approx(-1.0, abs=0.1)
    others = [value for code, value in dnl.items() if code not in wide | missing]
    assert max(abs(value) for value in others) < 0.1


def test_sampler_third_harmonic():
    third = (3 * 2029) % 4096
    third = min(third, 4096 - third)
    assert third == 1991

    def hd3(tracking):
        codes, _ = model.sine_run(parameters(tracking=tracking), np.random.default_rng(5))
        power = np.abs(np.fft.rfft(codes)) ** 2
        return 10 * math.log10(power[third] / power[2029])

    assert hd3(((0.0, 0.2e-9), (0.6, 0.4e-9), (1.2, 1.6e-9))) > -70
    assert hd3(flat(0.4e-9)) < -80


# calibration

def test_replay_without_noise_keeps_nearest_code():
    rng = np.random.default_rng(1)
    code, after = model.replay_calibration([3.0e-3, 3.3e-3, -3.3e-3], 0.0, 1.2e-3, rng)
    assert code.tolist() == [13, 13, 18]
    assert after == pytest.approx([0.0, 0.3e-3, -0.3e-3], abs=1e-12)

    code, after = model.replay_calibration([3.3e-3, -3.3e-3], 0.0, 1.2e-3, rng, moderate=False)
    assert code.tolist() == [13, 18]

    # beyond the trim range the code stops at its end
    code, after = model.replay_calibration([30e-3], 0.0, 1.2e-3, rng)
    assert code.tolist() == [0] and after[0] == pytest.approx(30e-3 - 15.5 * 1.2e-3)

    offsets = np.linspace(-18e-3, 18e-3, 1441) + 0.0071e-3
    for moderate in (True, False):
        code, after = model.replay_calibration(offsets, 0.0, 1.2e-3, rng, moderate=moderate)
        assert np.abs(after).max() <= 0.6e-3 + 1e-12
        assert np.array_equal(code, np.clip(np.round(16 - offsets / 1.2e-3 - 0.5), 0, 31))


def test_replay_majority_and_closing_trials():
    step = 1.2e-3

    # null on trial 17, every other trial a step or more away: bit 0 is a fair coin, and so is the end
    offsets = np.full(4000, -1 * step)
    for moderate in (True, False):
        code, _ = model.replay_calibration(offsets, 0.1e-3, step, np.random.default_rng(3), moderate=moderate)
        assert set(code.tolist()) == {16, 17}
        assert np.mean(code == 17) == pytest.approx(0.5, abs=0.03)

    # null 0.4 step above trial 16 with 0.2 step of noise: bit 4 goes wrong in 2.3 % of searches and leaves
    # code 15, which the closing trials move back to 16
    code, after = model.replay_calibration(np.full(20000, -0.4 * step), 0.2 * step, step, np.random.default_rng(4))
    assert np.mean(code != 16) < 0.005
    assert np.abs(after).max() <= 1.5 * step


def test_sweep_worst_is_half_step_plus_half_cell_error():
    for ratio in (0.45, 0.55):
        found = model.calibration_sweep(0.0, 0.0, 0.0, 1.2e-3, 19.2e-3, np.random.default_rng(1), half_ratio=ratio)
        assert found["worst"] <= 0.6e-3 + 0.05 * 1.2e-3 + 1e-12
        assert found["worst"] == pytest.approx(0.6e-3 + 0.05 * 1.2e-3, abs=0.02e-3)
        assert found["worst_a_mod"] == found["worst_b_mod"] == found["worst_ln"] == found["worst"]
        assert found["spacing_low"] == pytest.approx(-1.2e-3, abs=0.02e-3)
        assert found["spacing_high"] == pytest.approx(1.2e-3, abs=0.02e-3)


def test_sweep_picks_the_noisy_state_in_either_order():
    quiet = model.calibration_sweep(0.0, 0.0, 0.0, 1.2e-3, 19.2e-3, np.random.default_rng(2))
    a_noisy = model.calibration_sweep(0.5e-3, 0.0, 0.0, 1.2e-3, 19.2e-3, np.random.default_rng(2))
    b_noisy = model.calibration_sweep(0.0, 0.5e-3, 0.0, 1.2e-3, 19.2e-3, np.random.default_rng(2))
    ln_noisy = model.calibration_sweep(0.0, 0.0, 0.5e-3, 1.2e-3, 19.2e-3, np.random.default_rng(2))
    assert a_noisy["worst"] == a_noisy["worst_a_mod"] > quiet["worst"] + 0.3e-3
    assert b_noisy["worst"] == b_noisy["worst_b_mod"] > quiet["worst"] + 0.3e-3
    assert ln_noisy["worst"] == ln_noisy["worst_ln"] > quiet["worst"] + 0.3e-3
    assert a_noisy["worst_b_mod"] == b_noisy["worst_a_mod"] == quiet["worst"]

    # a noisy A widens the spacing upward and downward alike, and so does a noisy B
    for noisy in (a_noisy, b_noisy):
        assert noisy["spacing_high"] > quiet["spacing_high"] + 0.3e-3
        assert noisy["spacing_low"] < quiet["spacing_low"] - 0.3e-3


# figures

def test_spectrum_known_tone_and_spurs():
    n = np.arange(4096)
    tone = 400 * np.sin(2 * np.pi * 2029 * n / 4096)
    for first, second in ((4.0, 2.0), (2.0, 4.0)):
        codes = np.round(512 + tone + first * np.sin(2 * np.pi * 101 * n / 4096)
                         + second * np.sin(2 * np.pi * 1500 * n / 4096))
        figures = model.spectrum_figures(codes, 2029)
        assert figures["sfdr_db"] == pytest.approx(20 * math.log10(400 / 4), abs=0.1)
        spurs = (first ** 2 + second ** 2) / 2 + 1 / 12
        assert figures["sndr_db"] == pytest.approx(10 * math.log10(400 ** 2 / 2 / spurs), abs=0.1)
        assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)

    # a spur at N/2 has all its power in one bin
    codes = np.round(512 + tone + 3 * (-1.0) ** n)
    assert model.spectrum_figures(codes, 2029)["sfdr_db"] == pytest.approx(10 * math.log10(400 ** 2 / 2 / 9), abs=0.1)


def test_code_density_known_ramp_and_sine():
    counts = np.full(201, 10)
    for wide, missing in ((100, 150), (150, 100)):
        counts[:] = 10
        counts[wide], counts[missing] = 20, 0
        found = model.code_density(np.repeat(np.arange(201), counts), "ramp")
        dnl = dict(zip(found["codes"].tolist(), found["dnl"]))
        inl = dict(zip(found["codes"].tolist(), found["inl"]))
        assert dnl[wide] == pytest.approx(1.0) and dnl[missing] == pytest.approx(-1.0)
        assert inl[125] == pytest.approx(1.0 if wide < missing else -1.0)
        assert inl[175] == pytest.approx(0.0, abs=1e-12)

    phases = np.arange(200000) * (math.sqrt(5) - 1) / 2
    codes = np.floor(512 + 500.3 * np.sin(2 * np.pi * phases))
    assert np.abs(model.code_density(codes, "sine")["dnl"]).max() < 0.1
    assert np.abs(model.code_density(codes, "ramp")["dnl"]).max() > 1.0


def test_word_error_rate_counts_both_signs():
    assert model.word_error_rate([10, 12, 13, 7], [10, 10, 10, 10], 2) == (2, 0.5)
    assert model.word_error_rate([7, 13, 12, 10], [10, 10, 10, 10], 2) == (2, 0.5)
    assert model.word_error_rate([10, 12, 13, 7], [10, 10, 10, 10], 3) == (0, 0.0)


# garbled inputs

def test_garbled_inputs_fail():
    params = parameters()
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError, match="at least 2"):
        model.convert(levels([512.5]), parameters(tracking=((0.6, 0.3e-9),)), rng)

    nets = model.nominal_nets(UNIT)
    nets[3] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        model.convert(levels([512.5]), parameters(nets_p=nets), rng)
    with pytest.raises(ValueError, match="21 nets"):
        model.weights(model.Array(model.nominal_nets(UNIT)[:21], 0.0), params.array_n)

    for codes in ([0, 1024] * 10, [-1, 5] * 10, [1.5, 3] * 10):
        with pytest.raises(ValueError, match="outside|whole"):
            model.spectrum_figures(codes, 3)
        with pytest.raises(ValueError, match="outside|whole"):
            model.code_density(codes)
    with pytest.raises(ValueError, match="outside"):
        model.word_error_rate([1024], [1023], 1)

    bent = ((1e-4, 1.0e-9), (1e-3, 1.2e-9), (1e-2, 0.5e-9))
    with pytest.raises(ValueError, match="not monotonic"):
        model.decision_time([1e-3], bent)
    params.a_ln.decision = bent
    with pytest.raises(ValueError, match="not monotonic"):
        model.convert(levels([512.5]), params, rng)
    with pytest.raises(ValueError, match="at least 3"):
        model.decision_time([1e-3], ((1e-4, 1e-9), (1e-3, 0.8e-9)))

    with pytest.raises(ValueError, match="Generator"):
        model.convert(levels([512.5]), parameters(), 5)
    with pytest.raises(ValueError, match="not finite"):
        model.convert([math.nan], parameters(), rng)
    with pytest.raises(ValueError, match="repeat"):
        model.sine_run(parameters(), rng, cycles=2048 - 2)


def test_sweep_counts_replays_beyond_a_limit():
    # noiseless, every replay ends within half a step and a bit, so none lies beyond 0.7 mV and nearly all
    # lie beyond 1 nV
    quiet = model.calibration_sweep(0.0, 0.0, 0.0, 1.2e-3, 19.2e-3, np.random.default_rng(3), limit=0.7e-3)
    assert quiet["beyond_a_mod"] == quiet["beyond_b_mod"] == quiet["beyond_ln"] == 0.0
    tight = model.calibration_sweep(0.0, 0.0, 0.0, 1.2e-3, 19.2e-3, np.random.default_rng(3), limit=1e-9)
    assert tight["beyond_a_mod"] > 0.95 and tight["beyond_ln"] > 0.95

    # a noisy B ends beyond the limit in some replays, and the quiet states in none
    noisy = model.calibration_sweep(0.0, 1e-3, 0.0, 1.2e-3, 19.2e-3, np.random.default_rng(3), limit=1.2e-3)
    assert noisy["beyond_a_mod"] == noisy["beyond_ln"] == 0.0
    assert 0.0 < noisy["beyond_b_mod"] < 1.0

    # without a limit no share is given, and a limit that is not positive fails
    assert "beyond_b_mod" not in model.calibration_sweep(0.0, 0.0, 0.0, 1.2e-3, 19.2e-3, np.random.default_rng(3))
    with pytest.raises(ValueError):
        model.calibration_sweep(0.0, 0.0, 0.0, 1.2e-3, 19.2e-3, np.random.default_rng(3), limit=0.0)
