#!/usr/bin/env python3
"""Total power of a steady conversion at 2 MS/s, the converter core and the controller's gate netlist both on
transistors.

Together the two hold about 7 GB in ngspice, because the kit keeps its model cards inside each transistor's
subcircuit, so they run one after the other: the core with the controller's RTL gives the analog supply and
the reference and records the core's decisions, and the gate netlist alone replays them for the controller
supply.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim.decision import printed_value  # noqa: E402
from sustrim.memory import wait_for_memory  # noqa: E402
from sustrim.power import conversion_window, delivered_mw  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
GATES = ROOT / "build/ctrl/sar_ctrl_gates.spice"
PERIOD = 35.714e-9
CODE = 700
STOP = 1.12e-6
MAX_STEP = "2n"
DECISIONS = ("da", "db", "winb")
# the replay's dvalid pulses must come within this of the core run's
SAME_TIME = 1e-9
# the gate netlist's run holds about 5.4 GB and sign-off may be running six other benches beside it, so it
# waits for room to spare
GATES_GB = 7.5
PAUSE_S = 10.0

# the kit's behaviour and no model check: without them ngspice takes over 15 minutes to expand the gate netlist
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

# clock, reset and the controller's static inputs, the same in both runs
DRIVE = """vclock clock 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock clk 200
vreset reset 0 pwl(0 0 10n 0 10.1n {vdd})
rreset reset rst_n 200

* calibration skipped and no test state
rcal cal_en 0 200
rtest2 test2 0 200
rtest1 test1 0 200
rtest0 test0 0 200
"""

# the steady conversion that ends at the second dvalid pulse, and the code it gives
MEASURE = """meas tran first_valid when v(dvalid)=0.9 rise=1
meas tran second_valid when v(dvalid)=0.9 rise=2
let edge = floor(first_valid / {period} - 0.5)
let window_start = (edge + 0.5) * {period}
let window_stop = window_start + 14 * {period}
{amps}
let code = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(dout$bit) at=$&second_valid+5n
  let code = 2*code + (level gt 0.9)
end
print code
"""

CORE_DECK = """adc_power, core: a steady conversion at 2 MS/s on the converter core, the controller's RTL through d_cosim
.include {header}
.include {netlist}
.include {sc_hd}
.include {root}/spice/adc_core.spice
.include {folder}/sar_ctrl_cosim.spice

.param period = {period}
.param lsb = {{2*vref/1024}}

* analog supply and reference, each with its own source and decoupling
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
csupply vdd 0 1n
vreference reference 0 {{vref}}
rreference reference vref 1
creference vref 0 2n

{drive}
vinp ainp_source 0 {{vref/2 + ({code}.5-512)*lsb/2}}
vinn ainn_source 0 {{vref/2 - ({code}.5-512)*lsb/2}}
rinp ainp_source ainp 50
rinn ainn_source ainn 50

xcore vdd 0 vref ainp ainn latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0 smp top
+ bitp0 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitp9 bitp10
+ bitp11 bitp12 bitp13 bitp14 bitp15 bitp16 bitp17 bitp18 bitp19 bitp20 bitp21
+ bitn0 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7 bitn8 bitn9 bitn10
+ bitn11 bitn12 bitn13 bitn14 bitn15 bitn16 bitn17 bitn18 bitn19 bitn20 bitn21
+ da db winb adc_core

.include {root}/benches/converter_cosim.inc

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save vsupply#branch vreference#branch dvalid da db winb dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n {stop} 0 {max_step}
wrdata decisions.txt v(da) v(db) v(winb)
{measure}
rusage time
.endc
.end
"""

GATES_DECK = """adc_power, controller: the gate netlist alone, replaying the core run's decisions
.include {header}
.include {sc_hd}
.include {gates}
* KLU solves the gate netlist faster than the default solver (12 against over 18 minutes), and the core run
* too (document Design failures, section CI over its time budget)
.options klu

.param period = {period}

* controller supply, with its own source and decoupling
vlogic logic 0 {{vdd}}
rlogic logic vdd_logic 0.5
clogic vdd_logic 0 1n

{drive}
* the core run's decisions through copies of the core's output buffers, whose supply is counted as the
* decision drive: it holds the charge into the controller's inputs, and the copies' own switching, which the
* core run has already counted once
vdrive drive 0 {{vdd}}
rdrive drive vdd_drive 0.5
cdrive vdd_drive 0 1n
{replay}

* the controller's outputs loaded by the core's input buffers, as in adc_core, on a supply that is not
* counted here because the core run counts these buffers
vloads vdd_loads 0 {{vdd}}
{loads}

xctrl clk rst_n cal_en test2 test1 test0 da db winb
+ latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ smp top dvalid caldone dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ bitp21 bitp20 bitp19 bitp18 bitp17 bitp16 bitp15 bitp14 bitp13 bitp12 bitp11
+ bitp10 bitp9 bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn21 bitn20 bitn19 bitn18 bitn17 bitn16 bitn15 bitn14 bitn13 bitn12 bitn11
+ bitn10 bitn9 bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 vdd_logic 0 sar_ctrl_gates

