#!/usr/bin/env python3
"""Makes the datasheet's curves (doc/img) and its generated fragments (doc/datasheet_results.rst and
doc/datasheet_pending.rst) from the folder of a whole sign-off run, build/signoff/sar_adc."""

import argparse
import io
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sustrim import datasheet as sheet  # noqa: E402
from sustrim import model  # noqa: E402

CONFIG = "signoff/sar_adc.toml"
PENDING = ROOT / "signoff/pending"
IMAGES = ROOT / "doc/img"
RESULTS = ROOT / "doc/datasheet_results.rst"
PENDING_LIST = ROOT / "doc/datasheet_pending.rst"
MODEL_BENCH = "model"
BENCH_NOTE = "written by benches/model.py"
LOGIC = {"ctrl_sim": "RTL in Icarus", "ctrl_flow": "routed gates, OpenROAD"}
# the input switches close at f10 and the top plates open at r13
TRACK_CLOCKS = 2.5
TOP_SWITCH_ROW = "top_switch_r"

SEED = 1
POINTS = 4096
CYCLES = 2029
AMPLITUDE_DBFS = -0.5
AMPLITUDES = [float(level) for level in np.arange(-40.0, 0.5, 2.0)] + [AMPLITUDE_DBFS]
FREQUENCY_CYCLES = [3, 11, 41, 129, 257, 513, 769, 1025, 1281, 1537, 1793, 2029, 2047]
RAMP_POINTS = 1 << 20
RAMP_OVERRANGE = 1.01

WIDTH, HEIGHT, DPI = 8.0, 5.0, 100


# run folder

def read(path):
    if not path.is_file():
        raise SystemExit(f"datasheet: {path} is missing")
    return path.read_text()


def load_config():
    data = tomllib.loads(read(ROOT / CONFIG))
    merged = {"corner": [], "spec": []}
    for include in data.get("include", []):
        part = tomllib.loads(read(ROOT / include))
        for key in merged:
            merged[key] += part.get(key, [])
    for key in merged:
        merged[key] += data.get(key, [])
    if not merged["corner"] or not merged["spec"]:
        raise SystemExit(f"datasheet: {CONFIG} and its includes hold no corner or no row")
    return {corner["name"]: corner for corner in merged["corner"]}, merged["spec"]


def run_commit(run, given):
    if given:
        return given
    found = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if found.returncode:
        raise SystemExit(f"datasheet: {run} is in no git checkout; name the run's commit with --commit")
    return found.stdout.strip()


def bench_label(spec_folder, bench):
    if bench == MODEL_BENCH:
        return "model"
    folder = spec_folder / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise SystemExit(f"datasheet: {spec_folder / bench} holds no run")
    labels = set()
    for folder in runs:
        cells = sheet.cell_sources(read(folder / "cells.spice"), str(folder / "cells.spice"))
        labels.add(sheet.netlist_label(cells, LOGIC.get(bench)))
    if len(labels) != 1:
        raise SystemExit(f"datasheet: the runs of {bench} simulated different netlists: {sorted(labels)}")
    return labels.pop()


def load_model(spec_folder, corners):
    parameters, figures, notes = {}, {}, set()
    for corner in corners:
        folder = spec_folder / MODEL_BENCH / corner
        parameters[corner], note = sheet.read_parameters(read(folder / "parameters.json"),
                                                         str(folder / "parameters.json"))
        figures[corner], figure_note = sheet.read_model_figures(read(folder / "figures.json"),
                                                                str(folder / "figures.json"))
        sheet.need(figures[corner], ["sndr_db"], str(folder / "figures.json"))
        notes |= {text for text in (note, figure_note) if text}
    return parameters, figures, notes


