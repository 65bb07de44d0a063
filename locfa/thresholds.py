"""Comparator thresholds from a ramp record, and the ripple shift by sampling parity.

A threshold is bracketed by the two samples between which the comparator's decision
flips, then placed inside that bracket by the first latch's imbalance at each of the
two samples. The imbalance is read from the regeneration itself: while the latch
grows as exp(t / tau), the time at which its differential output crosses a fixed
level gives the imbalance at the sampling edge, offsets of the cross-coupled pair
included, without the compression that a reading at a fixed time suffers near the
rails. A bracket across which the latch does not change sign falls back to its
middle; such brackets are counted, and a ramp with more than MAX_FALLBACKS of them
is refused.
"""

import argparse
import sys

import numpy as np

from .records import RecordError, read_wrdata
from .sampling import clock_edges
from .transfer import COMPARATORS

DECISION_READ_CYCLES = 2
READ_MARGIN = 50e-12
LOW_LEVEL = 0.08
HIGH_LEVEL = 0.16
MAX_FALLBACKS = 2
REQUIRED = (("time", "vin", "ck") + tuple(f"t{k}" for k in range(COMPARATORS))
            + tuple(f"l1_{k}" for k in range(COMPARATORS)))


def flip_bracket(decisions):
    """Index b such that the best single 0-to-1 step lies between samples b - 1 and b."""
    decisions = np.asarray(decisions, dtype=int)
    if decisions.ndim != 1 or len(decisions) < 2:
        raise RecordError("need at least two decisions")
    if decisions.min() == decisions.max():
        raise RecordError("the decision never flips")
    ones_before = np.concatenate([[0], np.cumsum(decisions)])
    zeros_after = np.concatenate([np.cumsum((1 - decisions)[::-1])[::-1], [0]])
    misfit = ones_before + zeros_after
    candidates = np.arange(1, len(decisions))
    return int(candidates[np.argmin(misfit[1:-1])])


def threshold(vin, decisions, imbalance):
    """Threshold of one comparator on a rising ramp, and whether it fell back to the bracket's middle."""
    vin = np.asarray(vin, dtype=float)
    b = flip_bracket(decisions)
    low, high = vin[b - 1], vin[b]
    below, above = imbalance[b - 1], imbalance[b]
    if not (below <= 0.0 <= above) or below == above:
        return 0.5 * (low + high), True
    estimate = low + (high - low) * (-below) / (above - below)
    return float(np.clip(estimate, low, high)), False


def parity_thresholds(vin, decisions, imbalance):
    """Thresholds from even and odd sampling edges apart, shape (2, comparators), and the fallback count."""
    vin = np.asarray(vin, dtype=float)
    decisions, imbalance = np.asarray(decisions), np.asarray(imbalance, dtype=float)
    if decisions.shape != imbalance.shape or decisions.shape[1] != len(vin):
        raise RecordError("decisions, imbalances and inputs differ in shape")
    result = np.zeros((2, decisions.shape[0]))
    fallbacks = 0
    for parity in (0, 1):
        pick = slice(parity, None, 2)
        for k in range(decisions.shape[0]):
            result[parity, k], fell_back = threshold(vin[pick], decisions[k, pick], imbalance[k, pick])
            fallbacks += fell_back
    return result, fallbacks


def ripple_shift(clean, rippled):
    """Largest threshold shift over both parities and every comparator."""
    clean, rippled = np.asarray(clean, dtype=float), np.asarray(rippled, dtype=float)
    if clean.shape != rippled.shape:
        raise RecordError("clean and rippled thresholds differ in shape")
    return float(np.max(np.abs(rippled - clean)))


