#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim.threshold import ramp_threshold  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

PERIOD = 35.714e-9

# test state: name, latch clock, held decision, trimmed
STATES = {
    1: ("a_mod", "v(clk_a)", "v(da_raw)", True),
    2: ("b_mod", "v(clk_b)", "v(db_raw)", True),
    3: ("a_ln", "v(clk_a)", "v(da_raw)", True),
    4: ("a_mod_untrimmed", "v(clk_a)", "v(da_raw)", False),
    5: ("b_mod_untrimmed", "v(clk_b)", "v(db_raw)", False),
    6: ("a_ln_untrimmed", "v(clk_a)", "v(da_raw)", False),
}


def differential(waves, time):
    return waves.at("v(topn)", time) - waves.at("v(topp)", time)


def state_threshold(waves, state, clock, decision, half):
    """Threshold and reference level of one test state, both at the comparator inputs."""
    reference, levels, decisions = [], [], []
    for edge in waves.crossings(clock, half):
        marker = round(waves.at("v(phase)", edge))
        if marker == 10 + state:
            reference.append(differential(waves, edge))
        elif marker == state:
            levels.append(differential(waves, edge))
            decisions.append(int(waves.at(decision, edge + 0.45 * PERIOD) > half))
    if not reference:
        raise ValueError(f"state {state} has no reference decision: the test state did not start in time")
    if len(levels) < 10:
        raise ValueError(f"state {state} has only {len(levels)} decisions on its ramp")
    return ramp_threshold(levels, decisions), reference[-1]


def code(waves, prefix, time, half):
    return sum(int(waves.at(f"v({prefix}{bit})", time) > half) << bit for bit in range(5))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    waves = Waves.read(folder / "cal.txt")

    released = waves.crossings("v(rst_n)", half)
    done = waves.crossings("v(caldone)", half)
    if not released or not done:
        raise SystemExit("reset was never released or caldone never rose")
    print(f"cal_clocks = {(done[0] - released[0]) / PERIOD:.2f}")

    # a state without a threshold prints no figure of its own, so the rows that need it fail
    thresholds, residuals, missing = {}, {}, []
    for state, (name, clock, decision, _) in STATES.items():
        try:
            threshold, reference = state_threshold(waves, state, clock, decision, half)
        except ValueError as error:
            missing.append(f"{name}: {error}")
            continue
        thresholds[state], residuals[state] = threshold, threshold - reference
        print(f"offset_{name}_mv = {1e3 * residuals[state]:.4f}")

    if all(state in residuals for state in (1, 2, 3)):
        print(f"offset_after_mv = {1e3 * max(abs(residuals[state]) for state in (1, 2, 3)):.4f}")
    if all(state in residuals for state in (4, 5, 6)):
        print(f"offset_before_mv = {1e3 * max(abs(residuals[state]) for state in (4, 5, 6)):.4f}")
    if 1 in thresholds and 2 in thresholds:
        print(f"shift_mv = {1e3 * (thresholds[1] - thresholds[2]):.4f}")

    # the codes in use while their own trimmed state was measured
    phase = waves["v(phase)"]
    for state, name, prefix in ((1, "a_mod", "ca"), (2, "b_mod", "cb"), (3, "a_ln", "ca")):
        start = next((time for time, value in zip(waves.time, phase) if round(value) == 10 + state), None)
        if start is not None:
            print(f"code_{name} = {code(waves, prefix, start, half)}")
    for line in missing:
        print(f"no threshold for {line}", file=sys.stderr)


if __name__ == "__main__":
    main()
