"""Free memory before a bench starts a large simulation of its own."""

import time
from pathlib import Path


def available_gb(meminfo=Path("/proc/meminfo")):
    for line in Path(meminfo).read_text().splitlines():
        if line.startswith("MemAvailable:"):
            words = line.split()
            if len(words) != 3 or words[2] != "kB":
                raise ValueError(f"unexpected line in {meminfo}: {line!r}")
            return int(words[1]) / 1024**2
    raise ValueError(f"{meminfo} gives no MemAvailable")


def wait_for_memory(gigabytes, checks=90, pause=10.0, meminfo=Path("/proc/meminfo"), sleep=time.sleep):
    """Waits until the machine has the memory free, checking at most `checks` times, and returns the number
    of pauses taken. After the last check the simulation starts anyway, and may then be stopped for memory."""
    for pauses in range(checks):
        if available_gb(meminfo) >= gigabytes:
            return pauses
        sleep(pause)
    return checks
