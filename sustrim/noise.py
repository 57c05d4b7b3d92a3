"""Input-referred noise of a clocked comparator from the preamplifier's .noise and a latch estimate."""

import math
from pathlib import Path

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def kelvin(temp_c):
    if not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c) or temp_c <= -273.15:
        raise ValueError(f"temperature {temp_c!r} C is not a physical value")
    return temp_c + 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / ELECTRON


def window_weight(duration):
    """Power weight of an integrating window of the given length, sinc^2(pi f T), as a function of frequency."""
    if not isinstance(duration, (int, float)) or not duration > 0:
        raise ValueError(f"window length {duration!r} s must be positive")

    def weight(frequency):
        argument = math.pi * frequency * duration
        return 1.0 if argument == 0 else (math.sin(argument) / argument) ** 2

    return weight


def integrate_density(frequencies, density, weight=None):
    """RMS value of a noise density (V/sqrt(Hz)) over its frequency points, trapezoidal in the power density.

    An optional weight(f) multiplies the power density. The frequencies must rise and be positive.
    """
    frequencies, density = list(frequencies), list(density)
    if len(frequencies) != len(density):
        raise ValueError(f"{len(frequencies)} frequencies for {len(density)} density points")
    if len(frequencies) < 2:
        raise ValueError("a noise spectrum needs at least two points")
    for value in frequencies + density:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the spectrum holds {value!r}, not a finite number")
    if frequencies[0] <= 0:
        raise ValueError("frequencies must be positive")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ValueError("the frequencies do not rise")
    if any(value < 0 for value in density):
        raise ValueError("a noise density cannot be negative (a fully-on switch in the path gives this)")
    power = [value * value * (weight(frequency) if weight else 1.0) for frequency, value in zip(frequencies, density)]
    total = 0.0
    for index in range(1, len(frequencies)):
        total += 0.5 * (power[index - 1] + power[index]) * (frequencies[index] - frequencies[index - 1])
    return math.sqrt(total)


def latch_noise(temp_c, gamma, swing, gain, charge):
    """Input-referred RMS noise of a StrongARM latch from quantities read off a transient.

    During integration each input device's channel noise 4 k T gamma gm is integrated on its drain node. Over a
    window T the differential charge has variance 4 k T gamma gm T while the signal charge is gm T v_in, so the
    input-referred variance is 4 k T gamma / (gm T). gm T is not seen directly, so it is taken as the integration
    gain (differential drain swing over differential input) times the node capacitance, and the capacitance as
    the charge that one device removed over the window divided by the common-mode swing of the drain nodes.
    """
    for value, name in ((gamma, "gamma"), (swing, "swing"), (gain, "gain"), (charge, "charge")):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} is {value!r}, it must be a positive number")
    capacitance = charge / swing
    transconductance_time = gain * capacitance
    return math.sqrt(4 * BOLTZMANN * kelvin(temp_c) * gamma / transconductance_time)


def combined(*parts):
    """Root sum of squares of independent noise contributions."""
    for value in parts:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"noise part {value!r} is not a non-negative number")
    return math.sqrt(sum(value * value for value in parts))


def charge(times, currents, start, stop):
    """Charge carried by a current waveform between two times, trapezoidal."""
    times, currents = list(times), list(currents)
    if len(times) != len(currents) or len(times) < 2:
        raise ValueError("a current waveform needs matching times and values, two at least")
    if not stop > start:
        raise ValueError(f"the interval {start!r} to {stop!r} is empty")
    if start < times[0] or stop > times[-1]:
        raise ValueError("the interval reaches outside the waveform")

    def at(moment):
        for index in range(1, len(times)):
            if times[index] >= moment:
                span = times[index] - times[index - 1]
                share = 0.0 if span == 0 else (moment - times[index - 1]) / span
                return currents[index - 1] + share * (currents[index] - currents[index - 1])
        return currents[-1]

    points = [(start, at(start))]
    points += [(moment, value) for moment, value in zip(times, currents) if start < moment < stop]
    points.append((stop, at(stop)))
    return sum(0.5 * (first[1] + second[1]) * (second[0] - first[0]) for first, second in zip(points, points[1:]))


def read_spectrum(path):
    """Frequencies and density of a noise spectrum written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: the noise analysis wrote nothing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path} does not name a frequency and an onoise_spectrum column")
    try:
        rows = [(float(frequency), float(value)) for frequency, value in lines[1:]]
    except ValueError:
        raise ValueError(f"{path} holds a row that is not two numbers") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    return [row[0] for row in rows], [row[1] for row in rows]
