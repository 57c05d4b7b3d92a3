import collections
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_array_is_the_generated_one():
    generated = subprocess.run([sys.executable, str(ROOT / "scripts/gen_cdac.py")], capture_output=True, text=True, check=True).stdout
    assert generated == (ROOT / "spice/cdac_array.spice").read_text()


def test_units_per_net():
    text = (ROOT / "spice/cdac_array.spice").read_text()
    units = collections.Counter(re.findall(r"(?m)^xc\d+ top (bot\d+) sky130_fd_pr__cap_mim_m3_1 ", text))
    steps = [228, 136, 68, 34, 18, 13, 7, 4, 2, 1]
    wanted = {f"bot{2 * k}": size for k, size in enumerate(steps)} | {f"bot{2 * k + 1}": size for k, size in enumerate(steps)}
    wanted |= {"bot20": 1, "bot21": 1}
    assert dict(units) == wanted
    assert sum(units.values()) == 1024
    assert len(set(re.findall(r"(?m)^(xc\d+) ", text))) == 1024


def test_redundancy_of_the_steps():
    steps = [228, 136, 68, 34, 18, 13, 7, 4, 2, 1]
    assert sum(steps) == 511
    redundancy = [sum(steps[k + 1:]) + 1 - steps[k] for k in range(len(steps))]
    assert redundancy == [56, 12, 12, 12, 10, 2, 1, 0, 0, 0]
