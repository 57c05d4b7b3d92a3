#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim.decision import hold_times, worst  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIXTURE = ROOT / "benches/comparator_fixture.inc"
PERIOD = 35.7e-9
CYCLES = 4
COMMON = 0.9
SWING = 0.05

# the input flips in the middle of every low phase, so each falling edge is followed by the opposite decision
# at the next rising edge, and a large swing makes that decision as fast as it gets. Both comparators of the
# pair run in moderate mode at mid code on the same latch clock, each latch behind its own preamplifier.
STATE = dict(mod_a=1, ln_a=0, mod_b=1, ln_b=0, shift_a=0, shift_b=0, half_a=0, half_b=0, code_a4=1, code_a3=0,
             code_a2=0, code_a1=0, code_a0=0, code_b4=1, code_b3=0, code_b2=0, code_b1=0, code_b0=0)

DECK = """strongarm hold after the falling latch clock
.include {header}
.include {netlist}
.include {sc_hd}
.param source_ohm=300 common_ohm=1meg
.include {fixture}

* each top plate driven single-ended about 0.9 v behind 300 ohm
vp sp 0 pwl({positive})
vn sn 0 pwl({negative})

{controls}

* one latch clock for both comparators
vclk clk_a_source 0 pulse(0 {{vdd}} 2n 100p 100p {high:.4g} {period:.4g})
vclk_b clk_b_source clk_a_source 0

* gear integration with a tight relative tolerance: with the trapezoidal rule the step collapsed at a latch
* clock's falling edge at ss, 1.98 v and -20 c, and with gear alone at ff, 1.98 v on the extracted pair
.option method=gear reltol=1e-4

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
tran 10p {stop:.4g} 0 20p
wrdata hold.dat v(latch_a) v(latch_b) v(da) v(db) v(done_a)
.endc
.end
"""


def control_sources(vdd):
    return "\n".join(f"v{name} {name} 0 dc {level * vdd}" for name, level in STATE.items())


def inputs():
    positive, negative = [(0.0, COMMON + SWING / 2)], [(0.0, COMMON - SWING / 2)]
    for cycle in range(CYCLES):
        flip = 2e-9 + cycle * PERIOD + 0.75 * PERIOD
        sign = -1 if cycle % 2 == 0 else 1
        for points, polarity in ((positive, 1), (negative, -1)):
            points.append((flip, points[-1][1]))
            points.append((flip + 0.5e-9, COMMON + polarity * sign * SWING / 2))
    return [" ".join(f"{t:.6g} {v:.6g}" for t, v in points) for points in (positive, negative)]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    positive, negative = inputs()
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       sc_hd=STANDARD_CELLS, fixture=FIXTURE, controls=control_sources(vdd),
                       high=PERIOD / 2 - 100e-12, period=PERIOD, positive=positive, negative=negative,
                       stop=2e-9 + CYCLES * PERIOD)
    (run / "strongarm_hold.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "strongarm_hold.sp"], cwd=run, capture_output=True, text=True)
    (run / "strongarm_hold.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        print("ngspice failed, see strongarm_hold.log", file=sys.stderr)
        return 1

    waves = Waves.read(run / "hold.dat")
    holds = []
    for clock, output in (("v(latch_a)", "v(da)"), ("v(latch_b)", "v(db)")):
        found = hold_times(waves, clock, output, vdd)
        # every falling edge but the last is followed by a decision that changes both outputs
        if len(found) < CYCLES - 1:
            raise ValueError(f"{output} changed after {len(found)} of {CYCLES - 1} falling edges")
        holds += [hold for _, hold in found]
    print(f"hold_ns = {worst(holds, largest=False) * 1e9:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
