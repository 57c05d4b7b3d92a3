import collections
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SWITCHES = ROOT / "spice/bottom_switches.spice"


def test_committed_switches_are_the_generated_ones():
    generated = subprocess.run([sys.executable, str(ROOT / "scripts/gen_switches.py")], capture_output=True, text=True,
                               check=True).stdout
    assert generated == SWITCHES.read_text()


def test_every_net_has_one_switch_of_its_own_size():
    array = (ROOT / "spice/cdac_array.spice").read_text()
    units = collections.Counter(re.findall(r"(?m)^xc\d+ top (bot\d+) ", array))
    switches = re.findall(r"(?m)^xsw(\d+) (bot\d+) in tn\1 tp\1 refen\1 refenb\1 bit\1 VREF VDD VSS dac_switch units=(\d+)$",
                          SWITCHES.read_text())
    assert len(switches) == 22
    assert {net: int(count) for _, net, count in switches} == dict(units)


def test_row_runs_from_the_smallest_net_to_the_largest():
    sizes = [int(count) for count in re.findall(r"(?m)^xsw\d+ .* units=(\d+)$", SWITCHES.read_text())]
    assert sizes == sorted(sizes)
    assert sizes[0] == 1 and sizes[-1] == 228


@pytest.mark.parametrize("line", ["tn", "tp", "refen", "refenb"])
def test_each_line_carries_its_wire_estimate(line):
    text = SWITCHES.read_text()
    ohms = [float(value) for value in re.findall(rf"(?m)^r{line}\d+ \S+ {line}\d+ (\S+)$", text)]
    farads = [float(value) for value in re.findall(rf"(?m)^c{line}\d+ {line}\d+ VSS (\S+)$", text)]
    assert len(ohms) == len(farads) == 22
    assert sum(ohms) == pytest.approx(30.0, rel=1e-3)
    assert sum(farads) == pytest.approx(0.3e-12, rel=1e-3)
    first = re.search(rf"(?m)^r{line}\d+ (\S+) ", text).group(1)
    assert first == line
