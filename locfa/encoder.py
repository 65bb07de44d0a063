"""The encoder's logic, bit for bit as rtl/locfa_encoder.sv computes it."""

import numpy as np

COMPARATORS = 17
WAKE_CYCLES = 14


class EncoderError(ValueError):
    pass


def decisions(bits):
    """Comparator decisions as a bool array of shape (..., 17), or EncoderError."""
    try:
        values = np.asarray(bits)
    except (TypeError, ValueError) as error:
        raise EncoderError(f"decisions are not an array: {error}") from None
    if values.ndim == 0 or values.shape[-1] != COMPARATORS:
        raise EncoderError(f"decisions have shape {values.shape}, expected (..., {COMPARATORS})")
    if values.dtype == bool:
        return values
    if values.dtype.kind not in "iuf":
        raise EncoderError(f"decisions of type {values.dtype} are not 0 or 1")
    if not np.all((values == 0) | (values == 1)):
        raise EncoderError("decisions other than 0 and 1")
    return values == 1


def correct(t):
    """Majority of each decision and its two neighbours, with t(-1) = 1 and t(17) = 0."""
    shape = t.shape[:-1] + (1,)
    padded = np.concatenate([np.ones(shape, bool), t, np.zeros(shape, bool)], axis=-1)
    below, centre, above = padded[..., :-2], padded[..., 1:-1], padded[..., 2:]
    return (below & centre) | (centre & above) | (below & above)


def gray_code(c):
    """Gray bits straight from the corrected thermometer, each c(k) feeding one bit."""
    g3 = c[..., 8]
    g2 = c[..., 4] & ~c[..., 12]
    g1 = (c[..., 2] & ~c[..., 6]) | (c[..., 10] & ~c[..., 14])
    g0 = (c[..., 1] & ~c[..., 3]) | (c[..., 5] & ~c[..., 7]) | (c[..., 9] & ~c[..., 11]) | (c[..., 13] & ~c[..., 15])
    return g3, g2, g1, g0


def encode(bits, majority=True):
    """CODE, UNR and OVR for decisions t[16:0] (t[0] first), as int arrays of shape (...).

    With majority=False the raw decisions stand in for the corrected bits, as a read-out
    without the correction would see them.
    """
    t = decisions(bits)
    c = correct(t) if majority else t
    g3, g2, g1, g0 = gray_code(c)

    # gray to binary
    b3 = g3
    b2 = b3 ^ g2
    b1 = b2 ^ g1
    b0 = b1 ^ g0
    code = 8 * b3.astype(int) + 4 * b2 + 2 * b1 + b0

    unr = ~c[..., 0]
    ovr = c[..., 16]
    return code.astype(int), unr.astype(int), ovr.astype(int)


def extended_level(code, unr, ovr):
    """-1 with UNR, 16 with OVR, else CODE: the reading on the scale of the ideal transfer."""
    code, unr, ovr = np.asarray(code), np.asarray(unr), np.asarray(ovr)
    return np.where(unr == 1, -1, np.where(ovr == 1, 16, code))


def thermometer(level):
    """Decisions of ideal comparators for extended level e: t(k) = 1 for k <= e."""
    return (np.arange(COMPARATORS) <= level).astype(int)


def edge_distance(bits, level):
    """Distance from the edge of the farthest wrong comparator, 0 for a clean thermometer.

    The edge of level e lies between comparators e and e + 1. A wrong comparator k above
    it (k > e, reading 1) lies at k - e, one below it (k <= e, reading 0) at e + 1 - k,
    so a wrong comparator beside the edge lies at 1. The encoder holds every pattern of
    up to two wrong comparators within 3 of the edge to an error of at most this distance.
    """
    wrong = np.flatnonzero(decisions(bits) != thermometer(level).astype(bool))
    if len(wrong) == 0:
        return 0
    return int(max(k - level if k > level else level + 1 - k for k in wrong))


class Encoder:
    """Registers of the encoder, updated on falling ckd edges and cleared by pd.

    Every register is unknown until the first clear, as in the RTL, and reading
    the outputs then fails.
    """

    def __init__(self, wake_cycles=WAKE_CYCLES):
        self.wake_last = wake_cycles - 1
        self.pd = None
        self.sampled = None
        self.code = self.unr = self.ovr = None
        self.release_meta = self.release_sync = None
        self.wake_count = None
        self.data_valid = None

    def set_pd(self, level):
        if level not in (0, 1):
            raise EncoderError(f"pd level {level!r}")
        self.pd = level
        if level:
            self.clear()

    def clear(self):
        self.sampled = np.zeros(COMPARATORS, bool)
        self.code, self.unr, self.ovr = 0, 0, 0
        self.release_meta = self.release_sync = 0
        self.wake_count = 0
        self.data_valid = 0

    def fall(self, t):
        """One falling ckd edge with decisions t on the inputs."""
        if self.pd == 1:
            return
        t = decisions(t)
        if t.shape != (COMPARATORS,):
            raise EncoderError(f"one edge takes {COMPARATORS} decisions, not {t.shape}")
        known = self.sampled is not None
        code, unr, ovr = encode(self.sampled) if known else (None, None, None)
        meta, sync, count = self.release_meta, self.release_sync, self.wake_count

        self.sampled = t.copy()
        self.code, self.unr, self.ovr = (int(code), int(unr), int(ovr)) if known else (None, None, None)
        self.release_meta = 1
        self.release_sync = meta
        if sync is None or count is None:
            self.wake_count = self.data_valid = None
        elif sync:
            if count != self.wake_last:
                self.wake_count = count + 1
            self.data_valid = int(count == self.wake_last)

    def outputs(self):
        """(code, unr, ovr, data_valid) as the output pins show them now."""
        values = (self.code, self.unr, self.ovr, self.data_valid)
        if any(value is None for value in values):
            raise EncoderError("outputs are unknown until pd clears the encoder")
        return values
