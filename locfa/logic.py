"""Logic bench: the encoder's RTL against the model, cycle by cycle, and its reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from .encoder import COMPARATORS, Encoder, EncoderError, thermometer

ROOT = Path(__file__).resolve().parents[1]
ENCODER = ROOT / "rtl" / "locfa_encoder.sv"
VECTOR_BENCH = ROOT / "tb" / "locfa_encoder_vectors_tb.sv"
RESET_BENCH = ROOT / "tb" / "locfa_encoder_reset_tb.sv"

# bench timing, ps after the rising ckd edge of each 2 ns cycle
FALL_PS = 1000
PRINT_PS = 1950
PERIOD_PS = 2000

LEVELS = range(-1, COMPARATORS)
BUBBLE_REACH = 3
SEED = 5
REPORT_LIMIT = 10


class LogicError(Exception):
    pass


@dataclass
class Vector:
    """One ckd cycle: decisions, two pd settings (level, ps) in time order, and what the pattern means.

    level is the pattern's ideal reading and wrong lists its wrong comparators. group names
    a ramp whose readings are judged together.
    """

    bits: np.ndarray
    pd: tuple
    level: int = None
    wrong: tuple = ()
    group: str = None

    @property
    def distance(self):
        return max((k - self.level if k > self.level else self.level + 1 - k for k in self.wrong), default=0)


class Stream:
    def __init__(self):
        self.vectors = []
        self.pd = 0

    def add(self, bits, level=None, group=None, pd=None):
        bits = np.asarray(bits, int)
        wrong = () if level is None else tuple(int(k) for k in np.flatnonzero(bits != thermometer(level)))
        if pd is None:
            settings = ((self.pd, 0), (self.pd, 100))
        elif len(pd) == 1:
            settings = ((self.pd, 0), pd[0])
        else:
            settings = tuple(pd)
        self.pd = settings[-1][0]
        self.vectors.append(Vector(bits, settings, level, wrong, group))

    def level(self, level, wrong=(), group=None, pd=None):
        bits = thermometer(level)
        bits[list(wrong)] ^= 1
        self.add(bits, level, group, pd)


# vectors

def window(level):
    return [k for k in range(level - BUBBLE_REACH + 1, level + BUBBLE_REACH + 1) if 0 <= k < COMPARATORS]


def near_edge_patterns():
    """Every set of up to two wrong comparators within three places of the edge, at every level."""
    for level in LEVELS:
        for count in range(3):
            for wrong in combinations(window(level), count):
                yield level, wrong


def ramps(stream):
    for level in LEVELS:
        stream.level(level)
        stream.level(level)
    for level in reversed(LEVELS):
        stream.level(level)
        stream.level(level)
    for level in list(LEVELS) + list(reversed(LEVELS)):
        stream.level(level)


def single_bubbles(stream):
    for level in LEVELS:
        for k in range(COMPARATORS):
            stream.level(level, (k,))
            stream.level(level)


def double_bubbles(stream):
    for level, wrong in near_edge_patterns():
        stream.level(level, wrong)


def stuck_comparators(stream):
    for k in range(COMPARATORS):
        for stuck in (0, 1):
            for level in LEVELS:
                bits = thermometer(level)
                bits[k] = stuck
                stream.add(bits, level, f"stuck {k} {stuck}")
            stream.level(-1)


def swapped_thresholds(stream):
    """Thresholds k and k + 1 moved past each other by 0.6 and 1 LSB, vin in 0.1 LSB steps."""
    vin = np.arange(-15, 176) / 10.0 + 0.05
    for k in range(COMPARATORS - 1):
        for shift in (0.6, 1.0):
            thresholds = np.arange(COMPARATORS, dtype=float)
            thresholds[k] += shift
            thresholds[k + 1] -= shift
            previous = None
            for value in vin:
                bits = (value > thresholds).astype(int)
                if previous is not None and np.array_equal(bits, previous):
                    continue
                stream.add(bits, int(np.clip(np.floor(value), -1, 16)), f"swapped {k} {shift}")
                previous = bits
            stream.level(-1)


def random_levels(stream, rng, count):
    patterns = list(near_edge_patterns())
    for index in rng.integers(0, len(patterns), count):
        stream.level(*patterns[index])


def power_down(stream, rng):
    """pd pulses at different phases of ckd, some while the wake counter still runs.

    Each pulse gives its first cycle's pd settings, the cycles held in pd after it and the
    cycles run after the release. A pulse that ends within its first cycle holds nothing.
    """
    pulses = [
        (((1, 300), (0, 700)), 0, 24),
        (((1, 1200), (0, 1800)), 0, 24),
        (((1, 990), (1, 1990)), 1, 24),
        (((1, 1010), (1, 1500)), 3, 10),
        (((1, 50), (1, 60)), 2, 6),
        (((1, 1960), (1, 1970)), 10, 30),
        (((1, 400), (1, 500)), 1, 24),
        (((1, 1500), (0, 1990)), 0, 24),
    ]
    releases = [(0, 1010), (0, 990), (0, 400), (0, 1500), (0, 1960)]
    patterns = list(near_edge_patterns())
    choices = iter(rng.integers(0, len(patterns), sum(2 + held + after for _, held, after in pulses)))
    for number, (first, held, after) in enumerate(pulses):
        stream.level(*patterns[next(choices)], pd=first)
        for _ in range(held):
            stream.level(*patterns[next(choices)])
        if stream.pd:
            stream.level(*patterns[next(choices)], pd=(releases[number % len(releases)],))
        for _ in range(after):
            stream.level(*patterns[next(choices)])


def generate(seed=SEED):
    stream = Stream()
    stream.level(-1, pd=((1, 100), (1, 1500)))
    for _ in range(3):
        stream.level(-1)
    stream.level(-1, pd=((0, 600),))
    rng = np.random.default_rng(seed)
    random_levels(stream, rng, 20)
    ramps(stream)
    single_bubbles(stream)
    double_bubbles(stream)
    stuck_comparators(stream)
    swapped_thresholds(stream)
    random_levels(stream, rng, 200)
    power_down(stream, rng)
    random_levels(stream, rng, 40)
    return stream.vectors


def check_vectors(vectors):
    for n, vector in enumerate(vectors):
        if len(vector.bits) != COMPARATORS or not np.all((vector.bits == 0) | (vector.bits == 1)):
            raise LogicError(f"vector {n} does not hold {COMPARATORS} decisions")
        (first_level, first_ps), (second_level, second_ps) = vector.pd
        if {first_level, second_level} - {0, 1}:
            raise LogicError(f"vector {n} sets pd to something else than 0 or 1")
        if not 0 <= first_ps < second_ps < PERIOD_PS or {first_ps, second_ps} & {FALL_PS, PRINT_PS}:
            raise LogicError(f"vector {n} sets pd at {first_ps} and {second_ps} ps")


def write_vectors(path, vectors):
    check_vectors(vectors)
    lines = []
    for vector in vectors:
        value = int(np.dot(vector.bits, 1 << np.arange(COMPARATORS)))
        (first_level, first_ps), (second_level, second_ps) = vector.pd
        lines.append(f"{value:05x} {first_level} {first_ps} {second_level} {second_ps}\n")
    Path(path).write_text("".join(lines))


# model

def predict(vectors):
    """Outputs (code, unr, ovr, data_valid) that the bench prints at the end of every cycle."""
    check_vectors(vectors)
    encoder = Encoder()
    rows = []
    for vector in vectors:
        events = [(ps, "pd", level) for level, ps in vector.pd] + [(FALL_PS, "fall", None), (PRINT_PS, "print", None)]
        for _, kind, level in sorted(events, key=lambda event: event[0]):
            if kind == "pd":
                encoder.set_pd(level)
            elif kind == "fall":
                encoder.fall(vector.bits)
            else:
                try:
                    rows.append(encoder.outputs())
                except EncoderError as error:
                    raise LogicError(f"cycle {len(rows)}: {error}") from None
    return np.array(rows, dtype=int).reshape(-1, 4)


# readers

def read_outputs(path, count):
    """Printed outputs as an array (count, 4), with -1 for a value holding x or z."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[-1].split() != ["end", str(count)]:
        raise LogicError(f"{path} does not end with the line 'end {count}', so it is truncated")
    if len(lines) != count + 1:
        raise LogicError(f"{path} holds {len(lines) - 1} cycles, not {count}")
    rows = np.empty((count, 4), dtype=int)
    for n, line in enumerate(lines[:-1]):
        fields = line.split()
        if not re.fullmatch(r"[01xz]{4}( [01xz]){3}", " ".join(fields[1:])) or fields[0] != str(n):
            raise LogicError(f"{path}, line {n + 1} is not 'cycle code unr ovr data_valid': {line[:80]!r}")
        rows[n] = [int(field, 2) if set(field) <= {"0", "1"} else -1 for field in fields[1:]]
    return rows


