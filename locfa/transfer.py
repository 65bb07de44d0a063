"""Ideal transfer of the converter."""

import numpy as np

REFB = 0.80
LSB = 0.020
COMPARATORS = 17
EXTENDED_CODES = np.arange(-1, 17)


def ideal_code(vin, refb=REFB, lsb=LSB):
    """Extended code e = floor((vin - refb) / lsb), limited to -1 and 16."""
    return np.clip(np.floor((np.asarray(vin, dtype=float) - refb) / lsb), -1, 16).astype(int)


def threshold(k, refb=REFB, lsb=LSB):
    return refb + k * lsb


def bin_distance_lsb(vin, code, refb=REFB, lsb=LSB):
    """Distance of vin from the bin of an extended code, in LSB (0 inside the bin)."""
    x = (np.asarray(vin, dtype=float) - refb) / lsb
    code = np.asarray(code)
    low = np.where(code <= -1, -np.inf, code)
    high = np.where(code >= 16, np.inf, code + 1)
    return np.maximum(0.0, np.maximum(low - x, x - high))
