#!/usr/bin/env python3
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sustrim import codes, conversion, race  # noqa: E402
from sustrim.blocks import top_plate_capacitance  # noqa: E402
from sustrim.calibration import common_level_error  # noqa: E402
from sustrim.capacitors import read_array, read_mim_model  # noqa: E402
from sustrim.decision import printed_value  # noqa: E402
from sustrim.model import Array, Comparator, Parameters, convert  # noqa: E402
from sustrim.netlist import is_flat  # noqa: E402
from sustrim.runlog import analysis_seconds  # noqa: E402
from sustrim.waves import Waves  # noqa: E402

from deck_cpu import print_profile  # noqa: E402
import model as bench  # noqa: E402  the model bench's comparator deck, run here at this run's trim codes

BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
PERIOD = 35.714e-9

# the comparator states as the conversions use them, read from this run's control nets two clock periods
# after the top plates open (the race, comparisons 1 to 5) and eight periods after (A low-noise alone,
# comparisons 6 to 11)
READ_AT = {"a_mod": 2, "b_mod": 2, "a_ln": 8}
WANTED = {"a_mod": dict(mod_a=1, mod_b=1, ln_a=0, ln_b=0), "b_mod": dict(mod_a=1, mod_b=1, ln_a=0, ln_b=0),
          "a_ln": dict(mod_a=0, mod_b=0, ln_a=1, ln_b=0)}

# the transient is noiseless and its inputs are steady at each sampling instant, so the model runs without
# comparator noise, tracking error or metastability. Its decision times only order the race: both
# comparators share one regeneration law, t = T0 + TAU ln(1 V / |v|), so the one further from its threshold
# steers, and a tie goes to A. kT/C noise (40 uV, 0.02 LSB, differential) stays in the model, from a fixed seed.
TAU = 60e-12
T0 = 0.5e-9
DECISION = tuple((level, T0 + TAU * np.log(1 / level)) for level in (1e-6, 1e-4, 1e-2, 1.0))
MODEL_SEED = 11


def main():
    """Prints the figures and returns the CPU seconds of the model's part."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    half = vdd / 2
    waves = Waves.read(folder / "levels.txt")

    start = waves.crossings("v(caldone)", half)
    if not start:
        raise SystemExit("caldone never rose: calibration did not finish")
    samples = [time for time in waves.crossings("v(top)", half, rising=False) if time > start[0]]
    found = conversion.words(waves, "v(dvalid)", BITS, half)
    if len(found) < 5 or len(samples) < 5:
        raise SystemExit(f"{len(found)} codes and {len(samples)} samples after calibration, five of each wanted")

    # each code against the input that its own sampling instant saw
    wanted = [codes.ideal_code(waves.at("v(ainp)", time) - waves.at("v(ainn)", time), vref) for time in samples[:5]]
    got = found[:5]
    errors, offset = codes.level_errors(got, wanted)
    for want, code in zip(wanted, got):
        print(f"code_{want} = {code}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"error_lsb = {max(abs(error) for error in errors):.3f}")

    # a lead inside the arbiter's designed window counts as a tie
    races = conversion.races(waves, "v(xcore.clk_a)", "v(xcore.clk_b)", "v(xcore.done_a)", "v(xcore.done_b)",
                             "v(xcore.winb_raw)", half, tie=race.WINDOW)
    for name, value in conversion.race_figures(races).items():
        print(f"{name} = {value}")
    print(f"b_late_clocks = {conversion.late_b_clocks(waves, 'v(xcore.clk_a)', 'v(xcore.clk_b)', 'v(smp)', half)}")

    # vcm at every opening of the top plates, calibration included, against its level over the last two
    # conversions
    settled_from = samples[3] - 0.5 * PERIOD
    print(f"vcm_error_mv = {1e3 * common_level_error(waves, 'v(xcore.vcm)', 'v(top)', half, 1e-9, settled_from):.3f}")

    # the behavioural model on the same held inputs, with this run's trim codes and the netlist's array
    started = time.process_time()
    held = [waves.at("v(ainp)", moment) - waves.at("v(ainn)", moment) for moment in samples[:5]]
    found = model_codes(folder, waves, samples[:5], held, vdd, vref, float(os.environ["SIGNOFF_TEMP"]))
    for want, code, modelled in zip(wanted, got, found):
        print(f"model_{want} = {modelled}")
    print(f"model_agree_lsb = {max(abs(int(a) - int(b)) for a, b in zip(found, got))}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    model_cpu = children.ru_utime + children.ru_stime + time.process_time() - started
    print(f"model_cpu_s = {model_cpu:.1f}")
    return model_cpu


def run_controls(waves, samples, vdd):
    """Each comparator state's control levels in this run, the same at every sampled conversion."""
    states = {}
    for state, periods in READ_AT.items():
        seen = {tuple((name, round(waves.at(f"v({name})", moment + periods * PERIOD) / vdd))
                      for name in bench.CONTROLS) for moment in samples}
        if len(seen) != 1:
            raise SystemExit(f"{state}: the controls differ between conversions after calibration: {sorted(seen)}")
        states[state] = dict(seen.pop())
        wrong = {name: level for name, level in WANTED[state].items() if states[state][name] != level}
        if wrong:
            raise SystemExit(f"{state}: {periods} periods after sampling the controls are {states[state]}")
    return states


