"""Sampling instants and read-out instants of a converter record."""

import numpy as np

from .records import RecordError, crossings


def clock_edges(time, clock, rising=True):
    """Edges of a clock at half its swing."""
    level = 0.5 * (np.min(clock) + np.max(clock))
    if np.max(clock) - np.min(clock) < 0.3:
        raise RecordError("clock does not toggle")
    return crossings(time, clock, level, rising=rising)


def read_instants(sample_edges, ckd_falling, latency_cycles, margin=50e-12):
    """Read-out instant of each sample, NaN where the record ends first.

    The outputs of the sample taken at rising ck edge n appear after the falling ckd
    edge latency_cycles later (a half-integer, 2.5 for the encoder) and are replaced
    after the next falling ckd edge, so they are read margin before that next edge.
    """
    if (latency_cycles - 0.5) % 1 != 0 or latency_cycles < 0.5:
        raise RecordError(f"latency of {latency_cycles} cycles does not end on a falling ckd edge")
    period = np.median(np.diff(sample_edges))
    first = np.searchsorted(ckd_falling, sample_edges)
    valid = first < len(ckd_falling)
    lag = np.full(len(sample_edges), np.nan)
    lag[valid] = ckd_falling[first[valid]] - sample_edges[valid] - 0.5 * period
    if np.any(valid) and not (np.nanmax(lag) < 0.5 * period and np.nanmin(lag) > -0.5 * period):
        raise RecordError("ckd falling edges do not follow the sampling clock by less than half a period")

    index = first + int(latency_cycles + 0.5)
    usable = index < len(ckd_falling)
    instants = np.full(len(sample_edges), np.nan)
    instants[usable] = ckd_falling[index[usable]] - margin
    return instants
