#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim.decision import printed_value  # noqa: E402
from sustrim.power import conversion_window, delivered_mw  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
GATES = ROOT / "build/ctrl/sar_ctrl_gates.spice"
PERIOD = 35.714e-9
CODE = 700
STOP = 1.12e-6
MAX_STEP = "2n"

# the kit's behaviour and no model check: without them ngspice takes over 15 minutes to expand the gate netlist
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

DECK = """adc_power: a steady conversion at 2 MS/s, converter core and the controller's gate netlist on transistors
.include {header}
.include {netlist}
.include {sc_hd}
.include {root}/spice/adc_core.spice
.include {gates}
.options klu

.param period = {period}
.param lsb = {{2*vref/1024}}

* analog supply, controller supply and reference, each with its own source and decoupling
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
csupply vdd 0 1n
vlogic logic 0 {{vdd}}
rlogic logic vdd_logic 0.5
clogic vdd_logic 0 1n
vreference reference 0 {{vref}}
rreference reference vref 1
creference vref 0 2n

vclock clock 0 pulse(0 {{vdd}} 0 100p 100p {{period/2-100p}} {{period}})
rclock clock clk 200
vreset reset 0 pwl(0 0 10n 0 10.1n {{vdd}})
rreset reset rst_n 200

* calibration skipped and no test state
rcal cal_en 0 200
rtest2 test2 0 200
rtest1 test1 0 200
rtest0 test0 0 200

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
save vsupply#branch vlogic#branch vreference#branch dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n {stop} 0 {max_step}
meas tran first_valid when v(dvalid)=0.9 rise=1
meas tran second_valid when v(dvalid)=0.9 rise=2
let edge = floor(first_valid / {period} - 0.5)
let window_start = (edge + 0.5) * {period}
let window_stop = window_start + 14 * {period}
meas tran analog_amps avg vsupply#branch from=$&window_start to=$&window_stop
meas tran logic_amps avg vlogic#branch from=$&window_start to=$&window_stop
meas tran reference_amps avg vreference#branch from=$&window_start to=$&window_stop
let code = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(dout$bit) at=$&second_valid+5n
  let code = 2*code + (level gt 0.9)
end
print code
.endc
.end
"""


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    if not GATES.is_file():
        print(f"{GATES} is missing: run make all first", file=sys.stderr)
        return 1

    (run / ".spiceinit").write_text(SPICEINIT)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       sc_hd=STANDARD_CELLS, gates=GATES, period=PERIOD, code=CODE, stop=STOP, max_step=MAX_STEP)
    (run / "adc_power.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "adc_power.sp"], cwd=run, capture_output=True, text=True)
    (run / "adc_power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        print("ngspice failed, see adc_power.log", file=sys.stderr)
        return 1

    log = result.stdout
    conversion_window(printed_value(log, "first_valid"), printed_value(log, "second_valid"), PERIOD)
    code = printed_value(log, "code")
    if abs(code - CODE) > 8:
        raise ValueError(f"the conversion gave code {code:g} for an input at {CODE}.5, so its power is not a working figure")
    analog = delivered_mw(vdd, printed_value(log, "analog_amps"), "analog supply")
    reference = delivered_mw(vref, printed_value(log, "reference_amps"), "reference")
    controller = delivered_mw(vdd, printed_value(log, "logic_amps"), "controller supply")

    print(f"analog_mw = {analog:.4f}")
    print(f"reference_mw = {reference:.4f}")
    print(f"controller_mw = {controller:.4f}")
    print(f"power_mw = {analog + reference + controller:.4f}")
    print(f"code = {code:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
