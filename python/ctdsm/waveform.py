"""Waveforms that ngspice writes with wrdata, and what is measured on them."""

from pathlib import Path

import numpy as np

from .measure import RecordError


class Waveform:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""

    def __init__(self, path, stop=None):
        path = Path(path)
        if not path.is_file():
            raise RecordError(f"{path} is missing")
        lines = path.read_text().splitlines()
        if len(lines) < 3:
            raise RecordError(f"{path} holds no samples")
        self.names = [name.lower() for name in lines[0].split()]
        if not self.names or self.names[0] != "time":
            raise RecordError(f"{path} does not begin with a header whose first column is time")
        try:
            rows = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
        except ValueError as error:
            raise RecordError(f"{path} holds a line that is not numbers ({error})") from None
        if any(len(row) != len(self.names) for row in rows):
            raise RecordError(f"{path} holds a row with another number of columns than its header")
        self.data = np.array(rows)
        if not np.all(np.isfinite(self.data)):
            raise RecordError(f"{path} holds a value that is not finite")
        self.time = self.data[:, 0]
        if np.any(np.diff(self.time) < 0):
            raise RecordError(f"{path} has time running backwards")
        if stop is not None and self.time[-1] < stop * (1 - 1e-6):
            raise RecordError(f"{path} ends at {self.time[-1]:.4g} s, before {stop:.4g} s: the run was cut short")
        self.path = path

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise RecordError(f"{self.path} has no vector {name} (it has {', '.join(self.names[1:])})")
        return self.data[:, self.names.index(key)]

    def at(self, name, times):
        return np.interp(times, self.time, self[name])

    def window(self, name, start, stop):
        keep = (self.time >= start) & (self.time <= stop)
        if keep.sum() < 2:
            raise RecordError(f"{self.path} has no samples of {name} between {start:.4g} and {stop:.4g} s")
        return self.time[keep], self[name][keep]

    def average(self, name, start, stop):
        time, value = self.window(name, start, stop)
        return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation, going up (rising) or down."""
    above = value > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    start, end = value[edges], value[edges + 1]
    return time[edges] + (level - start) / (end - start) * (time[edges + 1] - time[edges])


def pulse_widths(time, value, level):
    """Widths of the high pulses that both start and end inside the record."""
    rises, falls = crossings(time, value, level, True), crossings(time, value, level, False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append((rise, later[0] - rise))
    return widths