def deck_header(folder):
    """This run's corner header: the lines of its own deck before the cell netlist, written to a file.

    A deck bench's script gets no header file of its own, so the model's comparator deck takes the same
    model files, corner, temperature and supply as the run.
    """
    lines = (folder / "run.sp").read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise SystemExit(f"{folder / 'run.sp'} has no '.include cells.spice' line to end its header")
    path = folder / "model_header.spice"
    path.write_text("\n".join(lines[:lines.index(".include cells.spice")]) + "\n")
    return str(path)


def trim_code(controls, side):
    return sum(controls[f"code_{side}{bit}"] << bit for bit in range(5))


def model_codes(folder, waves, samples, held, vdd, vref, temp):
    """Codes of the behavioural model for the held inputs.

    Thresholds: each state's decision threshold at this run's controls and trim codes, found on the model
    bench's comparator fixture as there (preamplifier balance by Newton steps, then two clocked runs 2 mV
    either side). Array: the netlist's units valued with the corner's MIM model, no mismatch, and a
    top-plate parasitic of the wire estimate plus the pair's largest input capacitance at 1 MHz.
    """
    controls = run_controls(waves, samples, vdd)
    header = deck_header(folder)
    for state, side in (("a_mod", "a"), ("b_mod", "b"), ("a_ln", "a")):
        print(f"trim_code_{state} = {trim_code(controls[state], side)}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    flat = is_flat(netlist)
    # KLU: the deck has no noise analysis, and KLU solves it in less than half the time of the default
    lines = ["option klu"]
    for state, (side, _, clocked) in bench.STATES.items():
        positive, negative = bench.preamp_output(side, flat)
        output = f"v({positive},{negative})"
        lines += bench.clocks(vdd, "") + bench.balance_runs(state, output, controls[state], vdd)
        lines += bench.pair_runs(state, side, clocked, vdd, flat)
    log = bench.run_deck(folder, "model_thresholds", lines, vdd, header=header)

    states, inputs = {}, []
    for state in bench.STATES:
        balance, _ = bench.newton_threshold(log, state)
        threshold = balance + bench.pair_threshold(folder, state)
        print(f"model_threshold_{state}_mv = {threshold * 1e3:.4f}")
        states[state] = Comparator(threshold, 0.0, DECISION)
        inputs.append(top_plate_capacitance(printed_value(log, f"{state}_ac"), bench.AC_FREQUENCY, bench.FIXTURE_CAP))

    array = read_array(netlist)
    unit_cap, _ = read_mim_model(header).unit(*array.unit_size())
    nets = unit_cap * np.array(array.unit_counts(), dtype=float)
    side = Array(nets, array.top_wire + max(inputs))
    # convert uses neither the trim figures nor the tracking table for steady inputs; they are given
    # only because Parameters holds them
    params = Parameters(vref=vref, temp_c=temp, array_p=side, array_n=side, race_window=0.0, decision_budget=1.0,
                        tracking=((0.0, 0.0), (vref, 0.0)), trim_step=1e-3, trim_range=20e-3, **states)
    return convert(np.array(held), params, np.random.default_rng(MODEL_SEED))["codes"]


if __name__ == "__main__":
    model_cpu = main()
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    print(f"deck_cpu_s = {analysis_seconds(log):.1f}")
    print(f"cpu_s = {analysis_seconds(log) + model_cpu:.1f}")
    print_profile()
