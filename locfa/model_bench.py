"""The model bench: block runs give the model its parameters, and a transistor ramp
gives the thresholds that the model must match.

Every run is made here, at the corner that signoff gives, side by side with one thread
each. The static offset runs draw their mismatch from the kit's mismatch sections with
fixed seeds, and every other run is nominal.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .blocks import read_parameters
from .records import RecordError, read_wrdata
from .ripple import FIRST_SAMPLE
from .runs import check_runs, deck, run_decks
from .thresholds import MAX_FALLBACKS, MINIMUM_GROWTH, extract, parity_thresholds

RAMP_DECK = "benches/ripple.sp"
SLICE_DECK = "benches/model_slice.sp"
SLICE_RAMP_DECK = "benches/model_ramp.sp"
CLOCK_DECK = "benches/clock.sp"
OFFSET_DECK = "benches/model_offset.sp"
OFFSET_SEEDS = range(1, 33)
SLICE_RAMP_LEVELS = (0.80, 0.96, 1.12)
PROXY = "xencoder_proxy ckd dvdd avss locfa_encoder_proxy"

# half-segment mismatch against the tap error of one slice between ideal ends:
# e = 10 mV (R_hi - R_lo) / (R_hi + R_lo), so sigma_e = 10 mV sigma_r / sqrt(2)
HALF_SEGMENT_VOLTS = 0.01 / np.sqrt(2)

# The transistor ramp runs in two halves side by side, each with the deck's lead-in,
# at the ripple bench's slope of 5.6 mV per sample: comparators 0 to 8 on the lower
# half and 9 to 16 on the upper, each at least 30 mV inside its half.
RAMP_SLOPE = 0.36 / 128e-9
RAMP_LINE = "vvin vin_ramp 0 pwl(0 0.78 16n 0.78 144n 1.14)"
TRAN_LINE = "tran 10p 150n 0 50p"
RAMP_HALVES = {
    "ramp_low": (0.78, range(0, 9)),
    "ramp_high": (0.93, range(9, 17)),
}
HALF_SPAN = 0.21
MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_[a-z]+)\s*$", re.IGNORECASE)


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a seed of its own."""
    lines, changed = [], 0
    for line in Path(header).read_text().splitlines():
        match = MISMATCH_SECTIONS.match(line)
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            changed += 1
        if line.lower().startswith(".option seed"):
            continue
        lines.append(line)
    if changed == 0:
        raise RecordError(f"{header}: no model section to draw mismatch from")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def printed(path, name):
    """The one value that a log prints as `name = value`."""
    values = [line for line in Path(path).read_text().splitlines()
              if re.match(rf"^{re.escape(name)}\s*=", line)]
    if len(values) != 1:
        raise RecordError(f"{path}: expected one line '{name} = ...', found {len(values)}")
    try:
        value = float(values[0].split("=", 1)[1].split()[0])
    except (IndexError, ValueError):
        raise RecordError(f"{path}: unreadable line {values[0]!r}") from None
    if not np.isfinite(value):
        raise RecordError(f"{path}: {name} is {value}")
    return value


def ladder_taps(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("taps:")]
    if len(lines) != 1:
        raise RecordError(f"{path}: expected one 'taps:' line, found {len(lines)}")
    try:
        taps = np.array([float(value) for value in lines[0].split()[1:]])
    except ValueError:
        raise RecordError(f"{path}: unreadable taps line {lines[0]!r}") from None
    if taps.size != model.COMPARATORS or not np.all(np.isfinite(taps)):
        raise RecordError(f"{path}: {taps.size} taps, expected {model.COMPARATORS}")
    return taps


def slice_skew(skew_far):
    """Skew of each slice against the mean, from the far slice's skew.

    The clock enters at slice 8, and the delay of a distributed RC rail grows with the
    square of the distance.
    """
    distance = np.abs(np.arange(model.COMPARATORS) - 8) / 8
    delay = skew_far * distance ** 2
    return delay - delay.mean()


