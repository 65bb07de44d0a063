"""Ripple shift: parity thresholds of rippled ramps against the clean ramp of the same run."""

import argparse
import sys
from pathlib import Path

from .records import RecordError, read_wrdata
from .thresholds import extract, parity_thresholds, ripple_shift
from .transfer import COMPARATORS

ALIGNMENTS = ("falling", "rising")
REQUIRED = ("vin", "ck") + tuple(f"t{k}" for k in range(COMPARATORS))


def record_thresholds(path):
    return parity_thresholds(*extract(read_wrdata(path, REQUIRED)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold shift under supply ripple.")
    parser.add_argument("folder", help="folder with ramp_clean.txt, ramp_falling.txt and ramp_rising.txt")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        clean = record_thresholds(folder / "ramp_clean.txt")
        shifts = {name: ripple_shift(clean, record_thresholds(folder / f"ramp_{name}.txt")) for name in ALIGNMENTS}
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in shifts.items():
        print(f"shift_{name}_mv = {1e3 * value:.4f}")
    print(f"shift_mv = {1e3 * max(shifts.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