def read_reset(text):
    """samples, unknown_outputs and reset_failures of the reset test, checked against its event lines."""
    found = {}
    for name in ("samples", "unknown_outputs", "reset_failures"):
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(values) != 1:
            raise LogicError(f"the reset test printed {name} {len(values)} times, not once")
        found[name] = int(values[0])
    listed = sum(int(count) for count in re.findall(r"(?m)^(\d+) unknown outputs ", text))
    if listed != found["unknown_outputs"]:
        raise LogicError(f"the reset test lists {listed} unknown outputs but counts {found['unknown_outputs']}")
    if found["samples"] == 0:
        raise LogicError("the reset test took no samples")
    return found


# comparison and the bench's own checks

def mismatches(expected, printed):
    """Indices of the cycles whose printed outputs differ from the model's in any output."""
    if expected.shape != printed.shape:
        raise LogicError(f"{printed.shape[0]} cycles printed, {expected.shape[0]} predicted")
    return np.flatnonzero(np.any(expected != printed, axis=1))


def quiet_cycles(vectors):
    """Cycles during which pd stays low from start to end."""
    level = None
    quiet = []
    for vector in vectors:
        quiet.append(level == 0 and all(setting == 0 for setting, _ in vector.pd))
        level = vector.pd[-1][0]
    return np.array(quiet, dtype=bool)


