"""Ramp analysis: codes against the ideal transfer."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .records import RecordError, logic_level, read_wrdata
from .sampling import clock_edges, read_instants
from .transfer import EXTENDED_CODES, bin_distance_lsb, ideal_code

LATENCY_CYCLES = 2.5
MINIMUM_JUDGED = 64
OUTPUTS = ("code0", "code1", "code2", "code3", "unr", "ovr", "dv")


@dataclass
class RampResult:
    vin: np.ndarray
    code: np.ndarray
    ideal: np.ndarray
    error_lsb: np.ndarray
    missing_codes: int
    reversals: int
    code_error_lsb: float

    def figures(self):
        return {
            "missing_codes": self.missing_codes,
            "reversals": self.reversals,
            "code_error_lsb": self.code_error_lsb,
            "judged_samples": len(self.code),
        }


def extended_codes(bits, unr, ovr):
    """Extended code from CODE, UNR and OVR; an impossible combination gives None."""
    value = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
    codes = np.where(unr == 1, -1, np.where(ovr == 1, 16, value))
    impossible = (unr & (value != 0)) | (ovr & (value != 15))
    return codes, impossible.astype(bool)


def judge(vin, code, impossible=None):
    """Figures of a run of judged samples in time order on a rising ramp."""
    vin = np.asarray(vin, dtype=float)
    code = np.asarray(code, dtype=int)
    if len(vin) != len(code):
        raise RecordError("vin and codes differ in length")
    if len(code) < 2:
        raise RecordError("fewer than two judged samples")
    if impossible is None:
        impossible = np.zeros(len(code), dtype=bool)

    error = bin_distance_lsb(vin, code)
    error[impossible] = len(EXTENDED_CODES)
    seen = set(code[~impossible].tolist())
    missing = sum(1 for value in EXTENDED_CODES if value not in seen)
    reversals = int(np.count_nonzero(np.diff(code) < 0))
    return RampResult(vin, code, ideal_code(vin), error, missing, reversals, float(np.max(error)))


def read_samples(columns, latency_cycles=LATENCY_CYCLES, level=1.2):
    """Input at each sampling edge and the outputs that belong to that sample."""
    time = columns["time"]
    sample_edges = clock_edges(time, columns["ck"], rising=True)
    ckd_falling = clock_edges(time, columns["ckd"], rising=False)
    instants = read_instants(sample_edges, ckd_falling, latency_cycles)
    usable = np.isfinite(instants)
    sample_edges, instants = sample_edges[usable], instants[usable]

    read = {name: logic_level(np.interp(instants, time, columns[name]), level, name) for name in OUTPUTS}
    bits = [read[f"code{i}"] for i in range(4)]
    code, impossible = extended_codes(bits, read["unr"], read["ovr"])
    vin = np.interp(sample_edges, time, columns["vin"])
    return sample_edges, vin, code, impossible, read["dv"] == 1


def analyse(columns, latency_cycles=LATENCY_CYCLES, level=1.2):
    _, vin, code, impossible, judged = read_samples(columns, latency_cycles, level)
    if np.count_nonzero(judged) < MINIMUM_JUDGED:
        raise RecordError(f"only {np.count_nonzero(judged)} samples with DATA_VALID high")
    first_valid = np.argmax(judged)
    if not np.all(judged[first_valid:]):
        dropped = np.count_nonzero(~judged[first_valid:])
        print(f"note: DATA_VALID fell on {dropped} samples after first rising", file=sys.stderr)
    return judge(vin[judged], code[judged], impossible[judged])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a ramp record against the ideal transfer.")
    parser.add_argument("record", help="wrdata file with time, vin, ck, ckd, code0..3, unr, ovr, dv")
    parser.add_argument("--level", type=float, default=1.2, help="logic high of the bridged outputs (V)")
    parser.add_argument("--table", help="write the judged samples to this file")
    arguments = parser.parse_args(argv)
    try:
        columns = read_wrdata(arguments.record, ("time", "vin", "ck", "ckd") + OUTPUTS)
        result = analyse(columns, level=arguments.level)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if arguments.table:
        np.savetxt(arguments.table, np.column_stack([result.vin, result.code, result.ideal, result.error_lsb]),
                   header="vin code ideal error_lsb", fmt=["%.6f", "%d", "%d", "%.4f"])
    for name, value in result.figures().items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
