"""Long records of the model, too long for the model bench: linearity over many offset
draws and a long near-Nyquist spectrum, from the parameters that a model bench run saved.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import model
from .records import RecordError

DRAWS = 200
POINTS = 65536
CYCLES = 32767


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such parameter file")
    try:
        saved = json.loads(path.read_text())
        comparator = dict(saved["comparator"])
        comparator["gains"] = tuple(comparator["gains"])
        comparator["taus"] = tuple(comparator["taus"])
        return model.Converter(taps=np.array(saved["taps"], float), skew=np.array(saved["skew"], float),
                               comparator=model.Comparator(**comparator),
                               ramp_shift=np.array(saved["ramp_shift"], float),
                               ladder_sigma=float(saved["ladder_sigma"]))
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: unreadable parameters ({error})") from None


def long_spectrum(converter, seed=1):
    """Codes of a 65536-point coherent sine with one offset draw, and its spectrum in dBFS."""
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0, converter.comparator.offset_sigma, model.COMPARATORS)
    levels, _ = model.sine_record(converter, offsets, rng, points=POINTS, cycles=CYCLES)
    codes = np.clip(levels, 0, 15).astype(float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (16 / 2) ** 2 * (POINTS / 2) ** 2
    return levels, 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long model records from saved model parameters.")
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("--plot", help="write the DNL, INL and spectrum plot to this PNG")
    parser.add_argument("--draws", type=int, default=DRAWS)
    arguments = parser.parse_args(argv)
    try:
        converter = load(arguments.parameters)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    rng = np.random.default_rng(2)
    worst = {"dnl": [], "inl": [], "dnl_raw": [], "inl_raw": []}
    for _ in range(arguments.draws):
        offsets = (rng.normal(0, converter.comparator.offset_sigma, model.COMPARATORS)
                   + model.ladder_draw(converter.ladder_sigma, rng))
        for majority, suffix in ((True, ""), (False, "_raw")):
            dnl, inl = model.linearity(converter, offsets, majority)
            worst["dnl" + suffix].append(dnl)
            worst["inl" + suffix].append(inl)
    levels, spectrum = long_spectrum(converter)
    sndr = model.sndr_db(levels, CYCLES)

    print(f"draws = {arguments.draws}")
    for key, values in worst.items():
        values = np.array(values)
        print(f"{key}_median_lsb = {np.median(values):.4f}")
        print(f"{key}_worst_lsb = {values.max():.4f}")
    print(f"long_sndr_db = {sndr:.3f}")
    print(f"long_points = {POINTS}")

    if arguments.plot:
        plot(converter, spectrum, arguments.plot)
    return 0


def plot(converter, spectrum, path, seed=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rng = np.random.default_rng(seed)
    offsets = (rng.normal(0, converter.comparator.offset_sigma, model.COMPARATORS)
               + model.ladder_draw(converter.ladder_sigma, rng))
    dnl, inl = model.transfer_errors(converter, offsets)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    axes[0].plot(range(16), dnl, "o-", label="DNL")
    axes[0].plot(range(17), inl, "s-", label="INL")
    axes[0].set_xlabel("code")
    axes[0].set_ylabel("LSB")
    axes[0].set_title(f"model, one draw of {1e3 * converter.comparator.offset_sigma:.2f} mV offset sigma",
                      fontsize=9)
    axes[0].grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    frequency = np.arange(spectrum.size) / POINTS * model.RATE / 1e6
    axes[1].plot(frequency, spectrum, lw=0.4)
    axes[1].set_xlabel("MHz")
    axes[1].set_ylabel("dBFS")
    axes[1].set_ylim(-140, 5)
    axes[1].set_title("model, 65536-point near-Nyquist sine", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
