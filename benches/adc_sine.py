#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim import codes, conversion  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

from deck_cpu import print_cpu  # noqa: E402

BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
CYCLES_PER_SAMPLE = 7 / 16
CONVERSIONS = 16


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    waves = Waves.read(folder / "sine.txt")

    found = conversion.words(waves, "v(dvalid)", BITS, half)
    if len(found) < CONVERSIONS:
        raise SystemExit(f"{len(found)} codes, {CONVERSIONS} wanted")
    samples = found[:CONVERSIONS]
    amplitude, _, offset, residuals = codes.fit_sine(samples, CYCLES_PER_SAMPLE)
    print(f"amplitude_lsb = {amplitude:.2f}")
    print(f"offset_code = {offset:.2f}")
    print(f"error_lsb = {max(abs(residual) for residual in residuals):.3f}")


if __name__ == "__main__":
    main()
    print_cpu()
