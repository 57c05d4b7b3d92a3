#!/usr/bin/env python3
"""Runs each block's short benches at the crossings of the specification's ranges and writes doc/crossings.rst."""

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/extra/crossings.toml"
OUT = ROOT / "build/crossings"
BENCHES = ["tgate_r", "sampler", "bias_start", "bias_loop", "cmp_decide", "cmp_noise", "trim_step", "strongarm_hold"]
CORNERS = {
    "ss_cold_high": "ss, 1.98 V, -20 C, passives high",
    "ff_cold": "ff, 1.98 V, -20 C, passives low",
    "ff_hot_low": "ff, 1.62 V, 110 C, passives low",
    "ff_passives_high": "ff, 1.98 V, 110 C, passives high",
    "ss_passives_low": "ss, 1.62 V, -20 C, passives low",
}


def run(cores):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "-j", str(cores), "--out", str(OUT.relative_to(ROOT))]
    (OUT / "commit.txt").write_text(tree())
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "sim.log").write_text(result.stdout + result.stderr)
    return command, result


def tree():
    """The commit that the run simulates, marked when the work tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit("git gives no commit for the crossings document")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with changes in the work tree" if changed else "")


def values():
    table = {}
    with open(OUT / "spec/values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            table.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    return table


def statuses():
    """The status column of signoff's own table, by row description."""
    found = {}
    for line in (OUT / "spec/table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            found[cells[0]] = (cells[1], cells[2], cells[4], cells[7])
    return found


def descriptions():
    """Row name to its description, which is how signoff's table names a row."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    found = {}
    for part in config["include"]:
        for row in tomllib.loads((ROOT / part).read_text()).get("spec", []):
            found[row["name"]] = row.get("about", row["name"])
    return found


def cell(numbers):
    if not numbers:
        return "no figure"
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def document(command, result):
    lines = [
        "Crossings",
        "=========",
        "",
        "The sign-off corners take slow with cold and hot at the low supply and fast with hot at the high supply.",
        "The short benches of each block are also run once, outside CI, at the crossings of the specification's",
        "ranges that those corners leave out. The table below is written by ``make crossings``",
        "(scripts/crossings.py) with the command below, from the schematics of the bias and switch cells and",
        "the extraction of the drawn comparator pair. The converter's own benches (cmp_cal, adc_levels,",
        "adc_sine, adc_power) are not run at the crossings.",
        "",
        f"The run simulated the tree of commit {(OUT / 'commit.txt').read_text().strip()}.",
        "",
        "::",
        "",
        "   " + " ".join(command),
        "",
    ]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Process, supply, temperature"]
    for name, text in CORNERS.items():
        lines += [f"   * - {name}", f"     - {text}"]
    lines.append("")

    table = values()
    status = statuses()
    about = descriptions()
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    lines += [f"     - {name}" for name in CORNERS]
    lines += ["     - Limit", "     - Status from signoff"]
    for row, by_corner in sorted(table.items()):
        lines.append(f"   * - {row}")
        lines += [f"     - {cell(by_corner.get(name, []))}" for name in CORNERS]
        limit, _worst, _where, state = status.get(about.get(row), ("", "", "", "not in signoff's table"))
        lines += [f"     - {limit}", f"     - {state}"]
    lines.append("")
    lines.append("Whole status table of the run, as signoff printed it:")
    lines.append("")
    lines.append("::")
    lines.append("")
    lines += ["   " + line for line in (OUT / "spec/table.md").read_text().splitlines()]
    lines.append("")
    if result.returncode != 0:
        lines += ["The run ended with exit code {}; its last lines:".format(result.returncode), "", "::", ""]
        lines += ["   " + line for line in (result.stdout + result.stderr).splitlines()[-20:]]
        lines.append("")
    return "\n".join(lines)


def main():
    cores = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    OUT.mkdir(parents=True, exist_ok=True)
    command, result = run(cores)
    if not (OUT / "spec/values.csv").exists():
        sys.exit(f"signoff sim wrote no values; see {OUT / 'sim.log'}")
    (ROOT / "doc/crossings.rst").write_text(document(command, result))
    print(result.stdout[-3000:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
