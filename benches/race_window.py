#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim.decision import bisection_control, level_at, printed_value  # noqa: E402
from sustrim.netlist import PAIR_CONTROLS, control_sources  # noqa: E402
from sustrim.sequence import pwl  # noqa: E402
from sustrim.race import captured, done_lead, window  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIXTURE = ROOT / "benches/comparator_fixture.inc"

# the input difference sets each comparator's overdrive against its own shifted threshold (A's about +9 mV,
# B's about -10 mV), so it moves the two decisions against each other; the search runs from where A leads by
# tens of picoseconds to beyond A's threshold
SEARCH = (-0.002, 0.016, 12)

# each trial first clocks B alone and then A alone, so that both hold latches hold the decision that the race
# will repeat and winb holds A, which B must overturn; the op point alone leaves these latches as the previous
# trial left them. The race comes 15 ns later, when the preamplifiers have recovered from the kickback as they
# have in the converter after half a clock period.
EDGE = 100e-12
CLOCK_B = [(0, 0), (0.2e-9, 1), (2.7e-9, 0)]
CLOCK_A = [(0, 0), (3.2e-9, 1), (6.2e-9, 0)]
RACE = 21.2e-9
WINDOW = (RACE + 0.2e-9, RACE + 3.0e-9)
STOP = RACE + 8.0e-9

# the arbiter's outcome moves with the time step (a 50 ps limit moved the tie by 2 ps on the schematic), so
# breakpoints every 5 ps hold the step through the decisions; 1 to 5 ps all gave the same window to 0.06 ps
TRIAL = f"tran 5p {STOP:.6g} 0 50p"
FINE = 5e-12

CONTROLS = PAIR_CONTROLS

# both comparators in moderate mode at the untrimmed centre with their fixed branches, as in a race
STATE = dict(mod_a=1, mod_b=1, shift_a=1, shift_b=1, half_a=1, half_b=1, code_a4=1, code_b4=1)

DECK = """race_window: lead of one comparator's done that the race arbiter needs to capture its side
.include {header}
.include {netlist}
.include {sc_hd}
.param source_ohm=1k common_ohm=1meg
.include {fixture}

* a floating differential source about 0.9 v behind 1 kohm
vd sp sn dc 0

{controls}

* latch clocks with the same race edge on both
vclk_a clk_a_source 0 {clock_a}
vclk_b clk_b_source 0 {clock_b}

* time marks through the decisions
vmarks marks 0 pulse({marks})
rmarks marks 0 1meg

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save latch_a done_a done_b winb da
{runs}
.endc
.end
"""


def marks():
    # a corner of the pulse every FINE seconds, and every corner is a breakpoint
    start, end = WINDOW
    count = int(round((end - start) / (4 * FINE)))
    return f"0 1m {start:.6g} {FINE:g} {FINE:g} {FINE:g} {4 * FINE:g} {count}"


def runs(vdd):
    # b captured when winb ends high; a larger input difference slows a and speeds b. Beyond A's threshold
    # A speeds up again, so a trial in which A decided 1 counts as a B side trial, which keeps the search on the
    # crossing below the threshold
    decided = f"v(winb)[length(time)-1] + v(da)[length(time)-1] - {vdd / 2:.6g}"
    low, high, steps = SEARCH
    lines = [bisection_control("vd", low, high, steps, TRIAL, decided),
             "setplot const", "let race_vd = vd_threshold", "print race_vd",
             "let end_a = vd_low", "let end_b = vd_high"]
    for side in "ab":
        lines += [f"alter vd dc = $&end_{side}", TRIAL, f"wrdata end_{side}.dat v(latch_a) v(done_a) v(done_b) v(winb) v(da)"]
    return "\n".join(lines)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], sc_hd=STANDARD_CELLS,
                       fixture=FIXTURE, controls=control_sources(CONTROLS, lambda name: STATE.get(name, 0) * vdd), clock_a=pwl(CLOCK_A + [(RACE, 1)], vdd, EDGE),
                       clock_b=pwl(CLOCK_B + [(RACE, 1)], vdd, EDGE), marks=marks(), runs=runs(vdd))
    (run / "race_window.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "race_window.sp"], cwd=run, capture_output=True, text=True)
    (run / "race_window.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        print("ngspice failed, see race_window.log", file=sys.stderr)
        return 1

    race_vd = printed_value(result.stdout, "race_vd")
    low, high, steps = SEARCH
    span = (high - low) / 2 ** steps
    if not low + span < race_vd < high - span:
        raise ValueError(f"the search ended at the edge of its interval ({race_vd * 1e3:.3f} mV): one side won throughout")

    ends = []
    for side in "ab":
        waves = Waves.read(run / f"end_{side}.dat")
        if captured(waves, "v(winb)", vdd, RACE) != "a":
            raise ValueError(f"winb did not hold A before the race at the {side} end of the search")
        if level_at(waves, "v(da)", waves.time[-1], vdd):
            raise ValueError(f"A decided 1 at the {side} end of the search, so its input lay beyond A's threshold")
        ends.append((done_lead(waves, "v(latch_a)", "v(done_a)", "v(done_b)", vdd, after=RACE),
                     captured(waves, "v(winb)", vdd)))
    b_lead, a_lead = window(*ends)
    print(f"b_lead_needed_ps = {b_lead * 1e12:.3f}")
    print(f"a_lead_needed_ps = {a_lead * 1e12:.3f}")
    print(f"race_vd_mv = {race_vd * 1e3:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
