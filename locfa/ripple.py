"""Ripple shift: the same ramp, clean and under supply ripple at two alignments, in parallel runs.

The three ramps of one sample run as three ngspice processes from one header, so they
draw the same mismatch. The ladder taps at t = 0 depend only on that draw, and the
shift is refused unless they agree.
"""

import argparse
import os
import sys
from pathlib import Path

from .records import RecordError
from .runs import check_runs, deck, run_decks
from .thresholds import MAX_FALLBACKS, record_thresholds, ripple_shift

ALIGNMENTS = {"clean": 0, "falling": 1, "rising": 2}

# samples before 12 ns are left out: at ss_cold the first decisions after PD release
# are not yet the comparators' own. The deck holds VIN at 0.78 V until 16 ns, so each
# comparator still has samples of both parities below its threshold.
FIRST_SAMPLE = 12e-9
FINGERPRINT_TOLERANCE_UV = 0.5


def fingerprint(log):
    for line in Path(log).read_text().splitlines():
        if line.startswith("fingerprint:"):
            try:
                values = [float(value) for value in line.split()[1:]]
            except ValueError:
                break
            if values:
                return values
            break
    raise RecordError(f"{log}: no readable fingerprint line")


def same_draw(prints, reference, name_of_reference="clean"):
    for name, values in prints.items():
        if len(values) != len(reference) or max(abs(a - b) for a, b in zip(values, reference)) > FINGERPRINT_TOLERANCE_UV:
            raise RecordError(f"the {name} run drew another mismatch than the {name_of_reference} one")


def run_all(template, folder, header, netlist, root, pdk_root):
    """Start the three runs side by side, one thread each, and wait for all of them."""
    decks = {name: deck(template, header, netlist, {".param alignment=0": f".param alignment={alignment}"})
             for name, alignment in ALIGNMENTS.items()}
    _, statuses = run_decks(decks, folder, root, pdk_root, parallel=len(decks))
    check_runs(folder, statuses)


def shifts(folder):
    runs = {name: Path(folder) / name for name in ALIGNMENTS}
    prints = {name: fingerprint(run / "run.log") for name, run in runs.items()}
    same_draw(prints, prints["clean"])
    thresholds, fallbacks = {}, 0
    for name, run in runs.items():
        thresholds[name], count = record_thresholds(run / "ramp.txt", start=FIRST_SAMPLE)
        fallbacks += count
    if fallbacks > MAX_FALLBACKS:
        raise RecordError(f"{fallbacks} brackets fell back to their middle, more than {MAX_FALLBACKS}")
    clean = thresholds["clean"]
    result = {name: ripple_shift(clean, thresholds[name]) for name in ("falling", "rising")}
    result["clean_parity"] = float(abs(clean[0] - clean[1]).max())
    result["fallbacks"] = fallbacks
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold shift under supply ripple, from three ramps.")
    parser.add_argument("deck", help="the ripple deck, with a '.param alignment=0' line")
    parser.add_argument("--analyse-only", action="store_true", help="read the runs already in SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        if not arguments.analyse_only:
            run_all(arguments.deck, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    Path.cwd(), os.environ.get("PDK_ROOT", "/opt/pdk"))
        result = shifts(folder)
    except (RecordError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"shift_falling_mv = {1e3 * result['falling']:.4f}")
    print(f"shift_rising_mv = {1e3 * result['rising']:.4f}")
    print(f"clean_parity_mv = {1e3 * result['clean_parity']:.4f}")
    print(f"fallback_brackets = {result['fallbacks']}")
    print(f"shift_mv = {1e3 * max(result['falling'], result['rising']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
