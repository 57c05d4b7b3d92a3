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
