#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim.decision import printed_value  # noqa: E402
from sustrim.netlist import PAIR_CONTROLS, control_sources, inner, is_flat  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIXTURE = ROOT / "benches/comparator_fixture.inc"
NEWTON_STEPS = 4

# (label, a in low-noise mode, code of a, half of a, both shifts); b stays moderate at code 16
CASES = [
    (f"{mode}_{name}", mode == "ln", code, half, shift)
    for mode in ("mod", "ln")
    for name, code, half, shift in (
        ("c0", 0, 0, 0), ("c15", 15, 0, 0), ("c16", 16, 0, 0), ("c16h", 16, 1, 0), ("c31", 31, 0, 0),
        ("c16s", 16, 0, 1),
    )
    if mode == "mod" or name != "c16s"
]

CONTROLS = PAIR_CONTROLS

DECK = """trim dac step, range, half step and fixed branches on the comparator pair
.include {header}
.include {netlist}
.include {sc_hd}
.param source_ohm=1k common_ohm=1meg
.include {fixture}

* a floating differential source about 0.9 v behind 1 kohm
vd sp sn dc 0

{controls}

* operating points only, so the latches stay in reset
vclk_a clk_a_source 0 dc 0
vclk_b clk_b_source 0 dc 0

.control
set num_threads=1
{runs}
.endc
.end
"""


def levels_of(low_noise, code, half, shift):
    levels = {name: 0 for name in CONTROLS}
    levels.update(mod_a=0 if low_noise else 1, ln_a=1 if low_noise else 0, mod_b=1, half_a=half,
                  shift_a=shift, shift_b=shift, code_b4=1)
    for bit in range(5):
        levels[f"code_a{bit}"] = (code >> bit) & 1
    return levels


def newton(label, side, flat):
    """Control lines that solve for the input at which one comparator's preamplifier output is balanced."""
    out = f"v({inner('xp', f'x{side}.pp', flat)},{inner('xp', f'x{side}.pn', flat)})"
    name = f"{label}_{side}"
    lines = ["setplot const", f"let {name}_th = 0", f"let {name}_out = 0", f"let {name}_gain = 0"]
    for _ in range(NEWTON_STEPS):
        lines += [f"alter vd dc = $&{name}_th", "op", f"let {name}_out = {out}",
                  f"tf {out} vd", f"let {name}_gain = transfer_function",
                  f"let {name}_th = {name}_th - {name}_out / {name}_gain"]
    lines.append(f"print {name}_th {name}_out {name}_gain")
    return lines


def runs(vdd, flat):
    # the control sources are altered in place, since a reset re-reads the whole netlist
    lines = []
    for label, low_noise, code, half, shift in CASES:
        for name, level in levels_of(low_noise, code, half, shift).items():
            lines.append(f"alter v{name} dc = {level * vdd}")
        lines += newton(label, "a", flat)
        if label.startswith("mod_c16"):
            lines += newton(label, "b", flat)
    return "\n".join(lines)


def threshold(log, label, side):
    name = f"{label}_{side}"
    level, gain = printed_value(log, f"{name}_th"), printed_value(log, f"{name}_gain")
    residual = printed_value(log, f"{name}_out")
    if not gain > 0:
        raise ValueError(f"{name}: the preamplifier gain is {gain:g}, not positive")
    if abs(residual / gain) > 1e-6:
        raise ValueError(f"{name}: the threshold search left {residual / gain * 1e6:.2f} uV unbalanced")
    return level, gain


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    flat = is_flat(netlist.read_text())
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, sc_hd=STANDARD_CELLS, fixture=FIXTURE,
                       controls=control_sources(CONTROLS), runs=runs(float(os.environ["SIGNOFF_VDD"]), flat))
    (run / "trim_step.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "trim_step.sp"], cwd=run, capture_output=True, text=True)
    (run / "trim_step.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        print("ngspice failed, see trim_step.log", file=sys.stderr)
        return 1

    log = result.stdout
    found = {}
    for label, *_ in CASES:
        found[label] = threshold(log, label, "a")
        if label.startswith("mod_c16"):
            found[label + "_b"] = threshold(log, label, "b")

    def th(label):
        return found[label][0] * 1e3

    for mode in ("mod", "ln"):
        print(f"step_{mode}_mv = {(th(f'{mode}_c31') - th(f'{mode}_c0')) / 31:.5f}")
        print(f"step_mid_{mode}_mv = {th(f'{mode}_c16') - th(f'{mode}_c15'):.5f}")
        centre = th(f"{mode}_c16h")
        print(f"range_mv = {min(th(f'{mode}_c31') - centre, centre - th(f'{mode}_c0')):.4f}")
        mid_step = th(f"{mode}_c16") - th(f"{mode}_c15")
        print(f"half_step_ratio = {(th(f'{mode}_c16') - centre) / mid_step:.4f}")
        print(f"gain_{mode} = {found[f'{mode}_c16'][1]:.4f}")
    print(f"shift_mv = {th('mod_c16s') - th('mod_c16'):.4f}")
    print(f"shift_mv = {(found['mod_c16_b'][0] - found['mod_c16s_b'][0]) * 1e3:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
