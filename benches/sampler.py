#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim.sampler import dead_time, level_summary, on_intervals, time_constant  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

LEVELS = [round(0.05 * step, 2) for step in range(25)]
SMALL_STEP = 0.01
HOLD = 25e-9
WINDOW = 15e-9
REFERENCE_WINDOW = 40e-9
UNITS = 228

# largest net: 228 kit units plus 10 % bottom-plate wiring, with the top plate held at the common level
# as it is while the whole array tracks together
DECK = """sampler tracking and reference time constants
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rref vref_source vref 10
vcm vcm 0 {{0.75*vref}}

vin in_source 0 pwl({input_points})
rin in_source in 50
vsmp smp_source 0 pwl({smp_points})
rsmp smp_source smp 1k
vbit bit_source 0 pwl({bit_points})
rbit bit_source bit 1k

xdut bot in smp bit vref vdd 0 dac_switch
xnet bot top sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult={units} m={units}
* wire estimate
cw_bot bot 0 {wire}
rtop vcm top 10

.options reltol=1e-5 abstol=1e-14 vntol=1e-7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop} 0 10p
wrdata sampler.dat v(bot) v(xdut.tn) v(xdut.tp) v(xdut.pg) v(xdut.ng)
.endc
.end
"""


def pwl(points):
    return " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points)


def schedule(vdd):
    input_points = [(0.0, LEVELS[0] - SMALL_STEP / 2)]
    windows = []
    for index, level in enumerate(LEVELS):
        start = index * (HOLD + WINDOW)
        if index:
            input_points += [(start, LEVELS[index - 1] + SMALL_STEP / 2), (start + 0.2e-9, level - SMALL_STEP / 2)]
        edge = start + HOLD
        input_points += [(edge, level - SMALL_STEP / 2), (edge + 50e-12, level + SMALL_STEP / 2)]
        windows.append((level, edge, edge + WINDOW))

    # release to vss, vss to vref, vref to vss, vss to vref, then back to tracking from vref
    release = len(LEVELS) * (HOLD + WINDOW)
    rise = release + REFERENCE_WINDOW
    fall = rise + REFERENCE_WINDOW
    again = fall + REFERENCE_WINDOW
    track = again + HOLD / 2
    stop = track + HOLD / 2
    smp_points = [(0.0, vdd), (release, vdd), (release + 0.2e-9, 0.0), (track, 0.0), (track + 0.2e-9, vdd)]
    bit_points = [(0.0, 0.0), (rise, 0.0), (rise + 0.1e-9, vdd), (fall, vdd), (fall + 0.1e-9, 0.0),
                  (again, 0.0), (again + 0.1e-9, vdd)]
    references = {"vref": (rise, fall), "vss": (fall, again)}
    return input_points, smp_points, bit_points, windows, references, stop


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    input_points, smp_points, bit_points, windows, references, stop = schedule(vdd)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       input_points=pwl(input_points), smp_points=pwl(smp_points), bit_points=pwl(bit_points),
                       units=UNITS, wire=f"{UNITS * 0.45e-15:.4g}", stop=f"{stop + 1e-9:.6g}")
    (run / "sampler.sp").write_text(deck)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", "-o", "sampler.log", "sampler.sp"], cwd=run,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    log = (run / "sampler.log").read_text(errors="replace") if (run / "sampler.log").exists() else ""
    if result.returncode != 0 or "rror" in log:
        sys.exit(f"sampler: ngspice failed (exit {result.returncode}), see sampler.log")

    waves = Waves.read(run / "sampler.dat")
    moments, bottom = waves.time, waves["v(bot)"]
    tracking = {level: time_constant(moments, bottom, start, end) for level, start, end in windows}
    reference = {name: time_constant(moments, bottom, start, end, upper=0.1, lower=0.005)
                 for name, (start, end) in references.items()}
    summary = level_summary(tracking)
    half = vdd / 2
    switches = {"input_nmos": on_intervals(moments, waves["v(xdut.tn)"], half),
                "input_pmos": on_intervals(moments, waves["v(xdut.tp)"], half, active_high=False),
                "vref": on_intervals(moments, waves["v(xdut.pg)"], half, active_high=False),
                "vss": on_intervals(moments, waves["v(xdut.ng)"], half)}
    dead = dead_time({"input": switches["input_nmos"] + switches["input_pmos"],
                      "vref": switches["vref"], "vss": switches["vss"]})

    for level, tau in tracking.items():
        name = f"tau_{level:.2f}".replace(".", "p")
        print(f"{name}_ns = {tau * 1e9:.4f}")
    print(f"tau_max_ns = {summary['max'] * 1e9:.4f}")
    print(f"tau_spread_ns = {summary['spread'] * 1e9:.4f}")
    print(f"tau_vref_ns = {reference['vref'] * 1e9:.4f}")
    print(f"tau_vss_ns = {reference['vss'] * 1e9:.4f}")
    print(f"tau_ref_ns = {max(reference.values()) * 1e9:.4f}")
    print(f"dead_ps = {dead * 1e12:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