def draw_sigma(logs, name):
    """Sigma over the mismatch draws of one printed figure in uV, in volts."""
    values = np.array([printed(log, name) for log in logs]) * 1e-6
    if values.size < 8:
        raise RecordError(f"{values.size} draws of {name}, too few for a sigma")
    if np.ptp(values) == 0:
        raise RecordError(f"every draw gave the same {name}: the mismatch was not drawn")
    return float(np.std(values, ddof=1))


def slice_threshold(folder):
    """Threshold of the one slice of a model ramp run, on even and odd samples (V).

    One slice gives few clean regenerations, so one is enough for the record's tau.
    """
    found, fallbacks = half_thresholds(Path(folder) / "ramp.txt", (0,), minimum_growth=1)
    if fallbacks:
        raise RecordError(f"{folder}: the slice's bracket fell back to its middle")
    return found[:, 0]


def shift_at_taps(levels, shifts):
    """Shift of each parity at every tap, on the parabola through the slice's levels."""
    shifts = np.asarray(shifts, float)
    if shifts.shape != (len(levels), 2) or not np.all(np.isfinite(shifts)):
        raise RecordError(f"slice shifts of shape {shifts.shape}, expected ({len(levels)}, 2)")
    degree = min(2, len(levels) - 1)
    return np.array([np.polyval(np.polyfit(levels, shifts[:, parity], degree), model.IDEAL_TAPS)
                     for parity in (0, 1)])


def converter(folder):
    folder = Path(folder)
    blocks = read_parameters(folder / "slice" / "run.log")
    draws = [folder / f"offset{seed}" / "run.log" for seed in OFFSET_SEEDS]
    comparator = model.Comparator(
        gains=(blocks["l1_gain"], blocks["l2_gain"], blocks["l3_gain"]),
        taus=(blocks["l1_tau"], blocks["l2_tau"], blocks["l3_tau"]),
        resolve=model.RESOLVE_START,
        noise=blocks["noise"],
        bandwidth=blocks["pre_bw"],
        offset_sigma=draw_sigma(draws, "static_offset_uv"),
    )
    skew = slice_skew(1e-12 * printed(folder / "clock" / "run.log", "skew_ps"))
    shift = shift_at_taps(SLICE_RAMP_LEVELS, [slice_threshold(folder / f"slice_ramp{index}")
                                              for index in range(len(SLICE_RAMP_LEVELS))])
    return model.Converter(taps=model.IDEAL_TAPS.copy(), skew=skew, comparator=comparator, ramp_shift=shift,
                           ladder_sigma=draw_sigma(draws, "ladder_error_uv") / HALF_SEGMENT_VOLTS)


def half_thresholds(path, comparators, minimum_growth=MINIMUM_GROWTH):
    """Parity thresholds of some comparators from a ramp record that flips only those."""
    columns = read_wrdata(path, ("time", "vin", "ck") + tuple(f"t{k}" for k in comparators)
                          + tuple(f"l1_{k}" for k in comparators))
    chosen = {name: columns[name] for name in ("time", "vin", "ck")}
    for index, k in enumerate(comparators):
        chosen[f"t{index}"] = columns[f"t{k}"]
        chosen[f"l1_{index}"] = columns[f"l1_{k}"]
    return parity_thresholds(*extract(chosen, comparators=len(comparators), start=FIRST_SAMPLE,
                                      minimum_growth=minimum_growth))


def agreement(converter, measured):
    """Largest distance between the model's and the ramp's thresholds, both parities (V)."""
    return float(np.max(np.abs(measured - model.ramp_thresholds(converter, RAMP_SLOPE))))


