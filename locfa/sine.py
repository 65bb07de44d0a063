"""SNDR of the converter's codes on a coherent sine."""

import argparse
import sys

import numpy as np

from . import model
from .model import sndr_db
from .ramp import OUTPUTS, read_samples
from .records import RecordError, read_wrdata
from .transfer import bin_distance_lsb, ideal_code

# the converter's own aperture delay is searched over half a period either way
DELAYS = np.arange(-1e-9, 1e-9 + 1e-13, 5e-12)


def coherent_samples(columns, first, points, level=1.2):
    """Sampling edges and extended codes of `points` samples from sample `first` on."""
    edges, _, code, impossible, valid = read_samples(columns, level=level)
    chosen = slice(first, first + points)
    if first < 0 or first + points > len(code):
        raise RecordError(f"the record holds {len(code)} samples, not samples {first} to {first + points - 1}")
    if not np.all(valid[chosen]):
        raise RecordError("DATA_VALID is low on a sample of the record")
    if np.any(impossible[chosen]):
        raise RecordError("an impossible flag combination in the record")
    return edges[chosen], code[chosen]


def coherent_codes(columns, first, points, level=1.2):
    return coherent_samples(columns, first, points, level)[1]


def aperture(columns, edges, codes):
    """Delay from the sampling edge at which VIN's ideal codes best match the codes.

    Returns the delay and VIN at the edges moved by it. The first of equal matches wins.
    """
    scores = [np.abs(codes - ideal_code(np.interp(edges + delay, columns["time"], columns["vin"]))).sum()
              for delay in DELAYS]
    delay = float(DELAYS[int(np.argmin(scores))])
    return delay, np.interp(edges + delay, columns["time"], columns["vin"])


def model_codes(converter, vin, seed=1):
    """Codes that the model gives for the sampled inputs, nominal thresholds and noise."""
    rng = np.random.default_rng(seed)
    seen = np.repeat(np.asarray(vin)[:, None], model.COMPARATORS, axis=1)
    noise = rng.normal(0, converter.comparator.noise, seen.shape)
    return model.read_out(model.decide(converter, seen, 0.0, noise), True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a coherent sine record.")
    parser.add_argument("record", help="wrdata file with time, vin, ck, ckd, code0..3, unr, ovr, dv")
    parser.add_argument("--first", type=int, default=22, help="first sample of the record")
    parser.add_argument("--points", type=int, default=128)
    parser.add_argument("--cycles", type=int, default=63)
    parser.add_argument("--level", type=float, default=1.2, help="logic high of the bridged outputs (V)")
    parser.add_argument("--parameters", help="parameters.json of a model bench run, for the model's SNDR")
    arguments = parser.parse_args(argv)
    try:
        columns = read_wrdata(arguments.record, ("time", "vin", "ck", "ckd") + OUTPUTS)
        edges, codes = coherent_samples(columns, arguments.first, arguments.points, arguments.level)
        value = sndr_db(codes, arguments.cycles)
        delay, aligned = aperture(columns, edges, codes)
        distance = bin_distance_lsb(aligned, codes)
        ideal = sndr_db(ideal_code(aligned), arguments.cycles)
        if arguments.parameters:
            from .model_record import load
            modelled = sndr_db(model_codes(load(arguments.parameters), aligned), arguments.cycles)
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"sndr_db = {value:.4f}")
    print(f"samples = {len(codes)}")
    print(f"aperture_ps = {1e12 * delay:.0f}")
    print(f"ideal_sndr_db = {ideal:.4f}")
    print(f"bin_distance_max_lsb = {distance.max():.4f}")
    print(f"bin_distance_rms_lsb = {np.sqrt(np.mean(distance ** 2)):.4f}")
    if arguments.parameters:
        print(f"model_sndr_db = {modelled:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
