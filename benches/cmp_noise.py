#!/usr/bin/env python3
# Low-noise-mode comparator noise, an estimate because ngspice has no periodic noise analysis.
# The preamplifier's .noise, taken with the trim dac and the latch (in reset) attached and the input at the
# threshold, is integrated from 1 kHz to 20 GHz with the sinc^2 weight of the latch's integration window and
# referred to the input by the DC gain. The window runs from the latch clock's rising edge until the common
# mode of the latch's drain nodes p and q has fallen to half the supply, where the cross-coupled pair takes over.
# The latch's own noise is 4 k T gamma / (gm T) of its input pair over that window, with gm T read off two
# transients (sustrim.noise.latch_noise), gamma = 1.5 for these short devices, referred through the DC gain.
# The pair has one ground, so the charge that the latch removes is the pair's ground current over the window
# less the steady current that flows just before the latch clock rises.
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim.decision import crossing_after, printed_value  # noqa: E402
from sustrim.noise import (charge, combined, integrate_density, latch_noise, read_spectrum, thermal_voltage,  # noqa: E402
                           window_weight)
from sustrim.netlist import inner, is_flat  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIXTURE = ROOT / "benches/comparator_fixture.inc"
GAMMA = 1.5
CODES = (16, 0, 15, 31)
NEWTON_STEPS = 4
STEP = 0.2e-3
CLOCK = "0 {vdd} 1e-9 1e-10 1e-10 1.78e-8 3.57e-8"

