"""Start-up settling of the bias outputs and the phase margin of a broken feedback loop."""

import cmath
import math
from pathlib import Path


def read_table(path):
    """Columns of a wrdata file with one scale column (time or frequency) and vector names on top."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: the simulation wrote no data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no header and at least two rows")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path} line {number} has {len(words)} values for {len(names)} names")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise ValueError(f"{path} line {number} holds a value that is not a number") from None
    return columns


def supply_ready(time, supply, fraction=0.999):
    """First time a supply ramp reaches the given fraction of its final level."""
    if len(time) != len(supply) or len(time) < 2:
        raise ValueError("supply waveform needs matching times and at least two points")
    level = supply[-1]
    if not level > 0:
        raise ValueError(f"supply ends at {level:g} V, so it never came up")
    for index, value in enumerate(supply):
        if value >= fraction * level:
            if index == 0:
                return time[0]
            before, after = supply[index - 1], value
            share = (fraction * level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise ValueError("supply never reached its level")


def settle_time(time, value, since, band=0.01, final_span=100e-9):
    """Time from since until a waveform last enters and stays within band of its final value.

    The final value is the mean over the last final_span of the run. A waveform that
    entered the band before since gives zero.
    """
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("waveform needs matching times and at least two points")
    if not time[0] <= since <= time[-1]:
        raise ValueError(f"{since:g} s is outside the run")
    if final_span <= 0 or time[-1] - final_span <= since:
        raise ValueError("the run ends before a final value can be taken after the ramp")

    tail = [sample for moment, sample in zip(time, value) if moment >= time[-1] - final_span]
    final = sum(tail) / len(tail)
    if final == 0:
        raise ValueError("final value is zero, so no band can be set around it")
    limit = abs(final) * band

    last_exit = None
    for index in range(len(value) - 1, -1, -1):
        if abs(value[index] - final) > limit:
            last_exit = index
            break
    if last_exit is None:
        return 0.0
    if last_exit == len(value) - 1:
        raise ValueError("the waveform is outside its band at the end of the run")

    outside, inside = value[last_exit], value[last_exit + 1]
    edge = final + math.copysign(limit, outside - final)
    share = (edge - outside) / (inside - outside)
    entry = time[last_exit] + share * (time[last_exit + 1] - time[last_exit])
    return max(0.0, entry - since)


def release_time(time, gate, supply):
    """Last time a gate rises through half the final supply, for a switch that must end released high."""
    if len(time) != len(gate) or len(time) != len(supply) or len(time) < 2:
        raise ValueError("gate and supply waveforms need matching times and at least two points")
    half = supply[-1] / 2
    if not half > 0:
        raise ValueError(f"supply ends at {supply[-1]:g} V, so it never came up")
    if gate[-1] <= half:
        raise ValueError(f"gate ends at {gate[-1]:.3g} V, below half the supply: never released")
    for index in range(len(gate) - 1, 0, -1):
        low, high = gate[index - 1], gate[index]
        if low <= half < high:
            share = (half - low) / (high - low)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise ValueError("gate was high from the start, so no release was seen")


def middlebrook(voltage_gain, current_gain):
    """Loop gain from Middlebrook's voltage and current injection ratios at one frequency.

    voltage_gain is -v(return)/v(forward) with a series voltage source in the loop,
    current_gain is i(return)/i(forward) with a shunt current source at the same point,
    both currents taken leaving the injection node.
    """
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, loop_gain):
    """Least phase margin over every downward unity-gain crossing, and the first crossing frequency.

    loop_gain is the complex T(f) of a negative feedback loop, positive and real at low
    frequency. Phase is unwrapped from the lowest frequency.
    """
    if len(frequency) != len(loop_gain) or len(frequency) < 2:
        raise ValueError("loop gain needs matching frequencies and at least two points")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ValueError("frequencies must rise")
    magnitude = [abs(gain) for gain in loop_gain]
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so the loop has no gain to lose")
    if loop_gain[0].real <= 0:
        raise ValueError("loop gain is not positive at low frequency: the loop is broken with the wrong sign")

    phase = []
    previous = 0.0
    for gain in loop_gain:
        angle = math.degrees(cmath.phase(gain))
        while angle - previous > 180:
            angle -= 360
        while angle - previous < -180:
            angle += 360
        phase.append(angle)
        previous = angle

    margins = []
    for index in range(1, len(frequency)):
        if magnitude[index - 1] > 1 >= magnitude[index]:
            low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = low / (low - high)
            log_frequency = math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1]))
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margins.append((180.0 + crossing_phase, math.exp(log_frequency)))
    if not margins:
        raise ValueError("loop gain never falls through unity inside the sweep")
    worst = min(margin for margin, _ in margins)
    return worst, margins[0][1]
