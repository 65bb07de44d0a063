"""Wake-up: time from the last PD release to DATA_VALID, and bad codes while it is high.

Every PD pulse after the first release must find DATA_VALID high, so that each one
tests a valid DATA_VALID being dropped; a record in which one does not is refused.
"""

import argparse
import sys

import numpy as np

from .ramp import OUTPUTS, read_samples
from .records import RecordError, crossings, read_wrdata
from .transfer import bin_distance_lsb

PULSE_LOOKBACK = 100e-12


def analyse(columns, level=1.2):
    time = columns["time"]
    releases = crossings(time, columns["pdin"], 0.5 * level, rising=False)
    if len(releases) == 0:
        raise RecordError("PD is never released")
    release = releases[-1]
    asserted = crossings(time, columns["pdin"], 0.5 * level, rising=True)
    asserted = asserted[asserted > releases[0]]
    before = np.interp(asserted - PULSE_LOOKBACK, time, columns["dv"])
    if np.any(before < 0.5 * level):
        late = ", ".join(f"{1e9 * t:.1f}" for t in asserted[before < 0.5 * level])
        raise RecordError(f"PD pulses at {late} ns arrive while DATA_VALID is low")
    rises = crossings(time, columns["dv"], 0.5 * level, rising=True)
    rises = rises[rises > release]
    valid_ns = 1e9 * (rises[0] - release) if len(rises) else np.inf

    _, vin, code, impossible, judged = read_samples(columns, level=level)
    error = bin_distance_lsb(vin, code)
    bad = judged & ((error > 1.0) | impossible)
    return {"valid_ns": valid_ns, "bad_codes": int(np.count_nonzero(bad)), "judged_samples": int(np.count_nonzero(judged)),
            "pulses": len(asserted)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a wake-up record.")
    parser.add_argument("record", help="wrdata file with time, vin, pdin, ck, ckd, code0..3, unr, ovr, dv")
    parser.add_argument("--level", type=float, default=1.2, help="logic high of the bridged outputs (V)")
    arguments = parser.parse_args(argv)
    try:
        figures = analyse(read_wrdata(arguments.record, ("vin", "pdin", "ck", "ckd") + OUTPUTS), arguments.level)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not np.isfinite(figures["valid_ns"]):
        print("error: DATA_VALID never rises after the last PD release", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
