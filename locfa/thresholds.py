"""Comparator thresholds from a ramp record, and the ripple shift by sampling parity.

A threshold is bracketed by the samples between which the comparator's decision
flips, then refined by interpolating the first latch's differential output, taken a
fixed time into regeneration, across that bracket. The refinement never leaves the
bracket, because the decision includes the offset of the cross-coupled pair, which
the latch output before regeneration does not.
"""

import argparse
import sys

import numpy as np

from .records import RecordError, read_wrdata
from .sampling import clock_edges
from .transfer import COMPARATORS

DECISION_READ_CYCLES = 2
REGENERATION_TIME = 250e-12
REQUIRED = ("time", "vin", "ck") + tuple(f"t{k}" for k in range(COMPARATORS))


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


def threshold(vin, decisions, latch=None):
    """Threshold of one comparator on a rising ramp."""
    vin = np.asarray(vin, dtype=float)
    b = flip_bracket(decisions)
    low, high = vin[b - 1], vin[b]
    if latch is None:
        return 0.5 * (low + high)
    v_low, v_high = latch[b - 1], latch[b]
    if not (v_low < 0.0 < v_high):
        return 0.5 * (low + high)
    estimate = low + (high - low) * (-v_low) / (v_high - v_low)
    return float(np.clip(estimate, low, high))


def thresholds(vin, decisions, latch=None):
    """Thresholds of every comparator; decisions and latch are (comparators, samples)."""
    decisions = np.asarray(decisions)
    return np.array([threshold(vin, decisions[k], None if latch is None else latch[k])
                     for k in range(decisions.shape[0])])


def parity_thresholds(vin, decisions, latch=None):
    """Thresholds from even and from odd sampling edges apart, shape (2, comparators)."""
    vin = np.asarray(vin, dtype=float)
    decisions = np.asarray(decisions)
    result = []
    for parity in (0, 1):
        pick = slice(parity, None, 2)
        result.append(thresholds(vin[pick], decisions[:, pick], None if latch is None else np.asarray(latch)[:, pick]))
    return np.array(result)


def ripple_shift(clean, rippled):
    """Largest threshold shift over both parities and every comparator."""
    clean, rippled = np.asarray(clean, dtype=float), np.asarray(rippled, dtype=float)
    if clean.shape != rippled.shape:
        raise RecordError("clean and rippled thresholds differ in shape")
    return float(np.max(np.abs(rippled - clean)))


def extract(columns, comparators=COMPARATORS, regeneration_time=REGENERATION_TIME):
    """Sample values of a ramp record: vin, decisions and latch outputs per sampling edge.

    The decision of the sample taken at rising edge n is read from the hold latch just
    before rising edge n + 2; the first latch is read regeneration_time after edge n.
    """
    time = columns["time"]
    edges = clock_edges(time, columns["ck"], rising=True)
    read = edges[DECISION_READ_CYCLES:] - 50e-12
    edges = edges[:len(read)]
    if len(edges) < 4:
        raise RecordError("too few sampling edges")

    vin = np.interp(edges, time, columns["vin"])
    level = 0.5 * (np.min(columns["ck"]) + np.max(columns["ck"]))
    decisions = np.array([np.interp(read, time, columns[f"t{k}"]) > level for k in range(comparators)]).astype(int)
    latch = None
    if all(f"l1_{k}" in columns for k in range(comparators)):
        latch = np.array([np.interp(edges + regeneration_time, time, columns[f"l1_{k}"]) for k in range(comparators)])
    return vin, decisions, latch


def record_thresholds(path):
    """Parity thresholds of a ramp record, shape (2, comparators)."""
    return parity_thresholds(*extract(read_wrdata(path, REQUIRED)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator thresholds from a ramp record.")
    parser.add_argument("record", help="wrdata file with time, vin, ck, t0..t16 and optionally l1_0..l1_16")
    arguments = parser.parse_args(argv)
    try:
        clean = record_thresholds(arguments.record)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for k in range(clean.shape[1]):
        print(f"threshold_even_{k}_mv = {1e3 * clean[0, k]:.3f}")
        print(f"threshold_odd_{k}_mv = {1e3 * clean[1, k]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
