#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from gen_cdac import groups  # noqa: E402
from gen_switches import row  # noqa: E402
from sustrim.sampler import (conduction_threshold, level_summary, net_intervals, side_dead_time, skew,  # noqa: E402
                             step_charge, time_constant)
from sustrim.waves import Waves  # noqa: E402

LEVELS = [round(0.05 * step, 2) for step in range(25)]
SMALL_STEP = 0.01
HOLD = 6e-9
WINDOW = 6e-9
REFERENCE_WINDOW = 25e-9
CHARGE_LEVEL = 0.55
CHARGE_STEP = 0.1
CHARGE_WINDOW = 10e-9

# the farthest net from the driver is the largest, and the nearest the smallest
UNITS = dict(groups())
NEAR, FAR = row()[0][0], row()[-1][0]
NETS = {f"u{UNITS[FAR]}": FAR, f"u{UNITS[NEAR]}": NEAR}
GATES = ("tn", "tp", "pg", "ng")
LINES = ("tn", "tp", "refen", "refenb")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# each switch of both sizes on its own copy of the cell, with the full reference across it and its terminals
# where it conducts soonest; the swept gate of pg or ng is forced over the cell's own logic
THRESHOLD_DECK = """sampler thresholds, the gate voltage at which each switch of a net starts to conduct
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vgate gate 0 0
{copies}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate 0 {vdd} 5m
wrdata thresholds.dat {currents}
.endc
.end
"""

# ports: bot in tn tp refen refenb bit VREF VDD VSS
COPIES = {
    "tn": "xn{units} botn{units} vref gate vdd 0 vdd 0 vref vdd 0 dac_switch units={units}\nvn{units} botn{units} 0 0",
    "tp": "xp{units} botp{units} vref 0 gate 0 vdd 0 vref vdd 0 dac_switch units={units}\nvp{units} botp{units} 0 0",
    "pg": ("xr{units} botr{units} 0 0 vdd 0 vdd 0 vref vdd 0 dac_switch units={units}\nvr{units} botr{units} 0 0\n"
           "eforcer{units} xr{units}.pg 0 gate 0 1"),
    "ng": ("xs{units} bots{units} vref 0 vdd 0 vdd 0 vref vdd 0 dac_switch units={units}\n"
           "vs{units} bots{units} 0 {{vref}}\neforces{units} xs{units}.ng 0 gate 0 1"),
}
SOURCES = {"tn": "vn", "tp": "vp", "pg": "vr", "ng": "vs"}

# one side: its smp_driver, the 22 switches on their lines and the whole array, top plate held at the
# common level as it is while the array tracks; the input and the top plate are held through 11 and 2.2 Ohm,
# which give the whole side the same time constants as 50 and 10 Ohm gave the largest net alone
DECK = """sampler, one side's bottom-plate switches on their array, driven by an smp_driver
.include {header}
.include {netlist}
.include {root}/spice/bottom_switches.spice

vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rref vref_source vref 10
vcm vcm 0 {{0.75*vref}}

vin in_source 0 pwl({input_points})
rin in_source in 11
vsmp smp_source 0 pwl({smp_points})
rsmp smp_source smp 1k
{bits}

xdriver smp tn tp refen refenb vdd 0 smp_driver
xside in {bottoms} {bit_nets} tn tp refen refenb vref vdd 0 bottom_switches
xarray top {bottoms} 0 cdac_array
rtop vcm top 2.2

.options reltol=1e-5 abstol=1e-14 vntol=1e-7
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save {saved}
tran 20p {stop} 0 20p
wrdata sampler.dat {saved}
.endc
.end
"""


def pwl(points):
    return " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points)


