#!/usr/bin/env python3
"""Stock OpenROAD flow on sar_ctrl, then one timing session per corner on the routed, extracted layout."""

import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim import ctrl  # noqa: E402

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True, **options)
    if done.returncode != 0:
        tail = pathlib.Path(log).read_text()[-3000:]
        sys.stderr.write(tail)
        sys.exit(f"ctrl_flow: {command[0]} exited with {done.returncode}, see {log}")
    return pathlib.Path(log).read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        sys.exit("ctrl_flow: FLOW_HOME and PDK_ROOT must be set")

    # the flow is run afresh every time, so no figure comes from an older layout
    work = ROOT / "build" / "ctrl" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={work}", "finish"], work / "flow.log", cwd=work)

    results = work / "results" / "sky130hd" / "sar_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "sar_ctrl" / "base"
    for needed in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log"):
        if not needed.is_file():
            sys.exit(f"ctrl_flow: the flow left no {needed}")

    by_corner = {}
    for corner, liberty in LIBERTY.items():
        environment = dict(os.environ,
                           CTRL_ODB=str(results / "6_final.odb"),
                           CTRL_SPEF=str(results / "6_final.spef"),
                           CTRL_SDC=str(ROOT / "flow" / "constraint.sdc"),
                           CTRL_LIB=f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{liberty}",
                           CTRL_CORNER=corner)
        text = run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")],
                   work / f"sta_{corner}.log", cwd=work, env=environment)
        try:
            by_corner[corner] = ctrl.sta_slacks(text)
        except ctrl.LogError as error:
            sys.exit(f"ctrl_flow: {corner}: {error}")
        print(f"{corner}: setup {by_corner[corner]['setup']:.3f} ns, hold {by_corner[corner]['hold']:.3f} ns")

    try:
        worst = ctrl.worst_slacks(by_corner)
        violations = ctrl.route_violations((logs / "5_2_route.log").read_text())
    except ctrl.LogError as error:
        sys.exit(f"ctrl_flow: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_drc = {violations}")


if __name__ == "__main__":
    main()
