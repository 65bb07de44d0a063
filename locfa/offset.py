"""Comparator offset from the bisection steps that the offset deck logs.

The deck runs its whole search inside one transient, pausing it to move the input,
so every step sees the same mismatch draw.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .records import RecordError

STEPS = 8
FIELDS = ("step", "middle", "first", "second", "third", "vtap", "common", "spread")


def read_steps(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    rows = []
    for line in path.read_text().splitlines():
        if not line.startswith("bisect:"):
            continue
        fields = line.split()[1:]
        if len(fields) != len(FIELDS):
            raise RecordError(f"{path}: bisection line with {len(fields)} fields: {line!r}")
        try:
            rows.append(dict(zip(FIELDS, map(float, fields))))
        except ValueError:
            raise RecordError(f"{path}: unreadable bisection line {line!r}") from None
    if [int(row["step"]) for row in rows] != list(range(STEPS)):
        raise RecordError(f"{path}: expected steps 0 to {STEPS - 1}, found {len(rows)} lines")
    return rows


def decision(row, supply):
    """Majority of three cycles; an input within the comparator's resolution may flip between them."""
    levels = np.array([row["first"], row["second"], row["third"]])
    if np.any((levels > 0.3 * supply) & (levels < 0.7 * supply)):
        raise RecordError(f"step {int(row['step'])}: a decision between logic levels")
    return bool(np.count_nonzero(levels > 0.5 * supply) >= 2)


def offset(rows, supply, span=0.02):
    """Input-referred offset in volts."""
    low, high = -span, span
    for row in rows[:STEPS]:
        middle = 0.5 * (low + high)
        if abs(row["middle"] - middle) > 1e-6:
            raise RecordError(f"step {int(row['step'])}: input {row['middle']} differs from the search's {middle}")
        if decision(row, supply):
            high = middle
        else:
            low = middle
    if high == span or low == -span:
        raise RecordError("the threshold lies outside the search range")

    last = rows[STEPS - 1]
    return last["common"] + 0.5 * (low + high) - last["vtap"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset of one comparator from its bisection log.")
    parser.add_argument("log", help="ngspice log holding the bisect: lines")
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    arguments = parser.parse_args(argv)
    try:
        value = offset(read_steps(arguments.log), arguments.supply)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"offset_mv = {1e3 * value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