def tracking_steps(levels):
    """Input points that hold each level for HOLD and then step it by SMALL_STEP, the window (level, start,
    end) after each step, and the moment the last window ends."""
    points = [(0.0, levels[0] - SMALL_STEP / 2)]
    windows = []
    for index, level in enumerate(levels):
        start = index * (HOLD + WINDOW)
        if index:
            points += [(start, levels[index - 1] + SMALL_STEP / 2), (start + 0.2e-9, level - SMALL_STEP / 2)]
        edge = start + HOLD
        points += [(edge, level - SMALL_STEP / 2), (edge + 50e-12, level + SMALL_STEP / 2)]
        windows.append((level, edge, edge + WINDOW))
    return points, windows, len(levels) * (HOLD + WINDOW)


def schedule(vdd):
    input_points, windows, release = tracking_steps(LEVELS)

    # released onto one reference, then three reference steps, then back to tracking; the other net takes
    # the opposite references, so every handover of both nets is seen once
    rise = release + REFERENCE_WINDOW
    fall = rise + REFERENCE_WINDOW
    again = fall + REFERENCE_WINDOW
    track = again + HOLD
    stop = track + HOLD
    smp_points = [(0.0, vdd), (release, vdd), (release + 0.2e-9, 0.0), (track, 0.0), (track + 0.2e-9, vdd)]
    far_bit = [(0.0, 0.0), (rise, 0.0), (rise + 0.1e-9, vdd), (fall, vdd), (fall + 0.1e-9, 0.0),
               (again, 0.0), (again + 0.1e-9, vdd)]
    near_bit = [(moment, vdd - level) for moment, level in far_bit]
    references = {FAR: {"vref": (rise, fall), "vss": (fall, again)},
                  NEAR: {"vss": (rise, fall), "vref": (fall, again)}}

    # input capacitance with every switch open, from a step while the array holds a reference
    last = LEVELS[-1] + SMALL_STEP / 2
    charge_start = rise + 12e-9
    input_points += [(release + 2e-9, last), (release + 3e-9, CHARGE_LEVEL), (charge_start, CHARGE_LEVEL),
                     (charge_start + 50e-12, CHARGE_LEVEL + CHARGE_STEP)]
    charge = (charge_start, charge_start + CHARGE_WINDOW)
    return input_points, smp_points, {FAR: far_bit, NEAR: near_bit}, windows, references, charge, stop


