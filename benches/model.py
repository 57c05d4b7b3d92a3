#!/usr/bin/env python3
# The comparator noise is an estimate, because ngspice has no periodic noise analysis: each state's
# preamplifier .noise and its latch, integrated and referred to the input as the noise bench does it.
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from gen_cdac import groups  # noqa: E402
from gen_switches import row  # noqa: E402
from sampler import DECK as SIDE_DECK, pwl, tracking_steps  # noqa: E402
from sustrim.blocks import (decision_budget, decision_table, latch_estimate, latch_parts,  # noqa: E402
                            half_share, linear_threshold, race_centre, race_lead, top_plate_capacitance, tracking_table,
                            trim_figures)
from sustrim.capacitors import read_array, read_mim_model  # noqa: E402
from sustrim.datasheet import parameters_text  # noqa: E402
from sustrim.decision import crossing_after, decision_delay, level_at, printed_value  # noqa: E402
from sustrim.noise import combined, integrate_density, latch_noise, read_spectrum, window_weight  # noqa: E402
from sustrim.netlist import PAIR_CONTROLS, control_sources, inner, is_flat  # noqa: E402
from sustrim.race import done_lead  # noqa: E402
from sustrim.sampler import time_constant  # noqa: E402
from sustrim.model import (NETS, Array, Comparator, Parameters, attenuation, calibration_sweep,  # noqa: E402
                           draw_arrays, lsb, sine_run)
from sustrim.waves import Waves  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIXTURE = ROOT / "benches/comparator_fixture.inc"
FIXTURE_CAP = 5.5e-12
CLOCK = 28e6
GAMMA = 1.5

# comparator runs: one latch clock edge from the operating point. A 10 ps step limit moves the decision
# threshold by 4 uV against 5 ps, where 20 ps moves it by 80 uV, so decisions near the threshold take 10 ps.
# Every operating point of the pair needs gmin stepping in the sign-off's compatibility mode and a DC sweep
# repeats it at every point, so the balance is found by Newton steps on single operating points.
EDGE_AT = 0.3e-9
EDGE = 0.1e-9
FINE_STEP = "10p"
COARSE_STEP = "20p"
TRIM_GUESS = 1.38e-3
NOISE = "dec 40 1k 20g"
AC_FREQUENCY = 1e6

# the latch transients run on a fine step through the integration window, as the noise bench does
LATCH_STEP = 0.2e-3
LATCH_RUN = f"tran 2p {EDGE_AT + 0.8e-9:g} 0 4p"

# the decision threshold lies 1 to 2 mV from the preamplifier's balance. Two runs 2 mV either side of the
# balance, read when the latch output reaches 200 mV, place it: a three-step bisection about that estimate,
# since dropped to save CPU time, moved it by 5 uV at tt and by 15 to 25 uV at ss_cold
PAIR_STEP = 2e-3
PAIR_LIMIT = 200e-3
PAIR_RUN = f"tran 5p {EDGE_AT + 2.7e-9:g} 0 10p"

# later runs end a set time after the slowest DONE of the runs 2 mV from the balance. A decision 30 uV from
# the threshold came 0.25 ns after that DONE at ss_hot, so 0.6 ns covers the least overdrive of 0.1 mV.
# A race run ends 2 ns after DONE and reads the side that the arbiter's mutex grants, which its output latch
# follows: near the window the mutex sat halfway for 1.5 ns at ss_cold, and the latch flipped 0.5 ns after
# it. A trial whose mutex has not settled at the end is left out of the window and counted.
DECIDED = 0.6e-9
RESOLVED = 2e-9
MUTEX_GRANTS = {(0, 1): "a", (1, 0): "b"}

# the least overdrive stays well beyond the threshold's 20 uV uncertainty; below it the model extends the
# table with the regeneration time constant of its first two points
OVERDRIVES = (0.1e-3, 0.3e-3, 3e-3, 30e-3)
FINE_OVERDRIVE = 1e-3

# race: both clocks on one edge, bisected about the input at which both comparators were expected to decide
# together. The arbiter's outcome moves with the time step: against 5 ps, 10 ps moved the lead by 0.06 ps
# and 20 ps by 0.45 ps.
RACE_SEARCH = (1.5e-3, 7)
# within a fraction of a picosecond of the tie the captured side need not follow the lead: at ff_hot, with
# the arbiter's latch started from the operating point, A won with B 0.137 ps ahead and B won 0.209 ps
# behind. Such an overlap is taken, and the model gives B the race only beyond the larger of the two leads.
RACE_OVERLAP = 0.5e-12