.control
set num_threads=1
save vlogic#branch vdrive#branch dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n {stop} 0 {max_step}
{measure}
rusage time
.endc
.end
"""

# the core's input buffer on each controller output, as in adc_core
LOADS = ([("smp", "buf_4"), ("smp", "buf_4"), ("top", "buf_2"), ("top", "inv_2"),
          ("latch_a", "clkbuf_4"), ("latch_b", "clkbuf_4")]
         + [(name, "buf_1") for name in ("mod_a", "ln_a", "mod_b", "ln_b", "shift_a", "shift_b", "half_a", "half_b")]
         + [(f"code_{side}{bit}", "buf_1") for side in "ab" for bit in range(4, -1, -1)]
         + [(f"bit{side}{bit}", "buf_2") for side in "pn" for bit in range(22)])


def load_lines():
    return "\n".join(f"xload{index} {net} 0 0 vdd_loads vdd_loads load{index} sky130_fd_sc_hd__{cell}"
                     for index, (net, cell) in enumerate(LOADS))


def pwl(waves, net, half, must_rise=True):
    """One recorded decision as a PWL source: its points where it moves, both ends kept."""
    times, values = waves.time, waves[f"v({net})"]
    points = [(times[0], values[0])]
    for index in range(1, len(times) - 1):
        if abs(values[index] - points[-1][1]) > 1e-3 or abs(values[index + 1] - values[index]) > 1e-3:
            points.append((times[index], values[index]))
    points.append((times[-1], values[-1]))
    if must_rise and not any(value > half for _, value in points):
        raise ValueError(f"{net} never rises in the core run")
    body = "\n+ ".join(" ".join(f"{time:.6e} {value:.5f}" for time, value in points[start:start + 8])
                        for start in range(0, len(points), 8))
    return f"vreplay_{net} {net}_core 0 pwl(\n+ {body})"


def replay_lines(waves, half):
    lines = []
    # winb stays low in a conversion whose five races A wins, and the replay's code check still holds it
    for net in DECISIONS:
        lines.append(pwl(waves, net, half, must_rise=net != "winb"))
        lines.append(f"xreplay_{net} {net}_core 0 0 vdd_drive vdd_drive {net} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def run(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed in the {name} run, see {name}.log")
    return log


def conversion(log, name):
    """The steady conversion's window and code, checked, from one run's log."""
    first, second = printed_value(log, "first_valid"), printed_value(log, "second_valid")
    conversion_window(first, second, PERIOD)
    code = printed_value(log, "code")
    if abs(code - CODE) > 8:
        raise ValueError(f"the {name} run converted an input at {CODE}.5 to code {code:g}, so its power is not "
                         "a working figure")
    return first, second, code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    if not GATES.is_file():
        print(f"{GATES} is missing: run make all first", file=sys.stderr)
        return 1

    (folder / ".spiceinit").write_text(SPICEINIT)
    cosim = (ROOT / "spice/sar_ctrl_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sar_ctrl_cosim.spice").write_text(cosim)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    common = dict(header=header, sc_hd=STANDARD_CELLS, root=ROOT, period=PERIOD, stop=STOP, max_step=MAX_STEP,
                  drive=DRIVE)

    amps = ("meas tran analog_amps avg vsupply#branch from=$&window_start to=$&window_stop\n"
            "meas tran reference_amps avg vreference#branch from=$&window_start to=$&window_stop")
    core_log = run(folder, "core", CORE_DECK.format(netlist=netlist, folder=folder, code=CODE,
                                                   measure=MEASURE.format(period=PERIOD, amps=amps), **common))
    core_first, core_second, code = conversion(core_log, "core")

    waves = Waves.read(folder / "decisions.txt")
    pauses = wait_for_memory(GATES_GB, pause=PAUSE_S)
    amps = ("meas tran logic_amps avg vlogic#branch from=$&window_start to=$&window_stop\n"
            "meas tran drive_amps avg vdrive#branch from=$&window_start to=$&window_stop")
    gates_log = run(folder, "gates", GATES_DECK.format(gates=GATES, replay=replay_lines(waves, vdd / 2),
                                                      loads=load_lines(),
                                                      measure=MEASURE.format(period=PERIOD, amps=amps), **common))
    gates_first, gates_second, gates_code = conversion(gates_log, "gate netlist")
    if gates_code != code:
        raise ValueError(f"the gate netlist replayed code {gates_code:g}, the core run gave {code:g}")
    for what, core_time, gates_time in (("first", core_first, gates_first), ("second", core_second, gates_second)):
        if abs(gates_time - core_time) > SAME_TIME:
            raise ValueError(f"the {what} dvalid of the replay came {(gates_time - core_time) * 1e9:.2f} ns after "
                             "the core run's")

    analog = delivered_mw(vdd, printed_value(core_log, "analog_amps"), "analog supply")
    reference = delivered_mw(vref, printed_value(core_log, "reference_amps"), "reference")
    controller = delivered_mw(vdd, printed_value(gates_log, "logic_amps"), "controller supply")
    drive = delivered_mw(vdd, printed_value(gates_log, "drive_amps"), "decision drive")

    print(f"analog_mw = {analog:.4f}")
    print(f"reference_mw = {reference:.4f}")
    print(f"controller_mw = {controller:.4f}")
    print(f"decision_drive_mw = {drive:.4f}")
    print(f"power_mw = {analog + reference + controller + drive:.4f}")
    print(f"code = {code:.0f}")
    print(f"memory_wait_s = {pauses * PAUSE_S:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    # largest resident size of any one ngspice run, which linux gives in kilobytes
    print(f"memory_mb = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
