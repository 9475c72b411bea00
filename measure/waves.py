# ----------------------------------------------------------------------------
# measure/waves.py : reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file that is missing, empty or garbled."""


class Waves:
    """Columns of one transient run, by vector name in lower case."""

    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveError(f"no vector {name} in the waveform file (has {', '.join(sorted(self.columns))})")
        return self.columns[key]

    def at(self, name, times):
        """The vector, linearly interpolated at the given times."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise WaveError(f"time outside the run ({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        return np.interp(times, self.time, self[name])


def read(path):
    """Read a table written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    lines = path.read_text(errors="replace").split("\n")
    names = [word.lower() for word in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise WaveError(f"{path}: the first line must name the vectors, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return Waves({name: table[:, index] for index, name in enumerate(names)})


def crossings(time, signal, level, edge):
    """Times where the signal crosses the level, rising or falling, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])
