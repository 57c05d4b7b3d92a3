#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim.threshold import search_threshold  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

# timing of the deck
PERIOD = 35.714e-9
DECISIONS = 12
SPAN = DECISIONS + 5
FIRST = 22.5 * PERIOD
AHEAD = 1e-9
RESOLUTION = 40e-6

RELEASES = {"final": FIRST, "zero": FIRST + SPAN * PERIOD}


def differential(waves, time):
    return waves.at("v(xcore.topn)", time) - waves.at("v(xcore.topp)", time)


def kept_threshold(waves, start, half):
    """Threshold found after one release, less the input at the first decision, and the move of that input
    since the array was set.

    The first decision sees the array with no injection, after any code move, so the kept threshold is the
    injected input at which the comparator turns, as an input at the converter would be.
    """
    edges = [edge for edge in waves.crossings("v(xcore.clk_a)", half) if start < edge < start + SPAN * PERIOD]
    if len(edges) != DECISIONS:
        raise ValueError(f"{len(edges)} latch edges in its window, not {DECISIONS}")
    if abs(edges[0] - start - 4.5 * PERIOD) > 0.25 * PERIOD:
        raise ValueError(f"first latch edge {(edges[0] - start) / PERIOD:.2f} clocks into its window, not 4.5")
    levels = [differential(waves, edge - AHEAD) for edge in edges]
    decisions = [int(waves.at("v(da)", edge + 0.45 * PERIOD) > half) for edge in edges]
    before_move = differential(waves, start + 2.5 * PERIOD - AHEAD)
    return search_threshold(levels, decisions, RESOLUTION) - levels[0], levels[0] - before_move


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    waves = Waves.read(folder / "release.txt")
    failures, kept = [], {}
    for name, start in RELEASES.items():
        try:
            kept[name], move = kept_threshold(waves, start, half)
        except ValueError as error:
            failures.append(f"release at {name} code: {error}")
            continue
        print(f"kept_{name}_mv = {1e3 * kept[name]:.4f}")
        print(f"code_move_{name}_mv = {1e3 * move:.4f}")
    if len(kept) == len(RELEASES):
        print(f"release_difference_mv = {1e3 * abs(kept['zero'] - kept['final']):.4f}")

    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", (folder / "run.log").read_text(errors="replace"))
    if found:
        print(f"cpu_s = {float(found[-1]):.1f}")
    else:
        failures.append("the log gives no analysis time")
    for line in failures:
        print(line, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
