#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim.loop import middlebrook, phase_margin, read_table  # noqa: E402

# the amplifier's inverting input is the only gate on this net
SENSE = "sense"

DECK = """vref/r loop gain of the bias generator
.include {header}
.include {netlist}
.include broken.spice

vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rref vref_source vref 10

.subckt output_load in
xdiode in in 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* voltage injection in series with the gate
xvoltage vref vcm_v ia_v ib_v ra_v rb_v vdd 0 x_v y_v bias_broken
vinject_v m_v y_v dc 0 ac 1
vforward_v m_v x_v dc 0
xlv1 ia_v output_load
xlv2 ib_v output_load
xlv3 ra_v output_load
xlv4 rb_v output_load

* current injection at the same point
xcurrent vref vcm_i ia_i ib_i ra_i rb_i vdd 0 x_i y_i bias_broken
vinject_i m_i y_i dc 0
vforward_i m_i x_i dc 0
iinject_i 0 m_i dc 0 ac 1
xli1 ia_i output_load
xli2 ib_i output_load
xli3 ra_i output_load
xli4 rb_i output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1 10g
let tv = -v(y_v)/v(x_v)
let ti = i(vinject_i)/i(vforward_i)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
"""


def broken_bias(netlist):
    """Copy of the bias subcircuit with the amplifier gate on the sense net brought out as x and the net as y."""
    match = re.search(r"^\.subckt\s+bias\s+(.*?)$(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise SystemExit("bias_loop: no bias subcircuit in the netlist")
    ports, body = match.group(1).split(), match.group(2)

    lines, gates = [], 0
    for line in body.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and "fet" in words[5].lower() and words[2].lower() == SENSE:
            words[2] = "loop_x"
            gates += 1
        lines.append(" ".join(words))
    if gates != 1:
        raise SystemExit(f"bias_loop: expected one gate on {SENSE}, found {gates}")
    header = ".subckt bias_broken " + " ".join(ports + ["loop_x", SENSE])
    return "\n".join([header] + lines + [".ends bias_broken", ""])


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (run / "broken.spice").write_text(broken_bias(netlist))
    (run / "loop.sp").write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"]))
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", "-o", "loop.log", "loop.sp"], cwd=run,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    log = (run / "loop.log").read_text(errors="replace") if (run / "loop.log").exists() else ""
    if result.returncode != 0 or "rror" in log:
        sys.exit(f"bias_loop: ngspice failed (exit {result.returncode}), see loop.log")

    table = read_table(run / "loop.dat")
    try:
        frequency = table["frequency"]
        gain = [middlebrook(complex(vr, vi), complex(ir, ii)) for vr, vi, ir, ii in
                zip(table["tv_re"], table["tv_im"], table["ti_re"], table["ti_im"])]
    except KeyError as missing:
        sys.exit(f"bias_loop: loop.dat has no column {missing}")
    margin, crossing = phase_margin(frequency, gain)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_mhz = {crossing / 1e6:.3f}")
    print(f"dc_gain_db = {20 * math.log10(abs(gain[0])):.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
