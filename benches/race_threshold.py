#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim.decision import bisection_control, printed_value  # noqa: E402
from sustrim.netlist import inner, is_flat  # noqa: E402
from sustrim.sequence import (CODE_CONTROLS, LATCH_CONTROLS, MODE_CONTROLS, PERIOD, conversion, pwl,  # noqa: E402
                              step_marks)
from sustrim.threshold import change_in_lsb  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIXTURE = ROOT / "benches/comparator_fixture.inc"

# calibrated codes that differ in every bit, so that A's trim switches all move at f4 and f10
TA_MOD, TA_LN, TB_MOD = 15, 16, 16

# a conservative top-plate attenuation: 5.53 pF of array on each plate against at most 1.4 pF of top wiring
# and comparator inputs
ATTENUATION = 0.8

STEADY_SEARCH = (-0.025, 0.025, 13)
AFTER_SEARCH = (-0.004, 0.004, 11)
DECIDE_NS = 5
MAX_STEP = "0.5n"

DECK = """race_threshold: thresholds of both comparators in the first race after a conversion, and steady
.include {header}
.include {netlist}
.include {sc_hd}
.param source_ohm=1k common_ohm=1meg
.include {fixture}

* a floating differential source about 0.9 v behind 1 kohm, in two parts: voff holds the steady threshold
* while vd searches around it
vd sp mid dc 0
voff mid sn dc 0

* controls through the core's own buffers, latch clocks into the fixture's
{controls}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save {saved}
{runs}
.endc
.end
"""


def control_sources(vdd):
    steps, measured = conversion(TA_MOD, TA_LN, TB_MOD)
    lines = []
    for name in MODE_CONTROLS + CODE_CONTROLS:
        lines += [f"v{name} {name}_source 0 {pwl(steps[name], vdd)}",
                  f"r{name} {name}_source {name}_drive 200",
                  f"x{name} {name}_drive 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1"]
    for name, side in zip(LATCH_CONTROLS, "ab"):
        lines.append(f"v{name} clk_{side}_source 0 {pwl(steps[name], vdd)}")

    # a source on a node of its own, whose corners hold the time step to 20 ps through the two measured
    # decisions: with the 0.5 ns step alone the latches at ss_cold regenerated from stale inputs and decided
    # out of order
    first = measured - 14 * PERIOD
    lines += [f"vmarks marks 0 {step_marks([first, measured], after=2e-9, spacing=20e-12)}", "rmarks marks 0 1meg"]
    return "\n".join(lines), measured


def nets(flat):
    """The latch outputs and trim lines of both comparators, named for a schematic or a flat extraction."""
    return {f"{side}_{net}": inner("xp", f"x{side}.{path}", flat)
            for side in "ab" for net, path in (("x", "xlatch.x"), ("y", "xlatch.y"), ("vu", "xtrim.vu"))}


def runs(measured, net):
    steady = f"tran 20p {measured - 14 * PERIOD + DECIDE_NS * 1e-9:.6g} 0 {MAX_STEP}"
    after = f"tran 20p {measured + DECIDE_NS * 1e-9:.6g} 0 {MAX_STEP}"
    lines = []
    for side in "ab":
        decided = f"v({net[side + '_y']})[length(time)-1] - v({net[side + '_x']})[length(time)-1]"
        low, high, steps = STEADY_SEARCH
        lines += ["alter voff dc = 0", bisection_control("vd", low, high, steps, steady, decided),
                  "setplot const", f"let {side}_steady = vd_threshold", f"print {side}_steady"]
        low, high, steps = AFTER_SEARCH
        lines += [f"alter voff dc = $&{side}_steady", bisection_control("vd", low, high, steps, after, decided),
                  "setplot const", f"let {side}_search = vd_threshold", f"let {side}_span = vd_span",
                  f"let {side}_after = {side}_steady + vd_threshold", f"print {side}_search {side}_span {side}_after"]

    # one more run at b's threshold after the conversion, for the trim lines' trace
    lines += ["alter voff dc = $&b_after", "alter vd dc = 0", after,
              f"wrdata race_trace.dat v({net['a_vu']}) v({net['b_vu']}) v(mod_a) v(ln_a) v(mod_b) v(latch_a) v(latch_b)",
              f"meas tran a_line_steady find v({net['a_vu']}) at=1n",
              f"meas tran b_line_steady find v({net['b_vu']}) at=1n",
              f"meas tran a_line_after find v({net['a_vu']}) at={measured:.6g}",
              f"meas tran b_line_after find v({net['b_vu']}) at={measured:.6g}"]
    return "\n".join(lines)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    controls, measured = control_sources(vdd)
    net = nets(is_flat(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    saved = " ".join(net.values()) + "\n+ mod_a ln_a mod_b latch_a latch_b"
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       sc_hd=STANDARD_CELLS, fixture=FIXTURE, controls=controls, saved=saved, runs=runs(measured, net))
    (run / "race_threshold.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "race_threshold.sp"], cwd=run, capture_output=True, text=True)
    (run / "race_threshold.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        print("ngspice failed, see race_threshold.log", file=sys.stderr)
        return 1

    log = result.stdout
    low, high, _ = AFTER_SEARCH
    for side in "ab":
        steady = printed_value(log, f"{side}_steady")
        search, span = printed_value(log, f"{side}_search"), printed_value(log, f"{side}_span")
        if not low + span < search < high - span:
            raise ValueError(f"{side}: the threshold after the conversion lies beyond {high * 1e3:g} mV of the steady one")
        after = printed_value(log, f"{side}_after")
        print(f"{side}_steady_mv = {steady * 1e3:.4f}")
        print(f"{side}_after_mv = {after * 1e3:.4f}")
        print(f"{side}_change_mv = {(after - steady) * 1e3:.4f}")
        print(f"{side}_change_lsb = {abs(change_in_lsb(steady, after, vref, ATTENUATION)):.4f}")
        line = printed_value(log, f"{side}_line_after") - printed_value(log, f"{side}_line_steady")
        print(f"{side}_trim_line_mv = {line * 1e3:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