def sampler_side(spec_folder, corner):
    folder = spec_folder / "sampler" / corner
    figures = sheet.parse_figures(read(folder / "command.log"), str(folder / "command.log"))
    tau_ns, cin_pf = sheet.need(figures, ["tau_max_ns", "cin_open_pf"], str(folder / "command.log"))
    resistors = [line.split() for line in read(folder / "sampler.sp").splitlines() if line.startswith("rin ")]
    if len(resistors) != 1 or len(resistors[0]) != 4 or resistors[0][1:3] != ["in_source", "in"]:
        raise SystemExit(f"datasheet: {folder / 'sampler.sp'} has no single 'rin in_source in R' line")
    try:
        ohms = float(resistors[0][3])
    except ValueError:
        raise SystemExit(f"datasheet: {folder / 'sampler.sp'} gives the input source as {resistors[0][3]!r}") from None
    return tau_ns * 1e-9, cin_pf * 1e-12, ohms


# results table

def results_table(spec_folder, corners, specs):
    values = sheet.read_values(read(spec_folder / "values.csv"), corners)
    table = sheet.read_table(read(spec_folder / "table.md"))
    abouts = {spec["about"]: spec for spec in specs}
    unknown = sorted(set(table) - set(abouts))
    missing = sorted(set(abouts) - set(table))
    if unknown or missing:
        raise SystemExit(f"datasheet: table.md and {CONFIG} differ: rows only in the run {unknown}, "
                         f"only in the configuration {missing}")
    named = {spec["name"] for spec in specs}
    strays = sorted({value.row for value in values} - named)
    if strays:
        raise SystemExit(f"datasheet: values.csv holds rows that {CONFIG} lacks: {strays}")

    rows = []
    for about, (_, _, status) in table.items():
        spec = abouts[about]
        bench = spec["figure"].split(".")[0]
        if status.startswith("not measured"):
            if any(value.row == spec["name"] for value in values):
                raise SystemExit(f"datasheet: row {spec['name']} is not measured but has values")
            found = {}
        else:
            found = sheet.row_values(values, spec, corners)
        cells = [sheet.corner_figure(found[corner], spec.get("min"), spec.get("max")) if corner in found else ""
                 for corner in corners]
        rows.append([about, sheet.limit_text(spec), spec.get("unit", ""), *cells, bench,
                     bench_label(spec_folder, bench), status])
    return values, rows


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0] or ' '}")
        lines += [f"     - {cell or ' '}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


# curves

def figure(title, footer):
    fig = plt.figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, footer, fontsize=7, color="0.35")
    return fig


# a 64-colour palette keeps each picture at a few tens of kB
def save(fig, name):
    IMAGES.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    picture.save(IMAGES / name, optimize=True)


