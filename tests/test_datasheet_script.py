import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet.py"
OUTPUTS = [ROOT / "doc" / "datasheet_results.rst", ROOT / "doc" / "datasheet_pending.rst"]

VALUES = "row,where,value,unit,netlist\ncal_offset,tt sample 1,0.6294,mV,schematic\n"
TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
         "| a row of another configuration | at most 1 | 0.5 | mV | tt | 0.5 | 0.5 | met on the schematic |\n")


def run(folder):
    before = [path.stat().st_mtime_ns if path.exists() else None for path in OUTPUTS]
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--commit", "0000000"],
                            capture_output=True, text=True, cwd=ROOT)
    assert [path.stat().st_mtime_ns if path.exists() else None for path in OUTPUTS] == before
    return result


@pytest.mark.parametrize("values, table, message", [
    (None, TABLE, "values.csv is missing"),
    (VALUES.replace("0.6294", "0.62.94"), TABLE, "values.csv, line 2"),
    (VALUES.replace("tt sample", "nokit sample"), TABLE, "names no corner"),
    (VALUES, TABLE.replace("| Status |", "|"), "table.md does not start"),
    (VALUES, TABLE, "table.md and signoff/sar_adc.toml differ"),
])
def test_a_broken_run_fails_before_writing(tmp_path, values, table, message):
    spec = tmp_path / "spec"
    spec.mkdir()
    if values is not None:
        (spec / "values.csv").write_text(values)
    (spec / "table.md").write_text(table)
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
