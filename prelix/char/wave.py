# ------------------------------------------------------------------------------
# wave.py     Waveform files, crossings and integrals
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy as np

from prelix.char import CharError


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

class Waves:
    """Columns of one wrdata file, by vector name."""

    def __init__(self, names, data, source="waves"):
        self.names = list(names)
        self.data = data
        self.source = source
        self.index = {name: position for position, name in enumerate(self.names)}

    @property
    def scale(self):
        return self.data[:, 0]

    def __getitem__(self, name):
        if name not in self.index:
            raise CharError(f"{self.source}: no vector {name}")
        return self.data[:, self.index[name]]


def read_wrdata(path, expected=(), least_rows=1):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"{path}: cannot read: {error}") from error
    return parse_wrdata(text, str(path), expected, least_rows)


def parse_wrdata(text, source="wrdata", expected=(), least_rows=1):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise CharError(f"{source}: empty ngspice output")

    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise CharError(f"{source}: repeated vector names in the header")
    missing = [name for name in expected if name.lower() not in names]
    if missing:
        raise CharError(f"{source}: vectors missing: {', '.join(missing)}")

    rows = [line.split() for line in lines[1:]]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise CharError(f"{source}: line {number} has {len(fields)} fields, "
                            f"the header {len(names)}")
    if len(rows) < least_rows:
        raise CharError(f"{source}: {len(rows)} data rows, at least {least_rows} expected")
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    except ValueError as error:
        raise CharError(f"{source}: a field is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise CharError(f"{source}: values that are not finite")
    if len(rows) > 1 and np.any(np.diff(data[:, 0]) < 0):
        raise CharError(f"{source}: the scale {names[0]} is not monotonic")
    return Waves(names, data, source)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def _window(time, values, start, end, what):
    """Samples inside [start, end], with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise CharError(f"{what}: too few samples")
    if start < time[0] or end > time[-1] or not start < end:
        raise CharError(f"{what}: window {start:.4e} to {end:.4e} s lies outside "
                        f"the simulation, {time[0]:.4e} to {time[-1]:.4e} s")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    window = np.concatenate(([np.interp(start, time, values)], values[inside],
                             [np.interp(end, time, values)]))
    return times, window


def crossing(time, values, level, direction, start, end, what="waveform"):
    """First time in [start, end] at which VALUES pass LEVEL going DIRECTION.

    DIRECTION is "rise" or "fall". The crossing is interpolated linearly
    between the two samples around it.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    times, window = _window(time, values, start, end, what)

    shifted = window - level if direction == "rise" else level - window
    below = shifted < 0
    passes = np.nonzero(below[:-1] & ~below[1:])[0]
    if passes.size == 0:
        if np.all(below):
            raise CharError(f"{what}: never reaches {level:.4g} V ({direction}) "
                            f"between {start:.4e} and {end:.4e} s")
        raise CharError(f"{what}: starts past {level:.4g} V, no {direction} crossing "
                        f"between {start:.4e} and {end:.4e} s")

    k = passes[0]
    t0, t1 = times[k], times[k + 1]
    v0, v1 = shifted[k], shifted[k + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------

def integral(time, values, start, end, what="waveform"):
    """Trapezoidal integral of VALUES over [start, end]."""
    times, window = _window(time, values, start, end, what)
    result = float(np.sum(0.5 * (window[1:] + window[:-1]) * np.diff(times)))
    if not math.isfinite(result):
        raise CharError(f"{what}: integral is not finite")
    return result


def value_at(time, values, moment, what="waveform"):
    time = np.asarray(time, dtype=float)
    if moment < time[0] or moment > time[-1]:
        raise CharError(f"{what}: {moment:.4e} s lies outside the simulation")
    return float(np.interp(moment, time, values))
