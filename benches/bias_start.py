#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim.loop import release_time, settle_time, supply_ready  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

from deck_cpu import print_cpu  # noqa: E402

# a stuck start-up ends far outside these, so it prints no figure
PLAUSIBLE = {"ibias": (1.0e-6, 6.0e-6), "iref": (1.2e-6, 4.8e-6)}
OUTPUTS = {"ibias_a": "i(v.xla_{copy}.vsense)", "ibias_b": "i(v.xlb_{copy}.vsense)",
           "iref_a": "i(v.xra_{copy}.vsense)", "iref_b": "i(v.xrb_{copy}.vsense)", "vcm": "v(vcm_{copy})"}


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    waves = Waves.read(run / "bias_start.dat")
    ready = supply_ready(waves.time, waves["v(vdd)"])

    worst = {}
    for copy in ("ramp", "fixed"):
        for output, column in OUTPUTS.items():
            trace = waves[column.format(copy=copy)]
            final = trace[-1]
            if output == "vcm":
                low, high = 0.7 * vref, 0.8 * vref
            else:
                low, high = PLAUSIBLE[output[:-2]]
            if not low <= final <= high:
                sys.exit(f"bias_start: {output} of the {copy} copy ends at {final:.4g}, outside {low:.3g} to {high:.3g}; "
                         "the bias did not start")
            worst[(copy, output)] = settle_time(waves.time, trace, ready)

    # a start-up assist that never lets go keeps vcm right but holds 0.25 ma on vref
    released = {}
    for copy in ("ramp", "fixed"):
        try:
            released[copy] = release_time(waves.time, waves[f"v(x{copy}.assist_n)"], waves["v(vdd)"])
        except ValueError as error:
            sys.exit(f"bias_start: assist of the {copy} copy: {error}")

    ramped = max(value for (copy, _), value in worst.items() if copy == "ramp")
    fixed = max(value for (copy, _), value in worst.items() if copy == "fixed")
    for (copy, output), value in sorted(worst.items()):
        print(f"{output}_{copy}_us = {value * 1e6:.4f}")
    print(f"settle_ramped_us = {ramped * 1e6:.4f}")
    print(f"settle_fixed_us = {fixed * 1e6:.4f}")
    print(f"settle_us = {max(ramped, fixed) * 1e6:.4f}")

    # both copies share the supply, the fixed copy has its own reference source
    vdd = waves["v(vdd)"][-1]
    print(f"ibias_ua = {waves['i(v.xla_fixed.vsense)'][-1] * 1e6:.4f}")
    print(f"iref_ua = {waves['i(v.xra_fixed.vsense)'][-1] * 1e6:.4f}")
    print(f"vcm_v = {waves['v(vcm_fixed)'][-1]:.4f}")
    print(f"vdd_power_uw = {-waves['i(vdd)'][-1] * vdd / 2 * 1e6:.2f}")
    print(f"vref_power_uw = {-waves['i(vref_fixed)'][-1] * vref * 1e6:.2f}")
    print(f"vref_ua = {-waves['i(vref_fixed)'][-1] * 1e6:.3f}")
    print(f"vcm_offset_mv = {(waves['v(vcm_fixed)'][-1] - 0.75 * waves['v(ref_fixed)'][-1]) * 1e3:.3f}")
    for copy, moment in released.items():
        print(f"release_{copy}_us = {moment * 1e6:.4f}")


if __name__ == "__main__":
    main()
    print_cpu()