def run_all(folder, header, netlist, root, pdk_root):
    decks = {}
    ramp_end = 16e-9 + HALF_SPAN / RAMP_SLOPE
    for name, (start, _) in RAMP_HALVES.items():
        decks[name] = deck(RAMP_DECK, header, netlist, {
            PROXY: "* the encoder's current is left out, as on the ramp bench",
            RAMP_LINE: f"vvin vin_ramp 0 pwl(0 {start} 16n {start} {ramp_end:.4g} {start + HALF_SPAN:.4g})",
            TRAN_LINE: f"tran 10p {ramp_end + 6e-9:.4g} 0 50p"})
    decks.update({
        "slice": deck(SLICE_DECK, header, netlist),
        "clock": deck(CLOCK_DECK, header, netlist, {".include $ROOT/ip/locfa_clock.sp": "* clock from the cells"}),
    })
    for index, level in enumerate(SLICE_RAMP_LEVELS):
        decks[f"slice_ramp{index}"] = deck(SLICE_RAMP_DECK, header, netlist,
                                           {".param vcm=0.96 period=2n": f".param vcm={level} period=2n"})
    for seed in OFFSET_SEEDS:
        seeded = (Path(folder) / f"header{seed}.sp").resolve()
        seeded.write_text(mismatch_header(header, seed))
        decks[f"offset{seed}"] = deck(OFFSET_DECK, seeded, netlist)
    cpu, statuses = run_decks(decks, folder, root, pdk_root, parallel=3)
    ramp = sum(cpu[name] for name in RAMP_HALVES)
    print(f"model: {len(decks)} runs, {sum(cpu.values()) / 60:.1f} CPU-minutes, "
          f"the transistor ramp {ramp / 60:.1f}", file=sys.stderr)
    check_runs(folder, statuses)


def figures(folder):
    folder = Path(folder)
    converter_model = converter(folder)
    halves = [half_thresholds(folder / name / "ramp.txt", comparators)
              for name, (_, comparators) in RAMP_HALVES.items()]
    measured = np.hstack([found for found, _ in halves])
    fallbacks = sum(count for _, count in halves)
    if fallbacks > MAX_FALLBACKS:
        raise RecordError(f"{fallbacks} brackets fell back to their middle, more than {MAX_FALLBACKS}")
    stats = model.statistics(converter_model)
    unresolved = model.unresolved_rate(converter_model)
    core_taps = ladder_taps(folder / "ramp_low" / "run.log")
    result = {
        "threshold_error_lsb": agreement(converter_model, measured) / model.LSB,
        "core_tap_error_mv": 1e3 * float(np.max(np.abs(core_taps - model.IDEAL_TAPS))),
        "fallback_brackets": fallbacks,
        "error_rate": unresolved + float(stats["errors"].max()),
        "error_rate_uncorrected": unresolved + float(stats["errors_raw"].max()),
        "unresolved_rate": unresolved,
        "window_v": model.window(converter_model.comparator),
        "sndr_db": float(stats["sndr"].min()),
        "sndr_median_db": float(np.median(stats["sndr"])),
        "sndr_uncorrected_db": float(stats["sndr_raw"].min()),
        "dnl_lsb": float(stats["dnl"].max()),
        "inl_lsb": float(stats["inl"].max()),
        "dnl_uncorrected_lsb": float(stats["dnl_raw"].max()),
        "inl_uncorrected_lsb": float(stats["inl_raw"].max()),
        "offset_sigma_mv": 1e3 * converter_model.comparator.offset_sigma,
        "ladder_sigma": converter_model.ladder_sigma,
        "ramp_shift_mv": 1e3 * float(np.max(np.abs(converter_model.ramp_shift))),
        "noise_uv": 1e6 * converter_model.comparator.noise,
    }
    parameters = {
        "taps": converter_model.taps.tolist(),
        "skew": converter_model.skew.tolist(),
        "ramp_shift": converter_model.ramp_shift.tolist(),
        "ladder_sigma": converter_model.ladder_sigma,
        "comparator": {key: (list(value) if isinstance(value, tuple) else value)
                       for key, value in vars(converter_model.comparator).items()},
        "measured_thresholds": measured.tolist(),
    }
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters, the transistor ramp and the model's figures.")
    parser.add_argument("--analyse-only", action="store_true", help="read the runs already in SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        if not arguments.analyse_only:
            run_all(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path.cwd(),
                    os.environ.get("PDK_ROOT", "/opt/pdk"))
        result = figures(folder)
    except (RecordError, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
