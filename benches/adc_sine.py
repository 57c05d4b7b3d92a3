#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim import codes, conversion  # noqa: E402
from sustrim.memory import wait_for_memory  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
CYCLES_PER_SAMPLE = 7 / 16
PARTS = 4
PER_PART = 4
# each part's ngspice holds about 2 GB, and sign-off runs other benches beside this one, so two at a time
AT_ONCE = 2
PART_GB = 3.0
PAUSE_S = 10.0

# the first conversion of each part follows reset at once, so each part converts one more and drops it
DECK = """adc_sine part {part}: conversions {first} to {last} of a near-nyquist sine at full rate
.include {header}
.include {netlist}
.include {sc_hd}
{levels}
.include {folder}/sar_ctrl_cosim.spice
.include {root}/benches/converter.inc
.include {root}/benches/converter_cosim.inc

* calibration skipped to save simulation time; cmp_cal and adc_levels hold the calibrated comparators
vcal cal_en 0 0
vtest2 test2 0 0
vtest1 test1 0 0
vtest0 test0 0 0

* 7/16 of the sample rate, so that sixteen conversions fall on sixteen evenly spaced phases; -0.5 dbfs.
* each part starts the sine 270 degrees on per part, the phase that four conversions advance it, less one
* conversion's 157.5 degrees for the dropped one
.param frequency = {{7/(16*14*period)}}
.param amplitude = {{vref*10**(-0.5/20)}}
vinp ainp_source 0 sin({{vref/2}} {{amplitude/2}} {{frequency}} 0 0 {phase})
vinn ainn_source 0 sin({{vref/2}} {{-amplitude/2}} {{frequency}} 0 0 {phase})

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 1n {stop}
wrdata sine.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage time
.endc

.end
"""


def level_includes(netlist):
    """The SPICE levels above the leaf cells, except those that the netlist already holds as a drawn cell."""
    text = netlist.read_text().lower()
    lines = [f".include {ROOT}/spice/adc_core.spice"]
    for name in ("cmp_pair", "comparator"):
        if f".subckt {name} " not in text:
            lines.append(f".include {ROOT}/spice/{name}.spice")
    return "\n".join(lines)


def write_parts(folder):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cosim = (ROOT / "spice/sar_ctrl_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sar_ctrl_cosim.spice").write_text(cosim)
    period = 35.714e-9
    for part in range(PARTS):
        first = part * PER_PART
        phase = 10 + 270 * part - 157.5
        # the last dvalid pulse rises about 0.1 us after the last conversion's 14 clocks and lasts one clock
        stop = 0.1e-6 + (PER_PART + 1) * 14 * period + 0.15e-6
        part_folder = folder / f"part{part}"
        part_folder.mkdir(exist_ok=True)
        deck = DECK.format(part=part, first=first, last=first + PER_PART - 1, header=os.environ["SIGNOFF_HEADER"],
                           netlist=netlist, sc_hd=STANDARD_CELLS, levels=level_includes(netlist), folder=folder,
                           root=ROOT, phase=f"{phase:g}", stop=f"{stop:.4g}")
        (part_folder / "adc_sine.sp").write_text(deck)


def run_parts(folder):
    """Runs the parts AT_ONCE at a time, one ngspice each, and fails if any of them failed."""
    waiting = list(range(PARTS))
    running, failed, pauses = [], [], 0
    while waiting or running:
        while waiting and len(running) < AT_ONCE:
            pauses += wait_for_memory(PART_GB, pause=PAUSE_S)
            part_folder = folder / f"part{waiting.pop(0)}"
            log = open(part_folder / "adc_sine.log", "w")
            running.append((part_folder, log, subprocess.Popen(["ngspice", "-b", "adc_sine.sp"], cwd=part_folder,
                                                               stdout=log, stderr=subprocess.STDOUT)))
        part_folder, log, process = running.pop(0)
        process.wait()
        log.close()
        text = (part_folder / "adc_sine.log").read_text()
        if process.returncode != 0 or "error" in text.lower():
            failed.append(part_folder.name)
    if failed:
        raise SystemExit(f"ngspice failed in {', '.join(sorted(failed))}; see adc_sine.log there")
    return pauses * PAUSE_S


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    write_parts(folder)
    waited = run_parts(folder)

    samples = []
    for part in range(PARTS):
        found = conversion.words(Waves.read(folder / f"part{part}" / "sine.txt"), "v(dvalid)", BITS, half)
        if len(found) < PER_PART + 1:
            raise SystemExit(f"part {part} gave {len(found)} codes, {PER_PART + 1} wanted")
        samples += found[1:PER_PART + 1]

    amplitude, _, offset, residuals = codes.fit_sine(samples, CYCLES_PER_SAMPLE)
    print(f"amplitude_lsb = {amplitude:.2f}")
    print(f"offset_code = {offset:.2f}")

    # untrimmed converter offset with cal_en low; code = floor(x) puts a centred sine's mean at 511.5
    print(f"offset_lsb = {offset - 511.5:.2f}")
    print(f"error_lsb = {max(abs(residual) for residual in residuals):.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    # largest resident size of any one ngspice run, which linux gives in kilobytes
    print(f"memory_mb = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024:.0f}")
    print(f"memory_wait_s = {waited:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