CONTROLS = PAIR_CONTROLS

# each comparator state as the conversion uses it, at mid code: A low-noise with B off, and the race
RACE_LEVELS = dict(mod_a=1, mod_b=1, shift_a=1, shift_b=1, code_a4=1, code_b4=1)
STATES = {
    "a_ln": ("a", dict(ln_a=1, code_a4=1, code_b4=1), "a"),
    "a_mod": ("a", RACE_LEVELS, "ab"),
    "b_mod": ("b", RACE_LEVELS, "ab"),
}
TRIMMED = {"a_ln": "ln", "a_mod": "mod"}
# the noise of each mode is simulated on A; B is the same cell in the same mode, so B's moderate state takes
# A's moderate noise, which saves two latch runs on a fine step and one noise analysis
NOISY = ("a_ln", "a_mod")
NOISE_FROM = {"a_ln": "a_ln", "a_mod": "a_mod", "b_mod": "a_mod"}
TARGETS_LSB = {"a_mod": 4, "b_mod": -4, "a_ln": 0}

# one side's switches and array, as the sampler bench runs them, at fewer levels
TRACK_LEVELS = [round(0.2 * step, 2) for step in range(7)]
UNITS = dict(groups())
NEAR, FAR = row()[0][0], row()[-1][0]
TRACKED = {f"u{UNITS[FAR]}": FAR, f"u{UNITS[NEAR]}": NEAR}

# model run
SEEDS = range(1, 9)
NOISE_SEED = 100
CALIBRATION_SEED = 7
CALIBRATION_POINTS = 161
CALIBRATION_REPEATS = 25
# the specification's limit on the calibrated offset, against which the replay counts its residuals
CALIBRATED_LIMIT = 1.2e-3
POINTS = 4096
CYCLES = 2029
AMPLITUDE_DBFS = -0.5
ERROR_LIMIT = 2.0

COMPARATOR_DECK = """model: comparator pair noise, thresholds, decision times, trim step and race
.include {header}
.include {netlist}
.include {sc_hd}
.param source_ohm=1k common_ohm=1meg
.include {fixture}
{initial}

vd sp sn dc 0 ac 1
{controls}
vclk_a clk_a_source 0 pulse(0 {vdd} {edge_at:g} {edge:g} {edge:g} 1u 2u)
vclk_b clk_b_source 0 pulse(0 {vdd} {edge_at:g} {edge:g} {edge:g} 1u 2u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @rsp[noisy] = 0
alter @rsn[noisy] = 0
alter @rcmp[noisy] = 0
alter @rcmn[noisy] = 0
{runs}
.endc
.end
"""



def clocks(vdd, which):
    lines = []
    for side in "ab":
        high = vdd if side in which else 0
        lines.append(f"alter @vclk_{side}[pulse] = [ 0 {high} {EDGE_AT:g} {EDGE:g} {EDGE:g} 1u 2u ]")
    return lines


def levels(state, vdd):
    found = {name: 0 for name in CONTROLS}
    found.update(state)
    return [f"alter v{name} dc = {found[name] * vdd}" for name in CONTROLS]


def code_lines(side, code, vdd):
    return [f"alter vcode_{side}{bit} dc = {((code >> bit) & 1) * vdd}" for bit in range(5)]


def preamp_output(side, flat):
    return [inner("xp", f"x{side}.p{node}", flat) for node in "pn"]


def bisection(name, low, high, steps, analyses, decided):
    """Unrolled lines that bisect the input for the level at which a decision turns to 1, printing each trial."""
    lines = ["setplot const", f"let {name}_low = {low!r}", f"let {name}_high = {high!r}", f"let {name}_mid = 0",
             f"let {name}_decided = 0"]
    lines += [f"let {name}_vd{step} = 0" for step in range(steps)]
    for step in range(steps):
        lines += [f"let {name}_mid = ({name}_low + {name}_high) / 2", f"let {name}_vd{step} = {name}_mid",
                  f"alter vd dc = $&{name}_mid", analyses[step], f"let {name}_decided = {decided}",
                  f"if {name}_decided > 0", f"  let {name}_high = {name}_mid", "else",
                  f"  let {name}_low = {name}_mid", "end", f"print {name}_vd{step}"]
    return lines