def run_deck(run, name, text):
    (run / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=run,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    log = (run / f"{name}.log").read_text(errors="replace") if (run / f"{name}.log").exists() else ""
    if result.returncode != 0 or "rror" in log:
        sys.exit(f"sampler: ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")


def thresholds(run, header, netlist, vdd):
    sizes = [UNITS[net] for net in NETS.values()]
    copies = "\n".join(COPIES[gate].format(units=units) for units in sizes for gate in GATES)
    currents = " ".join(f"i({SOURCES[gate]}{units})" for units in sizes for gate in GATES)
    run_deck(run, "thresholds", THRESHOLD_DECK.format(header=header, netlist=netlist, copies=copies,
                                                      currents=currents, vdd=f"{vdd:g}"))
    waves = Waves.read(run / "thresholds.dat", scale="v-sweep")
    gate = waves.time
    found = {}
    for name, net in NETS.items():
        units = UNITS[net]
        found[name] = {which: conduction_threshold(gate, waves[f"i({SOURCES[which]}{units})"],
                                                   active_high=which in ("tn", "ng"))
                       for which in GATES}
    return found


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (run / ".spiceinit").write_text(SPICEINIT)

    own = thresholds(run, header, netlist, vdd)

    input_points, smp_points, measured_bits, windows, references, charge, stop = schedule(vdd)
    bits = []
    for net, _ in sorted(groups()):
        if net in measured_bits:
            bits.append(f"vbit{net} bit{net}_source 0 pwl({pwl(measured_bits[net])})")
            bits.append(f"rbit{net} bit{net}_source bit{net} 1k")
        else:
            bits.append(f"rbit{net} bit{net} {'vdd' if net % 2 else '0'} 1k")
    saved = ["v(in)", "i(vin)"] + [f"v(bot{net})" for net in NETS.values()]
    for net in NETS.values():
        saved += [f"v(xside.{line}{net})" for line in LINES]
        saved += [f"v(xside.xsw{net}.pg)", f"v(xside.xsw{net}.ng)"]
    nets = sorted(net for net, _ in groups())
    run_deck(run, "sampler", DECK.format(header=header, netlist=netlist, root=ROOT,
                                         input_points=pwl(input_points), smp_points=pwl(smp_points),
                                         bits="\n".join(bits), bottoms=" ".join(f"bot{net}" for net in nets),
                                         bit_nets=" ".join(f"bit{net}" for net in nets), saved=" ".join(saved),
                                         stop=f"{stop + 1e-9:.6g}"))
    usage = os.times()
    cpu = usage.children_user + usage.children_system

    waves = Waves.read(run / "sampler.dat")
    moments = waves.time
    figures = {}
    intervals = {}
    for name, net in NETS.items():
        bottom = waves[f"v(bot{net})"]
        tracking = {level: time_constant(moments, bottom, start, end) for level, start, end in windows}
        reference = {which: time_constant(moments, bottom, start, end, upper=0.1, lower=0.005)
                     for which, (start, end) in references[net].items()}
        summary = level_summary(tracking)
        figures[name] = {"tracking": tracking, "max": summary["max"], "spread": summary["spread"],
                         "vref": reference["vref"], "vss": reference["vss"]}
        gates = {"tn": waves[f"v(xside.tn{net})"], "tp": waves[f"v(xside.tp{net})"],
                 "pg": waves[f"v(xside.xsw{net}.pg)"], "ng": waves[f"v(xside.xsw{net}.ng)"]}
        intervals[name] = net_intervals(moments, gates, own[name])
    within, across = side_dead_time(intervals)
    line_skew = max(skew(waves.crossings(f"v(xside.{line}{NEAR})", vdd / 2, rising=rising),
                         waves.crossings(f"v(xside.{line}{FAR})", vdd / 2, rising=rising))
                    for line in LINES for rising in (True, False))
    delivered = [-amps for amps in waves["i(vin)"]]
    cin = step_charge(moments, delivered, *charge) / CHARGE_STEP
    if not cin > 0:
        sys.exit(f"sampler: the input step drew {cin:g} F, not a positive charge")

    for name in NETS:
        for level, tau in figures[name]["tracking"].items():
            label = f"tau_{name}_{level:.2f}".replace(".", "p")
            print(f"{label}_ns = {tau * 1e9:.4f}")
    for name in NETS:
        print(f"tau_max_{name}_ns = {figures[name]['max'] * 1e9:.4f}")
        print(f"tau_spread_{name}_ns = {figures[name]['spread'] * 1e9:.4f}")
        print(f"tau_vref_{name}_ns = {figures[name]['vref'] * 1e9:.4f}")
        print(f"tau_vss_{name}_ns = {figures[name]['vss'] * 1e9:.4f}")
        print(f"dead_{name}_ps = {within[name] * 1e12:.1f}")
        for gate in GATES:
            print(f"threshold_{gate}_{name}_v = {own[name][gate]:.4f}")
    print(f"tau_max_ns = {max(figures[name]['max'] for name in NETS) * 1e9:.4f}")
    print(f"tau_spread_ns = {max(figures[name]['spread'] for name in NETS) * 1e9:.4f}")
    print(f"tau_ref_ns = {max(max(figures[name]['vref'], figures[name]['vss']) for name in NETS) * 1e9:.4f}")
    print(f"dead_side_ps = {across * 1e12:.1f}")
    print(f"dead_ps = {min(min(within.values()), across) * 1e12:.1f}")
    print(f"skew_ps = {line_skew * 1e12:.1f}")
    print(f"cin_open_pf = {cin * 1e12:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
