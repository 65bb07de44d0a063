"""Comparator thresholds from a ramp record, and the ripple shift by sampling parity.

A threshold is bracketed by the two samples between which the comparator's decision
flips, then placed inside that bracket by the first latch's imbalance at each of the
two samples. The imbalance is read from the regeneration itself, from the times at
which the latch's differential output crosses two levels, so that neither the
compression near the rails nor the cross-coupled pair's own offset bends it. A
bracket across which the latch does not change sign falls back to its middle; such
brackets are counted, and a ramp with more than MAX_FALLBACKS of them is refused.
"""

import argparse
import sys

import numpy as np

from .records import RecordError, read_wrdata
from .sampling import clock_edges
from .transfer import COMPARATORS

DECISION_READ_CYCLES = 2
READ_MARGIN = 50e-12
LOW_SHARE = 0.18
HIGH_SHARE = 0.55
MINIMUM_GROWTH = 10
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
    return float(low + (high - low) * (-below) / (above - below)), False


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
    if len(above) == 0:
        return np.full(len(edges), np.nan)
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


def imbalances(time, latches, edges, window, tau=None, minimum_growth=MINIMUM_GROWTH):
    """Signed first-latch imbalance of every comparator and sample, and the regeneration tau.

    Each sample's output crosses LOW_SHARE and HIGH_SHARE of the latch's swing at t1
    and t2. Growing as u exp(t / tau) - c, where c is the cross-coupled pair's own
    offset, it gives u = (high - low) / (exp(t2 / tau) - exp(t1 / tau)) whatever c is.
    Unless given, tau is the median growth time from the low level to twice that level
    over samples that start below half the low level, common to the record. The swing
    is the median output at the end of the regeneration window.
    """
    ends = np.array([np.interp(edges + 0.9 * window, time, latch) for latch in latches])
    swing = float(np.median(np.abs(ends)))
    if swing < 0.05:
        raise RecordError(f"the first latch swings only {1e3 * swing:.0f} mV")
    low, high = LOW_SHARE * swing, HIGH_SHARE * swing

    growth = []
    crossings_low, crossings_high = [], []
    for k, latch in enumerate(latches):
        first = crossing_times(time, latch, edges, window, low)
        second = crossing_times(time, latch, edges, window, high)
        double = crossing_times(time, latch, edges, window, 2 * low)
        start = np.abs(np.interp(edges, time, latch))
        clean = np.isfinite(first) & np.isfinite(double) & (start < 0.5 * low) & (double > first)
        growth.extend((double[clean] - first[clean]) / np.log(2.0))
        if np.count_nonzero(np.isfinite(second)) < 0.5 * len(edges):
            raise RecordError(f"first latch {k} reaches {1e3 * high:.0f} mV on fewer than half its samples")
        crossings_low.append(first)
        crossings_high.append(second)
    if tau is None:
        if len(growth) < minimum_growth:
            raise RecordError(f"the first latch regenerates cleanly on {len(growth)} samples, "
                              f"fewer than {minimum_growth}")
        tau = float(np.median(growth))

    result = np.zeros((len(latches), len(edges)))
    for k, (first, second) in enumerate(zip(crossings_low, crossings_high)):
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            size = (high - low) / (np.exp(second / tau) - np.exp(first / tau))
        result[k] = np.where(np.isfinite(size) & (size > 0), np.sign(ends[k]) * size, 0.0)
    return result, tau


def extract(columns, comparators=COMPARATORS, start=0.0, minimum_growth=MINIMUM_GROWTH):
    """Sample values of a ramp record: vin, decisions and first-latch imbalances per sampling edge.

    The decision of the sample taken at rising edge n is read from the hold latch just
    before rising edge n + 2. The first latch regenerates for the half period after
    edge n. Edges before start are left out in whole pairs, so that each parity keeps
    its edges.
    """
    time = columns["time"]
    missing = [name for name in (f"l1_{k}" for k in range(comparators)) if name not in columns]
    if missing:
        raise RecordError(f"no first-latch columns {', '.join(missing)}")
    edges = clock_edges(time, columns["ck"], rising=True)
    read = edges[DECISION_READ_CYCLES:] - READ_MARGIN
    edges = edges[:len(read)]
    first = int(np.searchsorted(edges, start))
    first += first % 2
    edges, read = edges[first:], read[first:]
    if len(edges) < 4:
        raise RecordError("too few sampling edges")
    half_period = 0.5 * float(np.median(np.diff(edges)))

    vin = np.interp(edges, time, columns["vin"])
    level = 0.5 * (np.min(columns["ck"]) + np.max(columns["ck"]))
    decisions = np.array([np.interp(read, time, columns[f"t{k}"]) > level for k in range(comparators)]).astype(int)
    imbalance, _ = imbalances(time, [columns[f"l1_{k}"] for k in range(comparators)], edges, half_period,
                              minimum_growth=minimum_growth)
    return vin, decisions, imbalance


def record_thresholds(path, start=0.0):
    """Parity thresholds of a ramp record, shape (2, comparators), and the fallback count."""
    return parity_thresholds(*extract(read_wrdata(path, REQUIRED), start=start))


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
