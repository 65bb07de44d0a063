"""Comparator parameters for the converter model, read from the log of benches/model_slice.sp."""

import math
import re
from pathlib import Path

from .records import RecordError
from .runs import log_failure

# printed name: (name in the result, factor to SI); every figure is positive
FIGURES = {
    "pre_gain": ("pre_gain", 1.0),
    "pre_bw_ghz": ("pre_bw", 1e9),
    "noise_uv": ("noise", 1e-6),
    "l1_tau_ps": ("l1_tau", 1e-12),
    "l2_tau_ps": ("l2_tau", 1e-12),
    "l3_tau_ps": ("l3_tau", 1e-12),
    "l1_tau_large_ps": ("l1_tau_large", 1e-12),
    "l2_tau_large_ps": ("l2_tau_large", 1e-12),
    "l3_tau_large_ps": ("l3_tau_large", 1e-12),
    "l1_gain": ("l1_gain", 1.0),
    "l2_gain": ("l2_gain", 1.0),
    "l3_gain": ("l3_gain", 1.0),
    "l1_window_ps": ("l1_window", 1e-12),
    "l2_window_ps": ("l2_window", 1e-12),
    "l3_window_ps": ("l3_window", 1e-12),
    "chain_ratio": ("chain_ratio", 1.0),
}

TAU_SPREAD = 0.05
CHAIN_LIMIT = 0.2

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_parameters(path):
    """Figures of one run in SI units: seconds, volts, hertz, and plain ratios."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    failure = log_failure(text)
    if failure:
        raise RecordError(f"{path}: ngspice failed: {failure}")

    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        printed, number = match[1], match[2]
        if printed in found:
            raise RecordError(f"{path}: {printed} is printed twice")
        try:
            value = float(number)
        except ValueError:
            raise RecordError(f"{path}: {printed} is not a number: {number!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {printed} is {number}")
        found[printed] = value

    missing = [printed for printed in FIGURES if printed not in found]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")

    result = {}
    for printed, (name, factor) in FIGURES.items():
        value = found[printed]
        if value <= 0:
            raise RecordError(f"{path}: {printed} = {value} is not physical")
        result[name] = value * factor

    for latch in (1, 2, 3):
        small, large = result[f"l{latch}_tau"], result[f"l{latch}_tau_large"]
        if abs(large / small - 1) > TAU_SPREAD:
            raise RecordError(f"{path}: l{latch} tau is {small:.4g} s and {large:.4g} s at inputs a decade apart")
    if abs(result["chain_ratio"] - 1) > CHAIN_LIMIT:
        raise RecordError(f"{path}: the chain of gains and time constants is off by a ratio of {result['chain_ratio']}")
    return result
