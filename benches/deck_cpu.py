#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim.runlog import analysis_seconds  # noqa: E402


def print_cpu(folder=None):
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    print(f"cpu_s = {analysis_seconds((folder / 'run.log').read_text()):.1f}")


if __name__ == "__main__":
    print_cpu()