def plot_spectrum(params, corner, footer):
    rate = params.clock / params.clocks
    codes, figures = model.sine_run(params, np.random.default_rng(SEED), POINTS, CYCLES, AMPLITUDE_DBFS)
    bins, level = sheet.spectrum_dbfs(codes)
    fig = figure(f"Output spectrum, model at {corner}, {AMPLITUDE_DBFS} dBFS at {CYCLES * rate / POINTS / 1e3:.1f} kHz",
                 footer)
    axes = fig.add_axes([0.09, 0.12, 0.88, 0.78])
    axes.plot(bins * rate / POINTS / 1e3, level, linewidth=0.6, color="tab:blue")
    axes.set_xlim(0, rate / 2e3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.grid(alpha=0.3)
    axes.text(0.02, 0.95, f"{POINTS} points, no window\nSNDR {figures['sndr_db']:.2f} dB\n"
              f"SFDR {figures['sfdr_db']:.2f} dB\nENOB {figures['enob']:.2f}", transform=axes.transAxes,
              va="top", fontsize=9, bbox={"facecolor": "white", "edgecolor": "0.7"})
    save(fig, "spectrum.png")
    return figures


def plot_sndr(params, corner, footer):
    rate = params.clock / params.clocks
    by_amplitude = [model.sine_run(params, np.random.default_rng(SEED), POINTS, CYCLES, level)[1]["sndr_db"]
                    for level in AMPLITUDES]
    fig = figure(f"SNDR against input amplitude, model at {corner}, {CYCLES * rate / POINTS / 1e3:.1f} kHz", footer)
    axes = fig.add_axes([0.09, 0.12, 0.88, 0.78])
    order = np.argsort(AMPLITUDES)
    axes.plot(np.array(AMPLITUDES)[order], np.array(by_amplitude)[order], marker="o", markersize=3)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(alpha=0.3)
    save(fig, "sndr_amplitude.png")

    by_frequency = [model.sine_run(params, np.random.default_rng(SEED), POINTS, cycles, AMPLITUDE_DBFS)[1]["sndr_db"]
                    for cycles in FREQUENCY_CYCLES]
    fig = figure(f"SNDR against input frequency, model at {corner}, {AMPLITUDE_DBFS} dBFS", footer)
    axes = fig.add_axes([0.09, 0.12, 0.88, 0.78])
    axes.plot(np.array(FREQUENCY_CYCLES) * rate / POINTS / 1e3, by_frequency, marker="o", markersize=3)
    axes.set_xlim(0, rate / 2e3)
    axes.set_ylim(np.floor(min(by_frequency)) - 5, np.ceil(max(by_frequency)) + 1)
    axes.set_xlabel("input frequency (kHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(alpha=0.3)
    save(fig, "sndr_frequency.png")


def plot_linearity(params, corner, footer):
    rate = params.clock / params.clocks
    span = RAMP_OVERRANGE * params.vref
    inputs = np.linspace(-span, span, RAMP_POINTS)
    slope = 2 * span * rate / RAMP_POINTS
    codes = model.convert(inputs, params, np.random.default_rng(SEED), slope)["codes"]
    density = model.code_density(codes, "ramp")
    fig = figure(f"DNL and INL, model at {corner}, code density of a {RAMP_POINTS}-point ramp", footer)
    for index, (name, key) in enumerate((("DNL (LSB)", "dnl"), ("INL (LSB)", "inl"))):
        axes = fig.add_axes([0.1, 0.56 - 0.44 * index, 0.87, 0.34])
        axes.plot(density["codes"], density[key], linewidth=0.6)
        axes.set_ylabel(name)
        axes.set_xlim(0, model.CODES - 1)
        axes.grid(alpha=0.3)
        axes.text(0.99, 0.92, f"largest |{key.upper()}| {np.abs(density[key]).max():.3f}", transform=axes.transAxes,
                  ha="right", va="top", fontsize=9)
    axes.set_xlabel("code")
    save(fig, "linearity.png")
    return float(np.abs(density["dnl"]).max()), float(np.abs(density["inl"]).max())


def plot_offsets(values, corners, specs, footer):
    limit = next(spec for spec in specs if spec["name"] == "cal_offset")["max"]
    fig = figure("Comparator offset before and after the start-up calibration, worst state of each seed", footer)
    axes = fig.add_axes([0.09, 0.14, 0.88, 0.76])
    samples = max(spec["samples"] for spec in specs if spec["name"] in ("cal_offset", "offset_before"))
    highest = limit
    for row, label, style in (("offset_before", "before trim", {"marker": "o", "facecolors": "none",
                                                                  "edgecolors": "tab:orange"}),
                              ("cal_offset", "after calibration", {"marker": "s", "color": "tab:blue"})):
        points = []
        for value in values:
            if value.row != row:
                continue
            seed = int(value.where.split()[-1])
            points.append((corners.index(value.corner) * (samples + 2) + seed, value.value))
        if not points:
            raise SystemExit(f"datasheet: values.csv has no {row} row")
        axes.scatter(*zip(*points), label=label, s=22, **style)
        highest = max(highest, *(offset for _, offset in points))
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit after calibration, {limit} mV")
    axes.set_xticks([index * (samples + 2) + (samples + 1) / 2 for index in range(len(corners))], corners)
    axes.set_xlabel(f"corner, seeds 1 to {samples}")
    axes.set_ylabel("offset (mV)")
    axes.set_ylim(0, 1.3 * highest)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8, loc="upper right")
    save(fig, "offsets.png")


def plot_decision(parameters, corners, footer):
    fig = figure("Decision time against overdrive at the comparator input, model bench characterisation", footer)
    states = (("a_mod", "A, moderate"), ("b_mod", "B, moderate"), ("a_ln", "A, low-noise"))
    for index, (state, title) in enumerate(states):
        axes = fig.add_axes([0.08 + index * 0.31, 0.14, 0.27, 0.72])
        for corner in corners:
            table = np.array(getattr(parameters[corner], state).decision, dtype=float)
            order = np.argsort(np.abs(table[:, 0]))
            axes.plot(np.abs(table[order, 0]) * 1e3, table[order, 1] * 1e9, marker="o", markersize=3, label=corner)
        axes.set_xscale("log")
        axes.set_title(title, fontsize=10)
        axes.set_xlabel("overdrive (mV)")
        if index == 0:
            axes.set_ylabel("decision time (ns)")
        axes.set_ylim(0, None)
        axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, "decision_time.png")


