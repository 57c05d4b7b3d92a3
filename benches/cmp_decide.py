#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim.decision import bisection_control, decision_delay, level_at, printed_value, worst  # noqa: E402
from sustrim.netlist import PAIR_CONTROLS, control_sources, inner, is_flat  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIXTURE = ROOT / "benches/comparator_fixture.inc"
OVERDRIVE = 25e-6
SEARCH = (-0.02, 0.02, 18)
TRIAL = "tran 5p 4n"
FINAL = "tran 5p 7n"
CLOCK = "0 {vdd} 1e-9 1e-10 1e-10 1.78e-8 3.57e-8"

CONTROLS = PAIR_CONTROLS

# a at the untrimmed centre, so its threshold is its offset before trim; b as in the race or off
STATES = {
    "mod": dict(mod_a=1, mod_b=1, shift_b=1, half_a=1, half_b=1, code_a4=1, code_b4=1),
    "ln": dict(ln_a=1, half_a=1, half_b=1, code_a4=1, code_b4=1),
}

DECK = """decision time of comparator a after its threshold is found
.include {header}
.include {netlist}
.include {sc_hd}
.param source_ohm=1k common_ohm=1meg
.include {fixture}

* a floating differential source about 0.9 v behind 1 kohm
vd sp sn dc 0

{controls}

vclk_a clk_a_source 0 pulse({clock})
vclk_b clk_b_source 0 pulse({clock})

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def runs(vdd, extracted):
    lines = []
    clock = CLOCK.format(vdd=vdd)
    flat = CLOCK.format(vdd=0)
    # a decided 1 when its latch node x fell below y
    latch_x, latch_y = inner("xp", "xa.xlatch.x", extracted), inner("xp", "xa.xlatch.y", extracted)
    decided = f"v({latch_y})[length(time)-1] - v({latch_x})[length(time)-1]"
    for mode, state in STATES.items():
        for name in CONTROLS:
            lines.append(f"alter v{name} dc = {state.get(name, 0) * vdd}")
        lines.append(f"alter @vclk_b[pulse] = [ {clock if mode == 'mod' else flat} ]")
        low, high, steps = SEARCH
        lines.append(bisection_control("vd", low, high, steps, TRIAL, decided))
        lines += ["setplot const", f"let {mode}_threshold = vd_threshold", f"print {mode}_threshold",
                  f"let {mode}_above = vd_threshold + {OVERDRIVE}", f"let {mode}_below = vd_threshold - {OVERDRIVE}"]
        for side in ("above", "below"):
            lines += [f"alter vd dc = $&{mode}_{side}", FINAL,
                      f"wrdata {mode}_{side}.dat v(latch_a) v(done_a) v(da) v(latch_b) v(done_b)"]
    return "\n".join(lines)


def delays(run, mode, vdd):
    found = []
    for side, expected in (("above", 1), ("below", 0)):
        waves = Waves.read(run / f"{mode}_{side}.dat")
        delay = decision_delay(waves, "v(latch_a)", "v(done_a)", vdd)
        decided = level_at(waves, "v(da)", waves.time[-1], vdd)
        if decided != expected:
            raise ValueError(f"{mode}: 25 uV {side} the threshold a decided {decided}, not {expected}")
        found.append(delay)
    return found


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, sc_hd=STANDARD_CELLS, fixture=FIXTURE,
                       controls=control_sources(CONTROLS), clock=CLOCK.format(vdd=vdd),
                       runs=runs(vdd, is_flat(netlist.read_text())))
    (run / "cmp_decide.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cmp_decide.sp"], cwd=run, capture_output=True, text=True)
    (run / "cmp_decide.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        print("ngspice failed, see cmp_decide.log", file=sys.stderr)
        return 1

    for mode in STATES:
        threshold = printed_value(result.stdout, f"{mode}_threshold")
        low, high, _ = SEARCH
        if not low + 1e-4 < threshold < high - 1e-4:
            raise ValueError(f"{mode}: the threshold search ended at the edge of its interval ({threshold:g} V)")
        print(f"t_{mode}_ns = {worst(delays(run, mode, vdd), largest=True) * 1e9:.4f}")
        print(f"offset_{mode}_mv = {threshold * 1e3:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
