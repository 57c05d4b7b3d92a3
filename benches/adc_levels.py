#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim import codes, conversion, race  # noqa: E402
from sustrim.calibration import common_level_error  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

from deck_cpu import print_cpu, print_profile  # noqa: E402

BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
PERIOD = 35.714e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    half = vdd / 2
    waves = Waves.read(folder / "levels.txt")

    start = waves.crossings("v(caldone)", half)
    if not start:
        raise SystemExit("caldone never rose: calibration did not finish")
    samples = [time for time in waves.crossings("v(top)", half, rising=False) if time > start[0]]
    found = conversion.words(waves, "v(dvalid)", BITS, half)
    if len(found) < 5 or len(samples) < 5:
        raise SystemExit(f"{len(found)} codes and {len(samples)} samples after calibration, five of each wanted")

    # each code against the input that its own sampling instant saw
    wanted = [codes.ideal_code(waves.at("v(ainp)", time) - waves.at("v(ainn)", time), vref) for time in samples[:5]]
    got = found[:5]
    errors, offset = codes.level_errors(got, wanted)
    for want, code in zip(wanted, got):
        print(f"code_{want} = {code}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"error_lsb = {max(abs(error) for error in errors):.3f}")

    # a lead inside the arbiter's designed window counts as a tie
    races = conversion.races(waves, "v(xcore.clk_a)", "v(xcore.clk_b)", "v(xcore.done_a)", "v(xcore.done_b)",
                             "v(xcore.winb_raw)", half, tie=race.WINDOW)
    for name, value in conversion.race_figures(races).items():
        print(f"{name} = {value}")
    print(f"b_late_clocks = {conversion.late_b_clocks(waves, 'v(xcore.clk_a)', 'v(xcore.clk_b)', 'v(smp)', half)}")

    # vcm at every opening of the top plates, calibration included, against its level over the last two
    # conversions
    settled_from = samples[3] - 0.5 * PERIOD
    print(f"vcm_error_mv = {1e3 * common_level_error(waves, 'v(xcore.vcm)', 'v(top)', half, 1e-9, settled_from):.3f}")


if __name__ == "__main__":
    main()
    print_cpu()
    print_profile()
