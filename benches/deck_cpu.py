#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim.runlog import analysis_seconds, peak_megabytes, solver_counts  # noqa: E402


def print_cpu(folder=None):
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    print(f"cpu_s = {analysis_seconds((folder / 'run.log').read_text()):.1f}")


def print_profile(folder=None):
    """Peak memory and solver counts of a deck that ends with 'rusage all'."""
    log = (Path(folder or os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    print(f"memory_mb = {peak_megabytes(log):.0f}")
    for name, count in solver_counts(log).items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    print_cpu()
