#!/usr/bin/env python3
# Moderate-mode decision of comparator a in the drawn pair: from its latch clock to its held output, 25 uV
# beyond its threshold, which a bisection finds first (as benches/cmp_decide.py does for the schematic).
# The pair is the extracted netlist that signoff gives ($SIGNOFF_NETLIST, cell cmp_pair, flat, so that an inner
# node x1/n of the schematic is x1_n there); it is loaded as in the converter by the comparator fixture
# (benches/comparator_fixture.inc), with a floating source of 1 kOhm on the top plates. Bias currents come from
# the bias cell's schematic netlist (build/xschem/bias.spice).
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim.decision import bisection_control, decision_delay, level_at, printed_value, worst  # noqa: E402
from sustrim.netlist import PAIR_CONTROLS, control_sources  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BIAS = ROOT / "build/xschem/bias.spice"
FIXTURE = ROOT / "benches/comparator_fixture.inc"
OVERDRIVE = 25e-6
SEARCH = (-0.02, 0.02, 18)
TRIAL = "tran 5p 4n"
FINAL = "tran 5p 7n"
CLOCK = "0 {vdd} 1e-9 1e-10 1e-10 1.78e-8 3.57e-8"

CONTROLS = PAIR_CONTROLS

# a at the untrimmed centre, b as in the race: both in moderate mode and both clocked
STATE = dict(mod_a=1, mod_b=1, shift_b=1, half_a=1, half_b=1, code_a4=1, code_b4=1)

# comparator a's latch nodes: the extracted pair is flat (xa/xlatch/x is xa_xlatch_x there), the schematic not
FLAT_NODES = ("xp.xa_xlatch_x", "xp.xa_xlatch_y")
HIERARCHICAL_NODES = ("xp.xa.xlatch.x", "xp.xa.xlatch.y")


def latch_nodes(netlist):
    text = Path(netlist).read_text(errors="replace")
    return FLAT_NODES if re.search(r"\bxa_xlatch_x\b", text) else HIERARCHICAL_NODES

DECK = """decision time of comparator a in the drawn pair after its threshold is found
.include {header}
.include {netlist}
.include {sc_hd}
.include {bias}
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


def bias_subcircuit():
    """The bias cell's schematic netlist, whose .subckt line xschem writes as a comment."""
    text = BIAS.read_text()
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text)
    return re.sub(r"(?m)^\.end\s*$", "", text)


def runs(node_x, node_y):
    # a decided 1 when its latch node x fell below y
    decided = f"v({node_y})[length(time)-1] - v({node_x})[length(time)-1]"
    low, high, steps = SEARCH
    lines = [bisection_control("vd", low, high, steps, TRIAL, decided),
             "setplot const", "let mod_threshold = vd_threshold", "print mod_threshold",
             f"let mod_above = vd_threshold + {OVERDRIVE}", f"let mod_below = vd_threshold - {OVERDRIVE}"]
    for side in ("above", "below"):
        lines += [f"alter vd dc = $&mod_{side}", FINAL,
                  f"wrdata mod_{side}.dat v(latch_a) v(done_a) v(da) v(latch_b) v(done_b)"]
    return "\n".join(lines)


def delays(run, vdd):
    found = []
    for side, expected in (("above", 1), ("below", 0)):
        waves = Waves.read(run / f"mod_{side}.dat")
        delay = decision_delay(waves, "v(latch_a)", "v(done_a)", vdd)
        decided = level_at(waves, "v(da)", waves.time[-1], vdd)
        if decided != expected:
            raise ValueError(f"25 uV {side} the threshold a decided {decided}, not {expected}")
        found.append(delay)
    return found


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (run / "bias.spice").write_text(bias_subcircuit())
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], sc_hd=STANDARD_CELLS,
                       bias=run / "bias.spice", fixture=FIXTURE, controls=control_sources(CONTROLS, lambda name: STATE.get(name, 0) * vdd), clock=CLOCK.format(vdd=vdd),
                       runs=runs(*latch_nodes(os.environ["SIGNOFF_NETLIST"])))
    (run / "pair_decide.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pair_decide.sp"], cwd=run, capture_output=True, text=True)
    (run / "pair_decide.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        print("ngspice failed, see pair_decide.log", file=sys.stderr)
        return 1

    threshold = printed_value(result.stdout, "mod_threshold")
    low, high, _ = SEARCH
    if not low + 1e-4 < threshold < high - 1e-4:
        raise ValueError(f"the threshold search ended at the edge of its interval ({threshold:g} V)")
    print(f"t_mod_ns = {worst(delays(run, vdd), largest=True) * 1e9:.4f}")
    print(f"offset_mod_mv = {threshold * 1e3:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
