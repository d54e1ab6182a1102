"""Waveform tables written by ngspice."""

import os

import numpy as np

from . import MeasurementError


def bench_path(name):
    """Return a bench output file, inside the signoff run folder when there is one."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    return os.path.join(folder, name) if folder else name


def read_table(path, required):
    """Read a wrdata table with a header line, and return its columns by name."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not header:
        raise MeasurementError(f"{path}: empty")
    data = np.array(rows, dtype=float)
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    time = columns[header[0]]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    columns["time"] = time
    return columns


def crossings(time, signal, level, rising):
    """Return the times at which signal crosses level, rising or falling, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, signal, when):
    """Return signal at the given times, linearly interpolated."""
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasurementError("a sampling time lies outside the waveform")
    return np.interp(when, time, signal)
