"""Behavioural model of the converter, from block parameters of one corner.

A comparator's threshold is its ideal ladder tap plus the ladder's error and a drawn
offset. On the converter's ramp it moves further by the shift that one slice shows on
the same ramp from the same source impedance. It compares the input at its own
sampling instant, after the preamp's first-order response, with noise added, and a
decision whose input lies within the regeneration window of a threshold is still
unresolved when the encoder captures it.
"""

from dataclasses import dataclass

import numpy as np

from . import encoder
from .transfer import COMPARATORS, LSB, REFB, ideal_code

RATE = 500e6
HALF_PERIOD = 0.5 / RATE
IDEAL_TAPS = REFB + LSB * np.arange(COMPARATORS)

# A decision counts as resolved only when L3 starts its phase at 20 mV or more,
# from where the CML-to-CMOS stage and the hold latch give t before the encoder
# captures it. A search at tt found 5.9 mV enough, so the window is conservative.
RESOLVE_START = 0.020

# a sine 0.5 dB below full scale, at the bin nearest to half the rate
SINE_LEVEL_DB = -0.5
SINE_POINTS = 4096
SINE_CYCLES = 2047
DRAWS = 20


@dataclass(frozen=True)
class Comparator:
    """One slice: preamp, three latches and the stage that turns L3 into logic."""

    gains: tuple           # into L1 (from VIN - tap), into L2, into L3
    taus: tuple            # regeneration time constant of L1, L2, L3 (s)
    resolve: float         # L3 start that still gives a right t (V)
    noise: float           # input-referred rms noise of the preamp (V), from .noise
    bandwidth: float       # preamp -3 dB bandwidth (Hz)
    offset_sigma: float    # input-referred offset sigma (V)


@dataclass(frozen=True)
class Converter:
    taps: np.ndarray       # ladder taps (V)
    skew: np.ndarray       # sampling instant of each comparator against the mean (s)
    comparator: Comparator
    ramp_shift: np.ndarray = None   # shift on the bench ramp, even and odd samples (V)
    ladder_sigma: float = 0.0       # relative sigma of one ladder half-segment


def ramp_thresholds(converter, slope, offsets=0.0):
    """Thresholds on a rising ramp of `slope` V/s, on even and odd samples, shape (2, 17).

    The shift of one slice on the same ramp holds the preamp's lag, the kick of the
    comparators into vin and the estimator's own reading. A comparator that samples
    late sees the ramp higher by slope times its skew.
    """
    shift = np.zeros((2, COMPARATORS)) if converter.ramp_shift is None else np.asarray(converter.ramp_shift)
    return (converter.taps + offsets - slope * converter.skew)[None, :] + shift


def ladder_draw(sigma, rng):
    """Tap errors of a ladder whose 32 half-segments between taps 0 and 16 are drawn.

    Taps 0 and 16 are held by the Kelvin references, so tap k sits at its share of
    the drawn resistance between them.
    """
    halves = 1 + rng.normal(0, sigma, 2 * (COMPARATORS - 1))
    share = np.concatenate([[0.0], np.cumsum(halves)[1::2]]) / halves.sum()
    return IDEAL_TAPS[0] + share * (IDEAL_TAPS[-1] - IDEAL_TAPS[0]) - IDEAL_TAPS


def window(comparator):
    """Input within which a decision is still unresolved at the capture edge (V).

    L1 and L2 each regenerate for one half period with their own time constant, after
    the gain into them, and L3 must start from at least `resolve` to give a right t
    when the encoder captures: L3 start = vin g1 g2 g3 exp(T/2 / tau1 + T/2 / tau2).
    """
    taus = np.asarray(comparator.taus)
    growth = np.prod(comparator.gains) * np.exp(HALF_PERIOD / taus[0] + HALF_PERIOD / taus[1])
    return comparator.resolve / growth


def sine(level_db=SINE_LEVEL_DB, points=SINE_POINTS, cycles=SINE_CYCLES):
    """Amplitude, centre and frequency of the coherent test sine."""
    amplitude = 0.5 * (IDEAL_TAPS[-1] - IDEAL_TAPS[0]) * 10 ** (level_db / 20)
    return amplitude, 0.5 * (IDEAL_TAPS[-1] + IDEAL_TAPS[0]), RATE * cycles / points


def sine_density(level, amplitude, centre):
    """Probability density of a full sine's value at `level` (1/V)."""
    x = (np.asarray(level, float) - centre) / amplitude
    inside = np.abs(x) < 1
    density = np.zeros_like(x)
    density[inside] = 1 / (np.pi * amplitude * np.sqrt(1 - x[inside] ** 2))
    return density


