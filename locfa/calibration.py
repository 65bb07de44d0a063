"""Calibration of the ramp threshold estimator on the circuit, outside CI.

Each comparator's threshold is found by a DC bisection of VIN on its decision, with
the mismatch draw of the ramps (same corner header, same seed, same netlist order).
The clean ramp's parity thresholds are compared with it, and a ramp with a known
square wave on VIN must read that square wave back.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .offset import decision
from .records import RecordError, read_wrdata
from .ripple import FIRST_SAMPLE, fingerprint, same_draw
from .runs import check_runs, deck, run_decks
from .sampling import clock_edges
from .thresholds import record_thresholds
from .transfer import COMPARATORS, threshold as ideal_threshold

SPAN = 0.0256
STEPS = 10
LEAD_IN = 20e-9
STEP_TIME = 10e-9
SETTLE = 0.5e-9
LEVEL_TOLERANCE = 1e-9
SQUARE = 0.003


def read_bisection(log):
    """The logged steps of one bisection: step, level and three decisions each."""
    path = Path(log)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    rows = []
    for line in path.read_text().splitlines():
        if not line.startswith("bisect:"):
            continue
        fields = line.split()[1:]
        if len(fields) != 5:
            raise RecordError(f"{path}: bisection line with {len(fields)} fields: {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}: unreadable bisection line {line!r}") from None
        rows.append(dict(zip(("step", "level", "first", "second", "third"), values)))
    if [int(row["step"]) for row in rows] != list(range(STEPS)):
        raise RecordError(f"{path}: expected steps 0 to {STEPS - 1}, found {len(rows)} lines")
    return rows


def search(rows, tap, supply):
    """Source level of the threshold, recomputed from the logged decisions."""
    low, high = -SPAN, SPAN
    for row in rows:
        middle = 0.5 * (low + high)
        if abs(row["level"] - (tap + middle)) > LEVEL_TOLERANCE:
            raise RecordError(f"step {int(row['step'])}: level {row['level']} differs from the search's {tap + middle}")
        high, low = (middle, low) if decision(row, supply) else (high, middle)
    if high == SPAN or low == -SPAN:
        raise RecordError("the threshold lies outside the search range")
    return tap + 0.5 * (low + high)


def input_offset(record, rows):
    """Mean of VIN at the sampling edges less the source level, over every settled step.

    The ramp's thresholds are VIN at the sampling edge, which carries the kick of the
    preamps through the 50 ohm source, so the bisection is referred to the same node.
    """
    columns = read_wrdata(record, ("vin", "ck"))
    edges = clock_edges(columns["time"], columns["ck"], rising=True)
    vin = np.interp(edges, columns["time"], columns["vin"])
    differences = []
    for row in rows:
        start = LEAD_IN + STEP_TIME * row["step"] if row["step"] > 0 else 0.0
        end = LEAD_IN + STEP_TIME * (row["step"] + 1)
        inside = (edges > start + SETTLE) & (edges < end)
        differences.extend(vin[inside] - row["level"])
    if not differences:
        raise RecordError(f"{record}: no sampling edge inside the steps")
    return float(np.mean(differences))


def bisection_threshold(folder, comparator, supply):
    rows = read_bisection(Path(folder) / "run.log")
    level = search(rows, ideal_threshold(comparator), supply)
    return level + input_offset(Path(folder) / "bisection.txt", rows)


def jobs(arguments, header, netlist):
    decks = {}
    for k in arguments.comparators:
        lines = {"set comparator = 8": f"set comparator = {k}", "set node = t8": f"set node = t{k}"}
        decks[f"bisect_{k:02d}"] = deck(arguments.bisection, header, netlist, lines)
    for k in arguments.reference:
        lines = {"set comparator = 8": f"set comparator = {k}", "set node = t8": f"set node = t{k}",
                 ".options reltol=1e-3": ".options reltol=1e-4"}
        decks[f"reference_{k:02d}"] = deck(arguments.bisection, header, netlist, lines)
    decks["clean"] = deck(arguments.ramp, header, netlist)
    decks["square"] = deck(arguments.ramp, header, netlist, {".param square=0": f".param square={arguments.square}"})
    for name, path in arguments.extra:
        decks[name] = deck(path, header, netlist)
    return decks


def analyse(folder, arguments, supply):
    folder = Path(folder)
    figures = {}
    reference = fingerprint(folder / "clean" / "run.log")
    names = ["square"] + [name for name, _ in arguments.extra]
    names += [f"bisect_{k:02d}" for k in arguments.comparators] + [f"reference_{k:02d}" for k in arguments.reference]
    same_draw({name: fingerprint(folder / name / "run.log") for name in names}, reference, "clean ramp")

    bisected = {k: bisection_threshold(folder / f"bisect_{k:02d}", k, supply) for k in arguments.comparators}
    for k in arguments.reference:
        tight = bisection_threshold(folder / f"reference_{k:02d}", k, supply)
        figures[f"reference_difference_{k}_mv"] = 1e3 * (tight - bisected[k])

    table = []
    clean, clean_fallbacks = record_thresholds(folder / "clean" / "ramp.txt", start=FIRST_SAMPLE)
    errors = np.array([[clean[p, k] - bisected[k] for k in arguments.comparators] for p in (0, 1)])
    figures["threshold_error_mv"] = 1e3 * float(np.max(np.abs(errors)))
    if getattr(arguments, "aperture", None) is not None:
        lag = ramp_slope(folder / "clean" / "ramp.txt", FIRST_SAMPLE) * arguments.aperture
        figures["aperture_threshold_error_mv"] = 1e3 * float(np.max(np.abs(errors - lag)))
    figures["clean_parity_mv"] = 1e3 * float(np.max(np.abs(clean[0] - clean[1])))
    figures["clean_fallbacks"] = clean_fallbacks

    square, square_fallbacks, expected = square_readback(folder / "square" / "ramp.txt", clean)
    figures["square_error_mv"] = 1e3 * float(np.max(np.abs(square)))
    figures["square_expected_mv"] = 1e3 * expected
    figures["square_fallbacks"] = square_fallbacks

    for name, _ in arguments.extra:
        other, fallbacks = record_thresholds(folder / name / "ramp.txt", start=FIRST_SAMPLE)
        figures[f"{name}_threshold_error_mv"] = 1e3 * float(np.max(np.abs(
            [[other[p, k] - bisected[k] for k in arguments.comparators] for p in (0, 1)])))
        figures[f"{name}_fallbacks"] = fallbacks

    for index, k in enumerate(arguments.comparators):
        table.append((k, bisected[k], clean[0, k], clean[1, k], errors[0, index], errors[1, index]))
    return figures, table


def ramp_slope(record, start):
    """VIN's slope between sampling edges two periods apart, so that neither the kick at the
    edges nor a difference between even and odd samples enters it."""
    columns = read_wrdata(record, ("vin", "ck"))
    edges = clock_edges(columns["time"], columns["ck"], rising=True)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise RecordError(f"{record}: too few sampling edges for a slope")
    vin = np.interp(edges, columns["time"], columns["vin"])
    return float(np.median((vin[2:] - vin[:-2]) / (edges[2:] - edges[:-2])))


def square_readback(record, clean):
    """Error of the square run's parity shifts against the square wave at the sampling edges."""
    columns = read_wrdata(record, ("square", "ck"))
    edges = clock_edges(columns["time"], columns["ck"], rising=True)
    level = np.interp(edges, columns["time"], columns["square"])
    expected = []
    for parity in (0, 1):
        values = level[parity::2][2:]
        if np.ptp(values) > 0.1 * np.max(np.abs(values)):
            raise RecordError(f"{record}: the square wave is not constant on parity {parity}")
        expected.append(-float(np.mean(values)))
    square, fallbacks = record_thresholds(record, start=FIRST_SAMPLE)
    error = (square - clean) - np.array(expected)[:, None]
    return error, fallbacks, abs(expected[0])