def newton(name, output, start, steps, tf_steps):
    """Lines that solve for the input at which a preamplifier's outputs balance. Every step takes an operating
    point, and the first tf_steps also take the gain, which later steps keep, because an operating point of
    the pair costs as much as a transfer function."""
    lines = ["setplot const", f"let {name}_th = {start}", f"let {name}_out = 0", f"let {name}_gain = 0"]
    for step in range(steps):
        lines += [f"alter vd dc = $&{name}_th", "op", f"let {name}_out = {output}"]
        if step < tf_steps:
            lines += [f"tf {output} vd", f"let {name}_gain = transfer_function"]
        lines.append(f"let {name}_th = {name}_th - {name}_out / {name}_gain")
    lines += [f"alter vd dc = $&{name}_th", "op", f"let {name}_out = {output}",
              f"print {name}_th {name}_out {name}_gain"]
    return lines


def balance_runs(state, output, controls, vdd):
    """A state's preamplifier balance by Newton steps, and its input admittance at AC_FREQUENCY there."""
    return levels(controls, vdd) + newton(state, output, 0, 3, 3) + [
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", f"let {state}_ac = -imag(i(vd))", f"print {state}_ac"]


def static_runs(vdd, flat):
    """Balance, input capacitance and noise of every state, and the trim thresholds, with every vector kept,
    since a save list stops tf, ac and noise."""
    lines = []
    for state, (side, controls, _) in STATES.items():
        positive, negative = preamp_output(side, flat)
        output = f"v({positive},{negative})"
        lines += balance_runs(state, output, controls, vdd)
        if state in NOISY:
            lines += [f"noise {output} vd {NOISE}", "setplot previous", f"wrdata {state}_noise.dat onoise_spectrum"]
        if state in TRIMMED:
            for code in (0, 15, 31):
                lines += code_lines("a", code, vdd)
                lines += newton(f"{state}_c{code}", output, f"{state}_th + {(code - 16) * TRIM_GUESS!r}", 2, 1)
            lines += code_lines("a", 16, vdd) + [f"alter vhalf_a dc = {vdd}"]
            lines += newton(f"{state}_half", output, f"{state}_th - {TRIM_GUESS / 2!r}", 2, 1)
            lines += ["alter vhalf_a dc = 0"]
    return lines


def latch_runs(vdd, flat):
    """Each state's latch on its own edge either side of the balance, and two runs of the state as it is
    clocked, either side of the balance, for its decision threshold."""
    lines = [f"save {saved_nodes(flat)}"]
    for state, (side, controls, clocked) in STATES.items():
        latch = [inner("xp", f"x{side}.xlatch.{node}", flat) for node in "pqxy"]
        positive, negative = preamp_output(side, flat)
        lines += levels(controls, vdd) + clocks(vdd, side)
        lines += ["setplot const", f"let {state}_above = {state}_th + {LATCH_STEP!r}",
                  f"let {state}_below = {state}_th - {LATCH_STEP!r}"]
        for which in ("above", "below") if state in NOISY else ():
            lines += [f"alter vd dc = $&{state}_{which}", LATCH_RUN,
                      f"wrdata {state}_latch_{which}.dat v(latch_{side}) v({latch[0]}) v({latch[1]}) "
                      f"v({positive}) v({negative}) i(vpair_ground)"]
        lines += pair_runs(state, side, clocked, vdd, flat)
    return lines


def pair_runs(state, side, clocked, vdd, flat):
    """The state clocked as in use, 2 mV either side of its balance {state}_th, for its decision threshold
    (pair_threshold) and the race probes."""
    x, y = (inner("xp", f"x{side}.xlatch.{node}", flat) for node in "xy")
    lines = clocks(vdd, clocked)
    lines += ["setplot const", f"let {state}_above = {state}_th + {PAIR_STEP!r}",
              f"let {state}_below = {state}_th - {PAIR_STEP!r}"]
    for which in ("above", "below"):
        lines += [f"alter vd dc = $&{state}_{which}", PAIR_RUN, f"let {state}_{which}_latch = v({y}) - v({x})",
                  f"wrdata {state}_pair_{which}.dat {state}_{which}_latch v(latch_a) v(done_a) v(done_b) "
                  "v(winb) v(da) v(db)"]
    return lines


def decision_runs(vdd, flat, thresholds, race, done):
    """Decisions either side of each state's decision threshold as the state is clocked, then the race.

    done is the latest DONE of the runs 2 mV from each state's balance."""
    lines = ["option klu", f"save {saved_nodes(flat)}"]
    runs = {step: f"tran 5p {max(done.values()) + DECIDED:.4g} 0 {step}" for step in (FINE_STEP, COARSE_STEP)}
    for state, (side, controls, clocked) in STATES.items():
        lines += levels(controls, vdd) + clocks(vdd, clocked)
        for index, overdrive in enumerate(OVERDRIVES):
            run = runs[FINE_STEP if overdrive < FINE_OVERDRIVE else COARSE_STEP]
            for sign, label in ((1, "p"), (-1, "n")):
                lines += [f"alter vd dc = {thresholds[state] + sign * overdrive!r}", run,
                          f"wrdata {state}_{label}{index}.dat v(clk_{side}_source) v(latch_{side}) "
                          f"v(done_{side}) v(d{side})"]

    # B is captured when the arbiter's mutex grants B (na high, nb low), which the output latch then follows;
    # beyond A's threshold A speeds up again, so a trial in which A decided 1 counts as a B side trial, which
    # keeps the search below A's threshold
    span, steps = RACE_SEARCH
    lines += levels(RACE_LEVELS, vdd) + clocks(vdd, "ab")
    race_run = f"tran 5p {max(done['a_mod'], done['b_mod']) + RESOLVED:.4g} 0 {FINE_STEP}"
    na, nb = (f"v({inner('xp', f'xrace.{node}', flat)})" for node in ("na", "nb"))
    analyses = [f"{race_run}\nwrdata race{step}.dat v(latch_a) v(done_a) v(done_b) v(winb) v(da) {na} {nb}"
                for step in range(steps)]
    lines += bisection("race", race - span, race + span, steps, analyses,
                       f"{na}[length(time)-1] - {nb}[length(time)-1] + 2 * v(da)[length(time)-1]")
    return lines


def saved_nodes(flat):
    nodes = ["latch_a", "latch_b", "clk_a_source", "clk_b_source", "done_a", "done_b", "da", "db", "winb",
             "vd#branch", "vpair_ground#branch"]
    for side in "ab":
        nodes += [inner("xp", f"x{side}.{path}", flat) for path in ("pp", "pn", "xlatch.p", "xlatch.q", "xlatch.x",
                                                                     "xlatch.y")]
    nodes += [inner("xp", f"xrace.{node}", flat) for node in ("na", "nb")]
    return " ".join(nodes)


def arbiter_holds_a(vdd, flat):
    """Initial conditions that start every transient with the arbiter's latch holding A (winb low), as the
    race_window bench leaves it before each race. Without them the operating point can leave the latch
    halfway, from where a race near a tie took 2.4 ns to settle at ss_cold. An operating point of its own
    (op) ignores them."""
    return f".ic v({inner('xp', 'xrace.qb', flat)})={vdd} v({inner('xp', 'xrace.q', flat)})=0"


def run_deck(run, name, runs, vdd, header=None):
    flat = is_flat(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    text = COMPARATOR_DECK.format(header=header or os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                  initial=arbiter_holds_a(vdd, flat),
                                  sc_hd=STANDARD_CELLS, fixture=FIXTURE, controls=control_sources(CONTROLS), vdd=vdd,
                                  edge_at=EDGE_AT, edge=EDGE, runs="\n".join(runs))
    return run_spice(run, name, text)


def run_spice(run, name, text):
    (run / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cpu_{name}_s = {used:.1f}")
    return result.stdout


def newton_threshold(log, name):
    level, gain, residual = (printed_value(log, f"{name}_{key}") for key in ("th", "gain", "out"))
    if not gain > 0:
        raise ValueError(f"{name}: the preamplifier gain is {gain:g}, not positive")
    if abs(residual / gain) > 1e-6:
        raise ValueError(f"{name}: the threshold search left {residual / gain * 1e6:.2f} uV unbalanced")
    return level, gain


def decision_times(run, state, side, vdd, threshold):
    times, buffer = {}, []
    for index, overdrive in enumerate(OVERDRIVES):
        for sign, label in ((1, "p"), (-1, "n")):
            waves = Waves.read(run / f"{state}_{label}{index}.dat")
            decided = level_at(waves, f"v(d{side})", waves.time[-1], vdd)
            if decided != (sign > 0):
                raise ValueError(f"{state}: {overdrive * 1e3:g} mV {'above' if sign > 0 else 'below'} the "
                                 f"threshold ({threshold * 1e3:.4f} mV) decided {decided}")
            times[sign * overdrive] = decision_delay(waves, f"v(latch_{side})", f"v(done_{side})", vdd)
            source = waves.crossings(f"v(clk_{side}_source)", vdd / 2)
            latch = waves.crossings(f"v(latch_{side})", vdd / 2)
            if not source or not latch:
                raise ValueError(f"{state}: the latch clock did not rise")
            buffer.append(latch[0] - source[0])
    return times, max(buffer)


def comparator_noise(run, state, side, temp, vdd, gain, flat):
    latch = [f"v({inner('xp', f'x{side}.xlatch.{node}', flat)})" for node in "pq"]
    pre = [f"v({inner('xp', f'x{side}.p{node}', flat)})" for node in "pn"]
    parts = {}
    for which in ("above", "below"):
        waves = Waves.read(run / f"{state}_latch_{which}.dat")
        parts[which] = latch_parts(waves, f"v(latch_{side})", *latch, *pre, "i(vpair_ground)", vdd)
    estimate = latch_estimate(parts["above"], parts["below"])
    frequencies, density = read_spectrum(run / f"{state}_noise.dat")
    preamp = integrate_density(frequencies, density, window_weight(estimate["window"])) / gain
    latch_part = latch_noise(temp, GAMMA, estimate["swing"], estimate["gain"], estimate["charge"]) / gain
    return combined(preamp, latch_part), preamp, latch_part, estimate["window"]


def race_trials(run, vdd, flat):
    """(B's least winning lead, A's greatest winning lead, their gap) and the count of unsettled trials."""
    _, steps = RACE_SEARCH
    trials, unsettled = [], 0
    for step in range(steps):
        waves = Waves.read(run / f"race{step}.dat")
        if level_at(waves, "v(da)", waves.time[-1], vdd):
            continue
        try:
            grant = tuple(level_at(waves, f"v({inner('xp', f'xrace.{node}', flat)})", waves.time[-1], vdd)
                          for node in ("na", "nb"))
        except ValueError:
            grant = None
        if grant not in MUTEX_GRANTS:
            unsettled += 1
            continue
        side = MUTEX_GRANTS[grant]
        trials.append((done_lead(waves, "v(latch_a)", "v(done_a)", "v(done_b)", vdd), side))
    return race_lead(trials, RACE_OVERLAP), unsettled


def pair_threshold(run, state):
    runs = []
    for which, sign in (("below", -1), ("above", 1)):
        waves = Waves.read(run / f"{state}_pair_{which}.dat")
        runs.append((sign * PAIR_STEP, waves, f"{state}_{which}_latch"))
    return linear_threshold(*runs, PAIR_LIMIT)


def pair_done(run, state, side, vdd):
    """The later of the two DONE edges of a state's runs 2 mV either side of its balance."""
    edges = []
    for which in ("below", "above"):
        waves = Waves.read(run / f"{state}_pair_{which}.dat")
        edges.append(crossing_after(waves, f"v(done_{side})", vdd / 2, EDGE_AT))
    return max(edges)


def race_probe(run, state, which, vdd):
    """Lead of B's DONE in one of the pair runs of a moderate state, where A decided 0 and B decided 1."""
    waves = Waves.read(run / f"{state}_pair_{which}.dat")
    if level_at(waves, "v(da)", waves.time[-1], vdd) or not level_at(waves, "v(db)", waves.time[-1], vdd):
        raise ValueError(f"{state} {which}: the run lies outside the two thresholds")
    return done_lead(waves, "v(latch_a)", "v(done_a)", "v(done_b)", vdd)


def characterise_comparators(run, vdd, temp, flat):
    log = run_deck(run, "model_static", static_runs(vdd, flat) + latch_runs(vdd, flat), vdd)
    found = {}
    for state, (side, _, _) in STATES.items():
        centre, gain = newton_threshold(log, state)
        if state in NOISY:
            noise, preamp, latch, window = comparator_noise(run, state, side, temp, vdd, gain, flat)
        else:
            source = found[NOISE_FROM[state]]
            noise, preamp, latch, window = (source[key] for key in ("noise", "preamp", "latch", "window"))
        found[state] = dict(balance=centre, gain=gain, threshold=centre + pair_threshold(run, state),
                            noise=noise, preamp=preamp, latch=latch, window=window,
                            plates=top_plate_capacitance(printed_value(log, f"{state}_ac"), AC_FREQUENCY,
                                                         FIXTURE_CAP))
        if state in TRIMMED:
            thresholds = {16: centre}
            for code in (0, 15, 31):
                thresholds[code] = newton_threshold(log, f"{state}_c{code}")[0]
            found[state]["trim"] = trim_figures(thresholds)
            half = newton_threshold(log, f"{state}_half")[0]
            found[state]["half"] = half_share(thresholds[16], thresholds[15], half)

    upper, lower = found["a_mod"]["threshold"], found["b_mod"]["threshold"]
    probes = [(found["a_mod"]["balance"] - PAIR_STEP, race_probe(run, "a_mod", "below", vdd)),
              (found["b_mod"]["balance"] + PAIR_STEP, race_probe(run, "b_mod", "above", vdd))]
    centre = race_centre(probes, upper, lower)

    thresholds = {state: found[state]["threshold"] for state in STATES}
    done = {state: pair_done(run, state, side, vdd) for state, (side, _, _) in STATES.items()}
    log = run_deck(run, "model_decision", decision_runs(vdd, flat, thresholds, centre, done), vdd)
    for state, (side, _, _) in STATES.items():
        times, buffer = decision_times(run, state, side, vdd, found[state]["threshold"])
        found[state].update(times=times, table=decision_table(times), buffer=buffer)
    lead, unsettled = race_trials(run, vdd, flat)
    found["race"] = lead + (centre, unsettled)
    return found


def characterise_tracking(run, vdd):
    points, windows, stop = tracking_steps(TRACK_LEVELS)
    nets = sorted(net for net, _ in groups())
    bits = "\n".join(f"rbit{net} bit{net} {'vdd' if net % 2 else '0'} 1k" for net in nets)
    saved = " ".join(f"v(bot{net})" for net in TRACKED.values())
    # the sampler bench's deck of one side, with smp held high so that the side tracks throughout
    deck = SIDE_DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                            root=ROOT, input_points=pwl(points),
                            smp_points=f"0 {vdd:g}", bits=bits, bottoms=" ".join(f"bot{net}" for net in nets),
                            bit_nets=" ".join(f"bit{net}" for net in nets), saved=saved, stop=f"{stop:g}")
    run_spice(run, "model_tracking", deck)
    waves = Waves.read(run / "sampler.dat")
    taus = {}
    for name, net in TRACKED.items():
        taus[name] = {level: time_constant(waves.time, waves[f"v(bot{net})"], start, end)
                      for level, start, end in windows}
    return taus


def calibrated(comparators, lsb_top):
    """Calibrated thresholds at the top plates from the model's replay of the trim search, each state at its
    target plus its worst residual, the two race states moved apart."""
    steps, found = {}, {}
    for state, mode in TRIMMED.items():
        step, reach = comparators[state]["trim"]
        if not step > 0:
            raise ValueError(f"the {mode} threshold falls as the trim code rises ({step * 1e3:.4f} mV a code), "
                             "which the trim search does not expect")
        steps[mode] = (step, reach, comparators[state]["half"])
        rng = np.random.default_rng(CALIBRATION_SEED)
        found[mode] = calibration_sweep(comparators["a_mod"]["noise"], comparators["b_mod"]["noise"],
                                        comparators["a_ln"]["noise"], step, reach, rng,
                                        points=CALIBRATION_POINTS, repeats=CALIBRATION_REPEATS,
                                        half_ratio=comparators[state]["half"], limit=CALIBRATED_LIMIT)
    residuals = {"a_mod": found["mod"]["worst_a_mod"], "b_mod": found["mod"]["worst_b_mod"],
                 "a_ln": found["ln"]["worst_ln"]}
    beyond = {"a_mod": found["mod"]["beyond_a_mod"], "b_mod": found["mod"]["beyond_b_mod"],
              "a_ln": found["ln"]["beyond_ln"]}
    thresholds = {"a_mod": TARGETS_LSB["a_mod"] * lsb_top + residuals["a_mod"],
                  "b_mod": TARGETS_LSB["b_mod"] * lsb_top - residuals["b_mod"],
                  "a_ln": TARGETS_LSB["a_ln"] * lsb_top + residuals["a_ln"]}
    return thresholds, residuals, beyond, found["mod"], steps


def main():
    started = time.process_time()
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vref = float(os.environ["SIGNOFF_VREF"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()

    # array as drawn, valued with the kit's own model
    array = read_array(text)
    if list(array.units) != [f"bot{index}" for index in range(NETS)]:
        raise ValueError(f"the array's bottom nets are {', '.join(array.units)}, not bot0 to bot{NETS - 1}")
    unit_cap, unit_sigma = read_mim_model(os.environ["SIGNOFF_HEADER"]).unit(*array.unit_size())
    counts = np.array(array.unit_counts())

    comparators = characterise_comparators(run, vdd, temp, is_flat(text))
    taus = characterise_tracking(run, vdd)
    tracking = tracking_table(taus)

    # top plate: the array's wire estimate and the comparator pair's input in its most loaded state
    inputs = max(comparators[state]["plates"] for state in STATES)
    parasitic = array.top_wire + inputs
    gain = attenuation(Array(unit_cap * counts.astype(float), parasitic))
    lsb_top = lsb(vref) * gain
    thresholds, residuals, beyond, spacing, steps = calibrated(comparators, lsb_top)
    budget = decision_budget(1 / CLOCK, max(comparators[state]["buffer"] for state in STATES))
    window = max(comparators["race"][0], comparators["race"][1], 0.0)

    # conversions, one DAC mismatch draw a seed
    records = []
    for seed in SEEDS:
        nets_p, nets_n = draw_arrays(counts, counts, unit_cap, unit_sigma, np.random.default_rng(seed))
        states = {state: Comparator(thresholds[state], comparators[state]["noise"], comparators[state]["table"])
                  for state in STATES}
        params = Parameters(vref=vref, temp_c=temp, array_p=Array(nets_p, parasitic),
                            array_n=Array(nets_n, parasitic), race_window=window, decision_budget=budget,
                            tracking=tracking, trim_step=max(step for step, _, _ in steps.values()),
                            trim_range=min(reach for _, reach, _ in steps.values()),
                            half_ratio=steps["mod"][2], **states)
        _, figures = sine_run(params, np.random.default_rng(NOISE_SEED + seed), points=POINTS, cycles=CYCLES,
                              amplitude_dbfs=AMPLITUDE_DBFS, error_limit=ERROR_LIMIT)
        records.append((figures, seed, params))
    worst_figures, worst_seed, worst_params = min(records, key=lambda record: record[0]["sndr_db"])
    records = [figures for figures, _, _ in records]
    sndr = sorted(figures["sndr_db"] for figures in records)
    errors = sum(figures["word_errors"] for figures in records)
    words = POINTS * len(records)

    print("# figures named model_ or sndr_, sfdr_, enob and word_ come from the behavioural model; the others")
    print("# come from this run's transistor simulations at its corner (extracted comparator pair, schematic")
    print("# bias, switch, driver and array cells) and from the array netlist valued with the PDK's MIM model")
    print(f"# model: {POINTS} conversions of a {AMPLITUDE_DBFS} dBFS tone at {CYCLES}/{POINTS} of the rate, "
          f"once for each of {len(records)} DAC mismatch draws (seeds {SEEDS.start} to {SEEDS.stop - 1})")
    print(f"sndr_db = {sndr[0]:.3f}")
    print(f"sndr_median_db = {float(np.median(sndr)):.3f}")
    print(f"sndr_best_db = {sndr[-1]:.3f}")
    print(f"sfdr_db = {min(figures['sfdr_db'] for figures in records):.3f}")
    print(f"enob = {min(figures['enob'] for figures in records):.3f}")
    print(f"# word errors: codes more than {ERROR_LIMIT:g} LSB from the ideal code of the input held on the arrays,"
          f" over {words} words; Gaussian comparator noise, so rates set by its far tails are only as good as that")
    print(f"# assumption, and a count of zero bounds the rate at about {3 / words:.1e} with 95 % confidence")
    print(f"word_errors = {errors}")
    print(f"word_error_rate = {errors / words:.3e}")
    print(f"model_metastable = {sum(figures['metastable'] for figures in records)}")
    print(f"model_wins_b_share = {sum(figures['wins_b'] for figures in records) / (5 * words):.4f}")

    print(f"# calibration replay in the model: {CALIBRATION_POINTS} untrimmed offsets across the trim range, "
          f"{CALIBRATION_REPEATS} replays each; thresholds at the top plates")
    for state in STATES:
        print(f"model_residual_{state}_mv = {residuals[state] * 1e3:.4f}")
    print(f"# share of those replays that end beyond the calibrated offset's {CALIBRATED_LIMIT * 1e3:g} mV")
    for state in STATES:
        print(f"model_beyond_limit_{state}_share = {beyond[state]:.4f}")
    print(f"model_spacing_low_mv = {(8 * lsb_top + spacing['spacing_low']) * 1e3:.4f}")
    print(f"model_spacing_high_mv = {(8 * lsb_top + spacing['spacing_high']) * 1e3:.4f}")
    for state in STATES:
        print(f"model_threshold_{state}_mv = {thresholds[state] * 1e3:.4f}")

    for state in STATES:
        found = comparators[state]
        print(f"noise_{state}_mv = {found['noise'] * 1e3:.4f}")
        print(f"noise_pre_{state}_mv = {found['preamp'] * 1e3:.4f}")
        print(f"noise_latch_{state}_mv = {found['latch'] * 1e3:.4f}")
        print(f"untrimmed_{state}_mv = {found['threshold'] * 1e3:.4f}")
        for overdrive, delay in found["table"]:
            print(f"t_{state}_{overdrive * 1e6:.0f}uv_ns = {delay * 1e9:.4f}")
    for mode, (step, reach, half) in steps.items():
        print(f"trim_step_{mode}_mv = {step * 1e3:.4f}")
        print(f"trim_range_{mode}_mv = {reach * 1e3:.4f}")
        print(f"half_step_ratio_{mode} = {half:.4f}")
    needed, held, gap, centre, unsettled = comparators["race"]
    print(f"race_unsettled = {unsettled}")
    print(f"race_b_needed_ps = {needed * 1e12:.3f}")
    print(f"race_a_held_ps = {held * 1e12:.3f}")
    print(f"race_window_ps = {window * 1e12:.3f}")
    print(f"race_vd_mv = {centre * 1e3:.4f}")
    print(f"decision_budget_ns = {budget * 1e9:.4f}")
    for name in TRACKED:
        for level, tau in taus[name].items():
            label = f"tau_{name}_{level:.2f}".replace(".", "p")
            print(f"{label}_ns = {tau * 1e9:.4f}")
    print(f"unit_cap_ff = {unit_cap * 1e15:.4f}")
    print(f"unit_sigma_pct = {unit_sigma * 100:.4f}")
    print(f"array_cap_pf = {unit_cap * counts.sum() * 1e12:.4f}")
    print(f"top_wire_pf = {array.top_wire * 1e12:.4f}")
    print(f"# comparator input: measured, small-signal at {AC_FREQUENCY / 1e6:g} MHz at each state's balance")
    print(f"top_input_pf = {inputs * 1e12:.4f}")
    print(f"attenuation = {gain:.5f}")

    # the worst draw's parameters and figures, for the datasheet's curves (scripts/datasheet.py)
    note = (f"written by benches/model.py at corner {run.name}: the parameters of "
            f"DAC mismatch seed {worst_seed}, the worst of {len(records)} draws, and the model's figures for it")
    (run / "parameters.json").write_text(parameters_text(worst_params, note))
    printed = {name: float(worst_figures[name]) for name in ("sndr_db", "sfdr_db", "enob", "word_errors", "metastable")}
    (run / "figures.json").write_text(json.dumps({"note": note, **printed}, indent=1) + "\n")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