def readings(vectors, printed):
    """Reading (code, unr, ovr) of each vector, or None where pd touches its capture or the cycle after.

    A decision captured at falling edge n reaches the output registers at falling edge
    n + 1, so it is read from the print of cycle n + 1.
    """
    quiet = quiet_cycles(vectors)
    result = [None] * len(vectors)
    for n in range(len(vectors) - 1):
        if quiet[n] and quiet[n + 1]:
            result[n] = tuple(int(value) for value in printed[n + 1, :3])
    return result


def extended(reading):
    """-1 with UNR, 16 with OVR, else CODE, and None for unknown or contradictory flags."""
    code, unr, ovr = reading
    if -1 in reading or (unr and (ovr or code != 0)) or (ovr and code != 15):
        return None
    return -1 if unr else 16 if ovr else code


def bound_violations(vectors, printed):
    """(checked, violations) of the bubble bound on the printed codes, without the model.

    A reading may differ from the pattern's level by at most its distance (Vector.distance),
    and a lone wrong comparator must cost nothing from three places on. At two places the
    majority outvotes the right comparator between it and the edge instead, which costs 1 LSB.
    """
    checked = 0
    violations = []
    for n, (vector, reading) in enumerate(zip(vectors, readings(vectors, printed))):
        if vector.level is None or reading is None:
            continue
        checked += 1
        value = extended(reading)
        lone = len(vector.wrong) == 1 and vector.distance >= 3
        if value is None or abs(value - vector.level) > vector.distance or (lone and value != vector.level):
            violations.append(n)
    return checked, violations


def ramp_violations(vectors, printed):
    """(ramps, failing ramps): stuck ramps must be monotonic and miss exactly one level, swapped ones be monotonic."""
    groups = {}
    for vector, reading in zip(vectors, readings(vectors, printed)):
        if vector.group is None:
            continue
        if reading is None:
            raise LogicError(f"ramp {vector.group} is interrupted by pd")
        groups.setdefault(vector.group, []).append(extended(reading))
    failing = []
    for name, values in groups.items():
        if None in values or np.any(np.diff(values) < 0):
            failing.append(name)
        elif name.startswith("stuck") and len(LEVELS) - len(set(values)) != 1:
            failing.append(name)
    return len(groups), failing