def comparator_list(text):
    if "-" in text:
        first, last = (int(part) for part in text.split("-"))
        return list(range(first, last + 1))
    return [int(part) for part in text.split(",") if part]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate the ramp threshold estimator against DC bisections.")
    parser.add_argument("ramp", help="the ripple deck, with '.param alignment=0' and '.param square=0' lines")
    parser.add_argument("bisection", help="the bisection deck")
    parser.add_argument("--comparators", type=comparator_list, default=list(range(COMPARATORS)))
    parser.add_argument("--reference", type=comparator_list, default=[],
                        help="comparators bisected again at reltol 1e-4")
    parser.add_argument("--square", type=float, default=SQUARE, help="square wave amplitude on VIN (V)")
    parser.add_argument("--extra", action="append", default=[], type=lambda text: tuple(text.split("=", 1)),
                        help="NAME=DECK, another clean ramp judged against the same bisections")
    parser.add_argument("--analyse-only", action="store_true", help="read the runs already in SIGNOFF_DIR")
    parser.add_argument("--only", type=lambda text: text.split(","), default=None,
                        help="run only these runs, then read them all, to repeat one that failed")
    parser.add_argument("--parallel", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--table", help="write the thresholds of every comparator here")
    parser.add_argument("--aperture", type=float, default=None,
                        help="also judge the clean thresholds referred to VIN this long before the edge (s)")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        seed = os.environ.get("SIGNOFF_SEED", "?")
        if not arguments.analyse_only:
            decks = jobs(arguments, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
            if arguments.only:
                unknown = set(arguments.only) - set(decks)
                if unknown:
                    raise RecordError(f"no runs named {', '.join(sorted(unknown))}")
                decks = {name: text for name, text in decks.items() if name in arguments.only}
            cpu, statuses = run_decks(decks, folder, Path.cwd(), os.environ.get("PDK_ROOT", "/opt/pdk"),
                                      parallel=arguments.parallel,
                                      slots=Path.cwd() / "build" / "slots", note=f"calibration, seed {seed}")
            with open(Path(folder) / "cpu.txt", "a") as handle:
                for name, seconds in cpu.items():
                    handle.write(f"{name} {seconds:.1f}\n")
            check_runs(folder, statuses)
        figures, table = analyse(folder, arguments, supply)
    except (RecordError, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if arguments.table:
        np.savetxt(arguments.table, np.array(table), fmt=["%d", "%.6f", "%.6f", "%.6f", "%.6f", "%.6f"],
                   header="comparator bisection even odd even_error odd_error")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
