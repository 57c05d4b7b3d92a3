#!/usr/bin/env python3
"""Icarus bench of sar_ctrl around the behavioural converter: failures and unknown outputs."""

import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim import ctrl  # noqa: E402

SOURCES = ["rtl/sar_ctrl.sv", "tb/sar_analog.sv", "tb/sar_ctrl_tb.sv"]


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl" / "sim"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "sar_ctrl_tb.vvp"
    log = work / "sar_ctrl_tb.log"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / s) for s in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        sys.exit("ctrl_sim: iverilog failed")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-4000:] + run.stderr)
        sys.exit(f"ctrl_sim: vvp exited with {run.returncode}")

    try:
        counts = ctrl.bench_counts(run.stdout)
    except ctrl.LogError as error:
        sys.exit(f"ctrl_sim: {error} ({log})")

    for line in run.stdout.splitlines():
        if line.startswith(("case ", "fail: ", "model: ", "calibration length")):
            print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"failures = {counts['failures']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")


if __name__ == "__main__":
    main()
