#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim.calibration import attenuation, calibration_figures, first_opening  # noqa: E402
from sustrim.runlog import analysis_seconds, peak_megabytes, solver_counts  # noqa: E402
from sustrim.threshold import search_threshold  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

# timing of the deck
PERIOD = 35.714e-9
FIRST = 64.5 * PERIOD
DECISIONS = 8
SPAN = DECISIONS + 2
AHEAD = 1e-9

# test state: name, latch clock, held decision, widest gap or overlap left by its search
STATES = {
    1: ("a_mod", "v(xcore.clk_a)", "v(da)", 40e-6),
    2: ("b_mod", "v(xcore.clk_b)", "v(db)", 40e-6),
    3: ("a_ln", "v(xcore.clk_a)", "v(da)", 40e-6),
    4: ("a_mod_untrimmed", "v(xcore.clk_a)", "v(da)", 400e-6),
    5: ("b_mod_untrimmed", "v(xcore.clk_b)", "v(db)", 400e-6),
    6: ("a_ln_untrimmed", "v(xcore.clk_a)", "v(da)", 400e-6),
}


def differential(waves, time):
    return waves.at("v(xcore.topn)", time) - waves.at("v(xcore.topp)", time)


def state_search(waves, state, half):
    """Levels and decisions of one state's search, each level read just ahead of its latch edge."""
    _, clock, decision, _ = STATES[state]
    start = FIRST + (state - 1) * SPAN * PERIOD
    edges = [edge for edge in waves.crossings(clock, half) if start < edge < start + SPAN * PERIOD]
    if len(edges) != DECISIONS:
        raise ValueError(f"{len(edges)} latch edges in its window, not {DECISIONS}")
    if abs(edges[0] - start - 2.5 * PERIOD) > 0.25 * PERIOD:
        raise ValueError(f"first latch edge {(edges[0] - start) / PERIOD:.2f} clocks into its window, not 2.5")
    levels = [differential(waves, edge - AHEAD) for edge in edges]
    decisions = [int(waves.at(decision, edge + 0.45 * PERIOD) > half) for edge in edges]
    return start, levels, decisions


def code(waves, prefix, time, half):
    return sum(int(waves.at(f"v({prefix}{bit})", time) > half) << bit for bit in range(5))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    eight_lsb = 8 * 2 * float(os.environ["SIGNOFF_VREF"]) / 1024
    waves = Waves.read(folder / "cal.txt")
    failures = []

    released = waves.crossings("v(rst_n)", half)
    done = waves.crossings("v(caldone)", half)
    if released and done:
        print(f"cal_clocks = {(done[0] - released[0]) / PERIOD:.2f}")
    else:
        failures.append("reset was never released or caldone never rose")

    # vcm and the trim reference as the top plates first float, against their levels at the end of the run
    try:
        opening = first_opening(waves, "v(top)", "v(rst_n)", half)
        vcm, loop_ref = (waves.at(name, opening - AHEAD) for name in ("v(xcore.vcm)", "v(xcore.xbias.loop_ref)"))
        print(f"first_open_us = {opening * 1e6:.4f}")
        print(f"vcm_open_v = {vcm:.5f}")
        print(f"loop_ref_open_v = {loop_ref:.5f}")
        print(f"vcm_error_mv = {1e3 * (vcm - waves['v(xcore.vcm)'][-1]):.3f}")
        print(f"loop_ref_error_mv = {1e3 * (loop_ref - waves['v(xcore.xbias.loop_ref)'][-1]):.3f}")
    except ValueError as error:
        failures.append(f"first top-plate opening: {error}")

    # a state whose search fails prints no figure of its own, so the rows that need it fail
    thresholds, references, moves = {}, {}, {}
    for state, (name, _, _, resolution) in STATES.items():
        try:
            start, levels, decisions = state_search(waves, state, half)
            thresholds[name] = search_threshold(levels, decisions, resolution)
        except ValueError as error:
            failures.append(f"state {state} ({name}): {error}")
            continue
        references[name] = levels[0]
        moves[name] = levels[0] - differential(waves, start + 2 * PERIOD - AHEAD)

    figures = calibration_figures(thresholds, references)
    for name, value in figures.items():
        print(f"{name}_mv = {1e3 * value:.4f}")
    if "a_mod" in moves and "b_mod" in moves:
        print(f"attenuation = {attenuation(moves['a_mod'], moves['b_mod'], eight_lsb):.4f}")

    # codes in use during the trimmed states
    for state, name, prefix in ((1, "a_mod", "code_a"), (2, "b_mod", "code_b"), (3, "a_ln", "code_a")):
        middle = FIRST + (state - 0.5) * SPAN * PERIOD
        if waves.time[0] <= middle <= waves.time[-1]:
            print(f"code_{name} = {code(waves, prefix, middle, half)}")

    # the solver profile of every run, so that the cost of the converter's largest bench stays in view
    try:
        log = (folder / "run.log").read_text(errors="replace")
        print(f"cpu_s = {analysis_seconds(log):.1f}")
        print(f"memory_mb = {peak_megabytes(log):.0f}")
        for name, count in solver_counts(log).items():
            print(f"{name} = {count}")
    except (OSError, ValueError) as error:
        failures.append(f"no solver profile: {error}")

    for line in failures:
        print(line, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