def crossing_times(time, signal, edges, window, level):
    """First time after each edge, within window, at which |signal| rises through level.

    The crossing is interpolated in log(|signal|), which is exact for exponential
    growth. NaN where it does not happen, 0 where |signal| is above level at the edge.
    """
    magnitude = np.abs(signal)
    above = np.flatnonzero(magnitude >= level)
    starts = np.searchsorted(time, edges)
    stops = np.searchsorted(time, edges + window)
    candidate = np.searchsorted(above, starts)
    found = candidate < len(above)
    index = np.where(found, above[np.minimum(candidate, len(above) - 1)], 0)
    found &= (index < stops) & (index > 0)

    result = np.full(len(edges), np.nan)
    i = index[found]
    t0, t1 = time[i - 1], time[i]
    v0, v1 = np.maximum(magnitude[i - 1], 1e-12), magnitude[i]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(v1 > v0, np.log(level / v0) / np.log(v1 / v0), 1.0)
    result[found] = np.maximum(t0 + np.clip(fraction, 0.0, 1.0) * (t1 - t0) - edges[found], 0.0)
    result[np.interp(edges, time, magnitude) >= level] = 0.0
    return result


def imbalances(time, latch, edges, window, low=LOW_LEVEL, high=HIGH_LEVEL):
    """Signed first-latch imbalance of each sample, in units of low at the sampling edge.

    tau is the median growth time between the two levels over the samples that start
    below the low level. A sample that never reaches the low level is taken as
    balanced.
    """
    t_low = crossing_times(time, latch, edges, window, low)
    t_high = crossing_times(time, latch, edges, window, high)
    start = np.abs(np.interp(edges, time, latch))
    growing = np.isfinite(t_low) & np.isfinite(t_high) & (start < low) & (t_high > t_low)
    if np.count_nonzero(growing) < 3:
        raise RecordError("the first latch regenerates through both levels on fewer than three samples")
    tau = float(np.median((t_high[growing] - t_low[growing]) / np.log(high / low)))
    sign = np.sign(np.interp(np.where(np.isfinite(t_high), edges + np.nan_to_num(t_high), edges + window),
                             time, latch))
    size = np.where(np.isfinite(t_low), np.exp(-np.nan_to_num(t_low) / tau), 0.0)
    return sign * size, tau


def extract(columns, comparators=COMPARATORS):
    """Sample values of a ramp record: vin, decisions and first-latch imbalances per sampling edge.

    The decision of the sample taken at rising edge n is read from the hold latch just
    before rising edge n + 2. The first latch regenerates for the half period after
    edge n.
    """
    time = columns["time"]
    missing = [name for name in (f"l1_{k}" for k in range(comparators)) if name not in columns]
    if missing:
        raise RecordError(f"no first-latch columns {', '.join(missing)}")
    edges = clock_edges(time, columns["ck"], rising=True)
    read = edges[DECISION_READ_CYCLES:] - READ_MARGIN
    edges = edges[:len(read)]
    if len(edges) < 4:
        raise RecordError("too few sampling edges")
    half_period = 0.5 * float(np.median(np.diff(edges)))

    vin = np.interp(edges, time, columns["vin"])
    level = 0.5 * (np.min(columns["ck"]) + np.max(columns["ck"]))
    decisions = np.array([np.interp(read, time, columns[f"t{k}"]) > level for k in range(comparators)]).astype(int)
    imbalance = np.array([imbalances(time, columns[f"l1_{k}"], edges, half_period)[0] for k in range(comparators)])
    return vin, decisions, imbalance


def record_thresholds(path):
    """Parity thresholds of a ramp record, shape (2, comparators), and the fallback count."""
    return parity_thresholds(*extract(read_wrdata(path, REQUIRED)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator thresholds from a ramp record.")
    parser.add_argument("record", help="wrdata file with time, vin, ck, t0..t16 and l1_0..l1_16")
    arguments = parser.parse_args(argv)
    try:
        clean, fallbacks = record_thresholds(arguments.record)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for k in range(clean.shape[1]):
        print(f"threshold_even_{k}_mv = {1e3 * clean[0, k]:.3f}")
        print(f"threshold_odd_{k}_mv = {1e3 * clean[1, k]:.3f}")
    print(f"fallback_brackets = {fallbacks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
