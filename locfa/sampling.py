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
    """For each sampling edge, the instant just before the output of that sample is replaced.

    The output for the sample taken at rising edge n changes after falling ckd edge
    n + latency; it is read just before the falling ckd edge n + latency + 1.
    """
    period = np.median(np.diff(sample_edges))
    first = np.searchsorted(ckd_falling, sample_edges)
    valid = first < len(ckd_falling)
    lag = np.full(len(sample_edges), np.nan)
    lag[valid] = ckd_falling[first[valid]] - sample_edges[valid] - 0.5 * period
    if np.any(valid) and not (np.nanmax(lag) < 0.5 * period and np.nanmin(lag) > -0.5 * period):
        raise RecordError("ckd falling edges do not follow the sampling clock by less than half a period")

    step = int(latency_cycles + 0.5)
    index = first + step
    usable = index < len(ckd_falling)
    instants = np.full(len(sample_edges), np.nan)
    instants[usable] = ckd_falling[index[usable]] - margin
    return instants
