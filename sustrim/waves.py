"""Waveforms written by ngspice's wrdata, and the edges and samples taken from them."""

import bisect
import math
from pathlib import Path


class Waves:
    """Columns of one wrdata file written with wr_singlescale and wr_vecnames set."""

    def __init__(self, columns, scale="time"):
        self.columns = columns
        self.time = columns[scale]

    @classmethod
    def read(cls, path, scale="time"):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path} is missing: the simulation wrote no waveforms")
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if not lines:
            raise ValueError(f"{path} is empty")
        names = lines[0]
        if names[0].lower() != scale:
            raise ValueError(f"{path} has no header naming {scale} first (set wr_vecnames and wr_singlescale)")
        rows = []
        for number, words in enumerate(lines[1:], start=2):
            if len(words) != len(names):
                raise ValueError(f"{path} line {number} has {len(words)} values for {len(names)} names")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path} line {number} holds a value that is not a number") from None
        if len(rows) < 2:
            raise ValueError(f"{path} holds fewer than two points")
        columns = {name.lower(): [row[index] for row in rows] for index, name in enumerate(names)}
        times = columns[scale]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise ValueError(f"{path}: {scale} runs backwards")
        return cls(columns, scale)

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise ValueError(f"no waveform {name} among {', '.join(self.columns)}") from None

    def at(self, name, time):
        """Linear interpolation of a waveform at one time inside the run."""
        values = self[name]
        if not self.time[0] <= time <= self.time[-1]:
            raise ValueError(f"{time:g} s is outside the run ({self.time[0]:g} to {self.time[-1]:g} s)")
        index = bisect.bisect_right(self.time, time)
        if index >= len(self.time):
            return values[-1]
        before, after = self.time[index - 1], self.time[index]
        if after == before:
            return values[index]
        share = (time - before) / (after - before)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def crossings(self, name, level, rising=True):
        """Times at which a waveform crosses a level in one direction, linearly interpolated."""
        values, found = self[name], []
        for index in range(1, len(values)):
            low, high = values[index - 1], values[index]
            crossed = low < level <= high if rising else low > level >= high
            if crossed:
                share = (level - low) / (high - low)
                found.append(self.time[index - 1] + share * (self.time[index] - self.time[index - 1]))
        return found


def finite(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return value
