"""Reading simulator output written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """Simulator output that is missing, short or garbled."""


def read_wrdata(path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    with path.open() as handle:
        header = handle.readline()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: {error}") from None
    names = [name.lower() for name in header.split()]
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated column names")
    if data.shape[0] < 2:
        raise RecordError(f"{path}: record holds fewer than two samples")
    if data.shape[1] != len(names):
        raise RecordError(f"{path}: {data.shape[1]} columns, {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    columns = {name: data[:, i] for i, name in enumerate(names)}
    missing = [name for name in ("time",) + tuple(required) if name.lower() not in columns]
    if missing:
        raise RecordError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return columns


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_level(value, supply, name="signal"):
    """0 or 1 for a CMOS level; a value between 30% and 70% of the supply is an error."""
    value = np.asarray(value, dtype=float)
    undecided = (value > 0.3 * supply) & (value < 0.7 * supply)
    if np.any(undecided):
        raise RecordError(f"{name}: {np.count_nonzero(undecided)} samples between logic levels")
    return (value >= 0.5 * supply).astype(int)