# comparator a of the pair in low-noise mode, b off beside it with its latch in reset
DECK = """low-noise comparator noise estimate
.include {header}
.include {netlist}
.include {sc_hd}
.param source_ohm=1m common_ohm=1g
.include {fixture}

* floating top plates held about 0.9 v through 1 gohm, so that the kt/c band of the 5.5 pf lies below the
* noise integral's 1 khz start; 1 mohm in series stands for no resistor, as ngspice would turn zero into 1e-12 ohm
vd sp sn dc 0 ac 1

{controls}
vclk_a clk_a_source 0 pulse({clock})
vclk_b clk_b_source 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

NETS = {"pp": "xa.pp", "pn": "xa.pn", "tail": "xa.xpre.tail", "p": "xa.xlatch.p", "q": "xa.xlatch.q"}
CONTROLS = ["mod_a", "ln_a", "shift_a", "half_a", "code_a4", "code_a3", "code_a2", "code_a1", "code_a0"]

# b off, its trim at the centre code
IDLE = dict(mod_b=0, ln_b=0, shift_b=0, half_b=0, code_b4=1, code_b3=0, code_b2=0, code_b1=0, code_b0=0)


def control_sources(vdd):
    lines = []
    for name in CONTROLS:
        lines.append(f"v{name} {name}_source 0 dc 0")
        lines.append(f"r{name} {name}_source {name} 1k")
    for name, level in IDLE.items():
        lines.append(f"v{name} {name} 0 dc {level * vdd}")
    return "\n".join(lines)


def runs(vdd, nets):
    lines = [f"alter vln_a dc = {vdd}"]
    for code in CODES:
        for bit in range(5):
            lines.append(f"alter vcode_a{bit} dc = {((code >> bit) & 1) * vdd}")
        name = f"code{code}"
        lines += ["setplot const", f"let {name}_th = 0", f"let {name}_out = 0", f"let {name}_gain = 0"]
        for _ in range(NEWTON_STEPS):
            lines += [f"alter vd dc = $&{name}_th", "op", f"let {name}_out = v({nets['pp']},{nets['pn']})",
                      f"tf v({nets['pp']},{nets['pn']}) vd",
                      f"let {name}_gain = transfer_function", f"let {name}_th = {name}_th - {name}_out / {name}_gain"]
        lines += [f"alter vd dc = $&{name}_th", "op",
                  f"let {name}_outp = v({nets['pp']})", f"let {name}_outn = v({nets['pn']})",
                  f"let {name}_tail = v({nets['tail']})",
                  f"print {name}_th {name}_out {name}_gain {name}_outp {name}_outn {name}_tail"]
        if code == CODES[0]:
            lines += [f"noise v({nets['pp']},{nets['pn']}) vd dec 40 1k 20g", "setplot previous", "wrdata noise.dat onoise_spectrum",
                      "setplot const", f"let code{code}_above = code{code}_th + {STEP}",
                      f"let code{code}_below = code{code}_th - {STEP}"]
            for side in ("above", "below"):
                lines += [f"alter vd dc = $&code{code}_{side}", "tran 2p 3n",
                          f"wrdata latch_{side}.dat v(latch_a) v({nets['p']}) v({nets['q']}) v({nets['pp']}) "
                          f"v({nets['pn']}) i(vpair_ground)"]
    return "\n".join(lines)


def operating_point(log, code, temp):
    name = f"code{code}"
    values = {key: printed_value(log, f"{name}_{key}") for key in ("th", "out", "gain", "outp", "outn", "tail")}
    if not values["gain"] > 0:
        raise ValueError(f"code {code}: the preamplifier gain is {values['gain']:g}, not positive")
    if abs(values["out"] / values["gain"]) > 1e-6:
        raise ValueError(f"code {code}: the threshold search did not settle")
    # the input devices' drains: outn for the inp device, outp for the inn device
    margin = min(values["outp"], values["outn"]) - values["tail"] - 4 * thermal_voltage(temp)
    return values, margin


def latch_window(run, vdd, nets):
    """Integration window and gm T of the latch from the two transients on either side of the threshold."""
    parts = {}
    for side in ("above", "below"):
        waves = Waves.read(run / f"latch_{side}.dat")
        edge = crossing_after(waves, "v(latch_a)", vdd / 2, 0.0)
        p, q, pp, pn = (f"v({nets[name]})" for name in ("p", "q", "pp", "pn"))
        common = [(first + second) / 2 for first, second in zip(waves[p], waves[q])]
        waves.columns["common"] = common
        end = crossing_after(waves, "common", vdd / 2, edge, rising=False)
        swing = vdd - waves.at("common", end)
        steady = waves.at("i(vpair_ground)", edge - 0.2e-9)
        waves.columns["latch"] = [current - steady for current in waves["i(vpair_ground)"]]
        removed = abs(charge(waves.time, waves["latch"], edge - 0.2e-9, end)) / 2
        drain = waves.at(q, end) - waves.at(p, end)
        latch_input = waves.at(pp, edge) - waves.at(pn, edge)
        parts[side] = (end - edge, swing, removed, drain, latch_input)
    gain = (parts["above"][3] - parts["below"][3]) / (parts["above"][4] - parts["below"][4])
    window = (parts["above"][0] + parts["below"][0]) / 2
    swing = (parts["above"][1] + parts["below"][1]) / 2
    removed = (parts["above"][2] + parts["below"][2]) / 2
    return window, swing, removed, gain


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    flat = is_flat(netlist.read_text())
    nets = {name: inner("xp", path, flat) for name, path in NETS.items()}
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, sc_hd=STANDARD_CELLS, fixture=FIXTURE,
                       controls=control_sources(vdd), clock=CLOCK.format(vdd=vdd), runs=runs(vdd, nets))
    (run / "cmp_noise.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cmp_noise.sp"], cwd=run, capture_output=True, text=True)
    (run / "cmp_noise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        print("ngspice failed, see cmp_noise.log", file=sys.stderr)
        return 1
    log = result.stdout

    nominal, _ = operating_point(log, 16, temp)
    for code in CODES:
        values, margin = operating_point(log, code, temp)
        print(f"vds_margin_mv = {margin * 1e3:.2f}")
        print(f"gain_ratio = {values['gain'] / nominal['gain']:.4f}")
        print(f"preamp_out_v = {min(values['outp'], values['outn']):.4f}")
    print(f"tail_v = {nominal['tail']:.4f}")

    window, swing, removed, latch_gain = latch_window(run, vdd, nets)
    if not latch_gain > 0:
        raise ValueError(f"the latch integrated a differential input with gain {latch_gain:g}")

    frequencies, density = read_spectrum(run / "noise.dat")
    gain = nominal["gain"]
    preamp = integrate_density(frequencies, density, window_weight(window)) / gain
    latch = latch_noise(temp, GAMMA, swing, latch_gain, removed) / gain
    print(f"noise_ln_mv = {combined(preamp, latch) * 1e3:.4f}")
    print(f"noise_pre_mv = {preamp * 1e3:.4f}")
    print(f"noise_latch_mv = {latch * 1e3:.4f}")
    print(f"gain_ln = {gain:.4f}")
    print(f"window_ps = {window * 1e12:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
