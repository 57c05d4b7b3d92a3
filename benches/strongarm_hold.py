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
PERIOD = 35.7e-9
CYCLES = 4
COMMON = 0.9
SWING = 0.05

# the input flips in the middle of every low phase, so each falling edge is followed by the opposite decision
# at the next rising edge, and a large swing makes that decision as fast as it gets. Both comparators of the
# pair run in moderate mode at mid code on the same latch clock, each latch behind its own preamplifier.
DECK = """strongarm hold after the falling latch clock
.include {header}
.include {netlist}
.include {sc_hd}

vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rref vref_source vref 10
xbias vref vcm ibias_a ibias_b iref_a iref_b vdd 0 bias
cvcm vcm 0 2p
vclk clk_source 0 pulse(0 {{vdd}} 2n 100p 100p {high:.4g} {period:.4g})
xbuf clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* top plates: 0.9 v common mode behind 300 ohm, with the array's 5.5 pf on each side
vp p_source 0 pwl({positive})
vn n_source 0 pwl({negative})
rp p_source inp 300
rn n_source inn 300
cp inp 0 5.5p
cn inn 0 5.5p

xp inp inn clk clk vdd 0 vdd 0 0 0 0 0
+ vdd 0 0 0 0 vdd 0 0 0 0
+ ibias_a ibias_b iref_a iref_b da db winb done_a done_b vdd 0 cmp_pair
xla da 0 0 vdd vdd da_load sky130_fd_sc_hd__buf_1
xlb db 0 0 vdd vdd db_load sky130_fd_sc_hd__buf_1
xlw winb 0 0 vdd vdd winb_load sky130_fd_sc_hd__buf_1

* gear integration with a tight relative tolerance: with the trapezoidal rule the step collapsed at a latch
* clock's falling edge at ss, 1.98 v and -20 c, and with gear alone at ff, 1.98 v on the extracted pair
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop:.4g} 0 20p
wrdata hold.dat v(clk) v(da) v(db) v(done_a)
.endc
.end
"""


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
                       sc_hd=STANDARD_CELLS, high=PERIOD / 2 - 100e-12, period=PERIOD, positive=positive,
                       negative=negative, stop=2e-9 + CYCLES * PERIOD)
    (run / "strongarm_hold.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "strongarm_hold.sp"], cwd=run, capture_output=True, text=True)
    (run / "strongarm_hold.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        print("ngspice failed, see strongarm_hold.log", file=sys.stderr)
        return 1

    waves = Waves.read(run / "hold.dat")
    holds = []
    for output in ("v(da)", "v(db)"):
        found = hold_times(waves, "v(clk)", output, vdd)
        # every falling edge but the last is followed by a decision that changes both outputs
        if len(found) < CYCLES - 1:
            raise ValueError(f"{output} changed after {len(found)} of {CYCLES - 1} falling edges")
        holds += [hold for _, hold in found]
    print(f"hold_ns = {worst(holds, largest=False) * 1e9:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