def unresolved_rate(converter, offsets=0.0):
    """Share of the sine's samples that leave a decision unresolved.

    Every such decision counts as an error above 1 LSB, because the capture flop may
    then read anything.
    """
    amplitude, centre, _ = sine()
    thresholds = converter.taps + offsets
    return float(np.sum(2 * window(converter.comparator) * sine_density(thresholds, amplitude, centre)))


def decide(converter, inputs, offsets, noise):
    """Decisions t[16:0] for each row of `inputs`, the voltage each comparator sees."""
    return (inputs + noise > converter.taps + offsets).astype(int)


def read_out(bits, majority):
    """Extended level (-1 for UNR, 16 for OVR) of decisions, with or without correction."""
    code, unr, ovr = encoder.encode(bits, majority=majority)
    return encoder.extended_level(code, unr, ovr)


def sine_record(converter, offsets, rng, majority=True, points=SINE_POINTS, cycles=SINE_CYCLES):
    """Codes of the coherent sine, and the ideal levels of the same samples.

    The preamp's first-order response scales and delays the sine alike in every
    comparator, and the ideal levels are taken from the sine at the pins.
    """
    amplitude, centre, frequency = sine(points=points, cycles=cycles)
    comparator = converter.comparator
    ratio = frequency / comparator.bandwidth
    gain = 1 / np.sqrt(1 + ratio ** 2)
    delay = np.arctan(ratio) / (2 * np.pi * frequency)
    instants = np.arange(points) / RATE
    times = instants[:, None] + converter.skew[None, :] - delay
    seen = centre + gain * amplitude * np.sin(2 * np.pi * frequency * times)
    noise = rng.normal(0, comparator.noise, seen.shape)
    levels = read_out(decide(converter, seen, offsets, noise), majority)
    reference = centre + amplitude * np.sin(2 * np.pi * frequency * (instants - delay))
    return levels, ideal_code(reference)


def sndr_db(levels, cycles=SINE_CYCLES):
    """SNDR of a coherent record of codes: the signal bin against every other but DC."""
    codes = np.clip(levels, 0, 15).astype(float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no signal or no error in the record")
    return float(10 * np.log10(signal / rest))


def ramp_levels(converter, offsets, majority, step=5e-5):
    vin = np.arange(0.78, 1.14 + step / 2, step)
    bits = decide(converter, np.repeat(vin[:, None], COMPARATORS, axis=1), offsets, 0.0)
    return vin, read_out(bits, majority)


def transfer_errors(converter, offsets, majority=True, step=5e-5):
    """DNL of codes 0 to 15 and INL of transitions 0 to 16 in LSB, from a fine, noiseless
    ramp through the encoder.

    A code's width is its share of the ramp. A transition is the first input at or above
    which the level reaches c, for c = 0 to 16.
    """
    vin, levels = ramp_levels(converter, offsets, majority, step)
    widths = np.array([np.count_nonzero(levels == level) for level in range(16)]) * step
    transitions = []
    for level in range(COMPARATORS):
        reached = np.nonzero(levels >= level)[0]
        transitions.append(vin[reached[0]] if reached.size else np.nan)
    inl = (np.array(transitions) - IDEAL_TAPS) / LSB
    if np.any(np.isnan(inl)):
        raise ValueError("a level is never reached on the ramp")
    return widths / LSB - 1, inl


def linearity(converter, offsets, majority=True, step=5e-5):
    """Largest |DNL| and |INL| in LSB."""
    dnl, inl = transfer_errors(converter, offsets, majority, step)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def statistics(converter, draws=DRAWS, seed=1):
    """Figures over drawn offsets, with and without the majority correction."""
    rng = np.random.default_rng(seed)
    sigma = converter.comparator.offset_sigma
    result = {key: [] for key in ("sndr", "sndr_raw", "dnl", "inl", "dnl_raw", "inl_raw",
                                  "errors", "errors_raw")}
    for _ in range(draws):
        offsets = rng.normal(0, sigma, COMPARATORS) + ladder_draw(converter.ladder_sigma, rng)
        for majority, suffix in ((True, ""), (False, "_raw")):
            levels, ideal = sine_record(converter, offsets, np.random.default_rng(rng.integers(1 << 31)), majority)
            result["sndr" + suffix].append(sndr_db(levels))
            result["errors" + suffix].append(np.count_nonzero(np.abs(levels - ideal) > 1) / levels.size)
            dnl, inl = linearity(converter, offsets, majority)
            result["dnl" + suffix].append(dnl)
            result["inl" + suffix].append(inl)
    return {key: np.array(values) for key, values in result.items()}