# simulators

def tool(variable, default):
    command = os.environ.get(variable, default)
    path = shutil.which(command)
    if path is None:
        raise LogicError(f"{command} is not installed")
    return path


def run(command, log):
    result = subprocess.run([str(part) for part in command], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, errors="replace")
    Path(log).write_text(result.stdout)
    return result


def failed(what, result, log):
    tail = "\n".join(result.stdout.strip().splitlines()[-5:])
    return LogicError(f"{what} exited with {result.returncode}, see {log}:\n{tail}")


def run_vector_bench(folder, vectors, encoder=ENCODER):
    vector_file = folder / "vectors.txt"
    output_file = folder / "outputs.txt"
    write_vectors(vector_file, vectors)
    output_file.unlink(missing_ok=True)
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    command = [tool("VERILATOR", "verilator"), "--binary", "--timing", "--sched-zero-delay", "--build-jobs", "1",
               "--top-module", "locfa_encoder_vectors_tb", "-Mdir", build, "-o", "vectors_tb", VECTOR_BENCH, encoder]
    result = run(command, folder / "verilator_build.log")
    if result.returncode != 0 or not (build / "vectors_tb").is_file():
        raise failed("the Verilator build", result, folder / "verilator_build.log")
    result = run([build / "vectors_tb", f"+vectors={vector_file}", f"+outputs={output_file}"],
                 folder / "vectors_tb.log")
    if result.returncode != 0:
        raise failed("the vector bench", result, folder / "vectors_tb.log")
    return read_outputs(output_file, len(vectors))


def run_reset_test(folder, encoder=ENCODER):
    program = folder / "locfa_encoder_reset_tb.vvp"
    program.unlink(missing_ok=True)
    result = run([tool("IVERILOG", "iverilog"), "-g2012", "-o", program, RESET_BENCH, encoder],
                 folder / "reset_build.log")
    if result.returncode != 0 or not program.is_file():
        raise failed("the Icarus build of the reset test", result, folder / "reset_build.log")
    result = run([tool("VVP", "vvp"), "-n", program], folder / "reset_tb.log")
    counts = read_reset(result.stdout)
    complaints = counts["unknown_outputs"] + counts["reset_failures"]
    if (result.returncode != 0) != (complaints != 0):
        raise failed("the reset test, with counts that do not explain its exit status,", result,
                     folder / "reset_tb.log")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the encoder's RTL against the model and its reset test.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--encoder", default=ENCODER, help="encoder RTL (default rtl/locfa_encoder.sv)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        print("error: no work folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        vectors = generate()
        expected = predict(vectors)
        printed = run_vector_bench(folder, vectors, arguments.encoder)
        different = mismatches(expected, printed)
        checked, outside = bound_violations(vectors, printed)
        ramp_count, failing_ramps = ramp_violations(vectors, printed)
        reset = run_reset_test(folder, arguments.encoder)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for n in different[:REPORT_LIMIT]:
        print(f"cycle {n}: printed {format_row(printed[n])}, model {format_row(expected[n])}")
    for n in outside[:REPORT_LIMIT]:
        vector = vectors[n]
        print(f"vector {n}: level {vector.level}, wrong {list(vector.wrong)}, read {extended(readings(vectors, printed)[n])}")
    for name in failing_ramps[:REPORT_LIMIT]:
        print(f"ramp {name} fails")

    failures = len(different) + len(outside) + len(failing_ramps) + reset["reset_failures"]
    print(f"vectors = {len(vectors)}")
    print(f"cycles_compared = {len(expected)}")
    print(f"bound_checks = {checked}")
    print(f"ramps_checked = {ramp_count}")
    print(f"mismatched_cycles = {len(different)}")
    print(f"bound_violations = {len(outside)}")
    print(f"ramp_violations = {len(failing_ramps)}")
    print(f"reset_samples = {reset['samples']}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


def format_row(row):
    return " ".join(("x" if value < 0 else f"{value:04b}" if index == 0 else str(value)) for index, value in enumerate(row))


if __name__ == "__main__":
    sys.exit(main())
