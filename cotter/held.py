"""Held samples from ngspice transient data."""

from pathlib import Path

import numpy as np


class HeldDataError(ValueError):
    """Raised for a wrdata file or a waveform that cannot be measured."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by the vector names of the header,
    "time" among them.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")

    # Split into header and rows
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise HeldDataError(f"{path}: file is empty")
    names = lines[0][1]
    if names[0] != "time":
        raise HeldDataError(f"{path}: header starts with {names[0]!r}, not time (set wr_singlescale and wr_vecnames)")
    if len(set(names)) != len(names):
        raise HeldDataError(f"{path}: header names a vector twice: {' '.join(names)}")
    if len(lines) < 2:
        raise HeldDataError(f"{path}: header but no data")

    # Convert every row
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise HeldDataError(f"{path}:{number}: {len(fields)} values for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise HeldDataError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise HeldDataError(f"{path}:{lines[row + 1][0]}: value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise HeldDataError(f"{path}: time does not increase")

    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, signal, threshold, rising=True):
    """Times at which signal crosses threshold upward (rising) or downward, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise HeldDataError("time and signal must be 1-D arrays of one length, two points or more")
    above = signal > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_samples(time, clock, value, threshold, delay):
    """Sample value a fixed delay after each falling crossing of clock through threshold.

    Crossing times and values are interpolated linearly between time points.
    Crossings whose sample time lies outside the record are left out.
    Returns (edge_times, values).
    """
    time, clock, value = (np.asarray(array, dtype=float) for array in (time, clock, value))
    if not (time.ndim == clock.ndim == value.ndim == 1 and len(time) == len(clock) == len(value)):
        raise HeldDataError("time, clock and value must be 1-D arrays of one length")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise HeldDataError("time must hold two or more increasing points")

    # Find falling crossings
    edge_times = crossings(time, clock, threshold, rising=False)
    if edge_times.size == 0:
        raise HeldDataError(f"clock never falls through {threshold}")

    # Interpolate the held value
    sample_times = edge_times + delay
    inside = (sample_times >= time[0]) & (sample_times <= time[-1])
    if not np.any(inside):
        raise HeldDataError(f"no falling crossing leaves its sample time ({delay} after it) inside the record")
    edge_times = edge_times[inside]
    return edge_times, np.interp(sample_times[inside], time, value)


def gain_offset(pos_out, neg_out, pos_in, neg_in):
    """Gain and offset of one channel from its outputs at two input levels.

    Each output may be one value or several held samples, which are averaged.
    Returns (gain, offset) as floats.
    """
    levels = []
    for name, level in (("pos_out", pos_out), ("neg_out", neg_out), ("pos_in", pos_in), ("neg_in", neg_in)):
        level = np.asarray(level, dtype=float)
        if level.size == 0 or not np.all(np.isfinite(level)):
            raise HeldDataError(f"{name} is empty or not finite")
        levels.append(float(np.mean(level)))
    pos_out, neg_out, pos_in, neg_in = levels
    if pos_in == neg_in:
        raise HeldDataError("pos_in and neg_in are equal, so the gain is undefined")

    gain = (pos_out - neg_out) / (pos_in - neg_in)
    offset = (pos_out + neg_out) / 2 - gain * (pos_in + neg_in) / 2
    return gain, offset


def mismatch_pct(gain_a, gain_b):
    """Gain mismatch of two channels in percent of their mean gain."""
    mean = (gain_a + gain_b) / 2
    if not (np.isfinite(gain_a) and np.isfinite(gain_b)) or mean <= 0:
        raise HeldDataError(f"gains {gain_a} and {gain_b} have no positive mean")
    return 100 * abs(gain_b - gain_a) / mean


def next_stage_samples(data, clock, prefix, threshold, delay):
    """Held samples of one channel on its bottom-plate-sampled next stage.

    The next stage's capacitors have their plates named PREFIX_ip, PREFIX_tp
    (positive side) and PREFIX_in, PREFIX_tn (negative side), and the held
    value is the differential charge voltage across them.
    """
    value = (data[f"{prefix}_ip"] - data[f"{prefix}_tp"]) - (data[f"{prefix}_in"] - data[f"{prefix}_tn"])
    return held_samples(data["time"], data[clock], value, threshold, delay)
