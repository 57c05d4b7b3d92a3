"""Figures of the controller's Icarus bench and of its OpenROAD flow, read from their logs."""

import math
import re

BENCH_CASES = (
    "reset",
    "skip_cal_sweep",
    "cal_sweep",
    "race_errors",
    "late_b_first",
    "null_sweep",
    "null_sweep_early_error",
    "test_states",
    "reset_midway",
)


class LogError(ValueError):
    """A log lacks a figure, repeats one or holds one that is not a number."""


def _single(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise LogError(f"no {what} in the log")
    if len(found) > 1:
        raise LogError(f"{what} appears {len(found)} times in the log")
    return found[0]


def bench_counts(text, cases=BENCH_CASES):
    """Failures and unknown outputs of the Icarus bench; every case must have reported, and add up."""
    failures = int(_single(r"^failures = (\d+)\s*$", text, "failure count"))
    unknown = int(_single(r"^unknown_outputs = (\d+)\s*$", text, "unknown-output count"))
    total = 0
    for name in cases:
        count = _single(rf"^case {re.escape(name)}: .*, (\d+) failures\s*$", text, f"result of case {name}")
        total += int(count)
    if total != failures:
        raise LogError(f"cases report {total} failures in all, the bench {failures}")
    return {"failures": failures, "unknown_outputs": unknown}


def sta_slacks(text):
    """Worst setup and hold slack in ns from one corner's session of flow/sta.tcl."""
    slacks = {}
    for kind in ("setup", "hold"):
        value = _single(rf"^{kind}_slack (\S+)\s*$", text, f"{kind} slack")
        try:
            number = float(value)
        except ValueError as error:
            raise LogError(f"{kind} slack '{value}' is not a number") from error
        if not math.isfinite(number) or abs(number) > 1.0e6:
            raise LogError(f"{kind} slack {value}: nothing is constrained")
        slacks[kind] = number
    return slacks


def worst_slacks(by_corner, corners=("slow", "fast")):
    """The least setup and hold slack over the named corners, each of which must be present."""
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise LogError(f"no timing for corner {', '.join(missing)}")
    return {kind: min(by_corner[corner][kind] for corner in corners) for kind in ("setup", "hold")}


def route_violations(text):
    """Violations left by the detailed router: the count after its last iteration."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise LogError("no violation count in the detailed-route log")
    return int(found[-1])
