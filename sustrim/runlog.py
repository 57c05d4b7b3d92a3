"""Figures that ngspice writes into its own log."""

import re

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def analysis_seconds(log):
    """CPU seconds of the analyses, from the last `rusage time` report of the log.

    ngspice times its analyses with the process's own CPU clock, so the figure leaves out the netlist's
    loading but not the solver's work.
    """
    found = ANALYSIS_TIME.findall(log)
    if not found:
        raise ValueError("the log holds no 'Total analysis time' line: the deck must end with 'rusage time'")
    seconds = float(found[-1])
    if not seconds >= 0:
        raise ValueError(f"analysis time {found[-1]!r} is not a non-negative number")
    return seconds


PEAK_SIZE = re.compile(r"^Maximum ngspice program size = +([0-9.eE+-]+) MB\.\s*$", re.MULTILINE)
COUNTS = {
    "timepoints": re.compile(r"^Transient timepoints = (\d+)\s*$", re.MULTILINE),
    "iterations": re.compile(r"^Transient iterations = (\d+)\s*$", re.MULTILINE),
    "equations": re.compile(r"^Circuit Equations = (\d+)\s*$", re.MULTILINE),
}


def peak_megabytes(log):
    """Largest size of the ngspice process, from the last `rusage all` (or `rusage space`) report."""
    found = PEAK_SIZE.findall(log)
    if not found:
        raise ValueError("the log holds no 'Maximum ngspice program size' line: the deck must end with 'rusage all'")
    size = float(found[-1])
    if not size > 0:
        raise ValueError(f"program size {found[-1]!r} is not a positive number")
    return size


def solver_counts(log):
    """Time points, Newton iterations and circuit equations of the transient, from `rusage all`."""
    counts = {}
    for name, pattern in COUNTS.items():
        found = pattern.findall(log)
        if not found:
            raise ValueError(f"the log gives no {name}: the deck must end with 'rusage all'")
        counts[name] = int(found[-1])
    return counts