# fragments

def substitution(name, text):
    return f".. |{name}| replace:: {text}\n"


def write_results(run_text, rows, corners, numbers):
    header = ["Row", "Limit", "Unit", *corners, "Bench", "Netlist", "Status"]
    text = f".. generated by scripts/datasheet.py from {run_text}; remake it with make datasheet\n\n"
    text += "".join(substitution(name, value) for name, value in numbers.items()) + "\n"
    text += list_table(f"Results of {run_text}", header, rows, [30, 8, 5] + [7] * len(corners) + [9, 12, 8])
    RESULTS.write_text(text)


def pending_rows(specs):
    names = {f"sar_adc:spec:{spec['name']}": spec["about"] for spec in specs}
    rows = []
    for key, reason in sheet.read_pending(read(PENDING)):
        if ":" in key and key not in names:
            raise SystemExit(f"datasheet: signoff/pending names {key}, which is no row of {CONFIG}")
        rows.append([f"row: {names[key]}" if ":" in key else f"part: {key}", reason])
    return rows


def write_pending(rows):
    text = ".. generated by scripts/datasheet.py from signoff/pending; remake it with make datasheet\n\n"
    text += list_table("Rows and parts not met or not built", ["Item", "Reason"], rows, [35, 65])
    PENDING_LIST.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a checkout's build/signoff/sar_adc after a whole signoff run")
    parser.add_argument("--commit", help="the run's commit, when its folder is in no git checkout")
    args = parser.parse_args()

    # every input is read and checked before anything is written
    spec_folder = args.run / "spec"
    commit = run_commit(args.run, args.commit)
    run_text = f"signoff run {CONFIG} on commit {commit}"
    settings, specs = load_config()
    corners = list(settings)
    values, rows = results_table(spec_folder, corners, specs)
    pending = pending_rows(specs)
    parameters, model_figures, notes = load_model(spec_folder, corners)
    power_log = spec_folder / "adc_power/tt/command.log"
    power = dict(zip(["total", "analog", "reference", "controller", "drive"],
                     sheet.need(sheet.parse_figures(read(power_log), str(power_log)),
                                ["power_mw", "analog_mw", "reference_mw", "controller_mw", "decision_drive_mw"],
                                str(power_log))))
    samplers = {corner: sampler_side(spec_folder, corner) for corner in corners}
    bench_sources = {ohms for _, _, ohms in samplers.values()}
    if len(bench_sources) != 1:
        raise SystemExit(f"datasheet: the sampler runs drive the input through different sources {bench_sources}")

    # worst model corner
    sndr = {corner: model_figures[corner]["sndr_db"] for corner in corners}
    for value in values:
        if value.row == "sndr" and abs(value.value - sndr[value.corner]) > 0.01:
            raise SystemExit(f"datasheet: values.csv gives SNDR {value.value} at {value.where}, figures.json "
                             f"{sndr[value.corner]}")
    worst = sheet.worst_corner(sndr)
    params = parameters[worst]
    # the bench's own notes name the worst draw at each corner and stay in the files; other notes (a stand-in
    # run's) are shown wherever its numbers are used
    strays = sorted(note for note in notes if not note.startswith(BENCH_NOTE))
    model_source = "; ".join([f"the model bench of {run_text}", *strays])

    # curves
    model_footer = f"Model at {worst}, seed {SEED}; parameters: {model_source}"
    run_footer = f"{run_text}; schematic with the extracted comparator pair"
    spectrum = plot_spectrum(params, worst, model_footer)
    plot_sndr(params, worst, model_footer)
    dnl, inl = plot_linearity(params, worst, model_footer)
    plot_offsets(values, corners, specs, run_footer)
    plot_decision(parameters, corners, f"Parameters: {model_source}")

    # power and figure of merit
    rate = params.clock / params.clocks
    bits = sheet.enob(sndr[worst])
    fom = sheet.walden(power["total"] * 1e-3, bits, rate)
    numbers = {"run": f"``{run_text}``", "model_source": model_source, "worst_corner": worst,
               "sndr_worst": f"{sndr[worst]:.2f} dB", "enob_worst": f"{bits:.2f}",
               "rate": f"{rate / 1e6:.3g} MS/s", "fom": f"{fom * 1e15:.0f} fJ per conversion step",
               "seed": str(SEED), "sndr_plot": f"{spectrum['sndr_db']:.2f} dB",
               "sfdr_plot": f"{spectrum['sfdr_db']:.2f} dB",
               "dnl_max": f"{dnl:.3f} LSB", "inl_max": f"{inl:.3f} LSB", "ramp_points": str(RAMP_POINTS)}
    numbers.update({f"power_{name}": f"{value:.4f} mW" for name, value in power.items()})
    numbers["vref_current"] = f"{power['reference'] / settings['tt']['params']['vref'] * 1e3:.1f} µA"
    numbers["vdd_current"] = f"{power['analog'] / settings['tt']['vdd'] * 1e3:.1f} µA"

    # tracking and the largest source
    track = TRACK_CLOCKS / params.clock
    numbers["track"] = f"{track * 1e9:.1f} ns"
    numbers["tau_allowed"] = f"{sheet.settling_tau(track) * 1e9:.2f} ns"
    numbers["bench_source"] = f"{bench_sources.pop():g} Ω"
    sources = {}
    for corner, (tau, cin, bench_ohms) in samplers.items():
        sampled = max(parameters[corner].array_p.nets.sum(), parameters[corner].array_n.nets.sum())
        top = [value.value * 1e3 for value in values if value.row == TOP_SWITCH_ROW and value.corner == corner]
        if not top:
            raise SystemExit(f"datasheet: values.csv holds no {TOP_SWITCH_ROW} at {corner}")
        sources[corner] = sheet.largest_source(tau, bench_ohms, sampled + cin, TRACK_CLOCKS / parameters[corner].clock,
                                               top_ohms=max(top), sampled_f=sampled)
        numbers[f"rtop_{corner}"] = f"{max(top) / 1e3:.3f}"
        numbers[f"ttop_{corner}"] = f"{max(top) * sampled * 1e9:.2f}"
        numbers[f"cin_{corner}"] = f"{cin * 1e12:.3f}"
        numbers[f"cs_{corner}"] = f"{sampled * 1e12:.3f}"
        numbers[f"tau_{corner}"] = f"{tau * 1e9:.3f}"
        numbers[f"rmax_{corner}"] = f"{sources[corner] / 1e3:.2f}"
    least = sheet.worst_corner(sources)
    numbers["rmax"] = f"{sources[least] / 1e3:.2f} kΩ"
    numbers["rmax_corner"] = least

    write_results(run_text, rows, corners, numbers)
    write_pending(pending)
    print(f"datasheet: {run_text}, worst model corner {worst} ({sndr[worst]:.2f} dB), "
          f"FOM {fom * 1e15:.0f} fJ, largest source {sources[least]:.0f} Ohm at {least}")
    for name in ("spectrum", "sndr_amplitude", "sndr_frequency", "linearity", "offsets", "decision_time"):
        print(f"datasheet: wrote doc/img/{name}.png ({(IMAGES / f'{name}.png').stat().st_size // 1024} kB)")
    print(f"datasheet: wrote {RESULTS.relative_to(ROOT)} and {PENDING_LIST.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"datasheet: {error}")
