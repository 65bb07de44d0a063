"""Synthetic converter records in ngspice's wrdata layout.

The outputs follow the encoder: corrected thermometer, CODE, UNR and OVR of the
sample taken at rising ck edge n change a short clock-to-output delay after the
falling ckd edge 2.5 cycles later. The decision t[k] of that sample changes on the
next rising ck edge plus the level shifter's delay, and holds for one cycle.
"""

import numpy as np

PERIOD = 2e-9
STEP = 10e-12
HIGH = 1.2
CKD_LAG = 0.3e-9
CLOCK_TO_OUTPUT = 20e-12
DECISION_DELAY = 0.3e-9
LATENCY_CYCLES = 2.5
LATCH_GAIN = 8.0
LATCH_TAU = 70e-12
LATCH_SWING = 0.46


def steps(time, change_times, values, initial=0.0):
    """Piecewise-constant signal that takes values[n] from change_times[n] on."""
    index = np.searchsorted(change_times, time, side="right") - 1
    return np.where(index >= 0, np.asarray(values, dtype=float)[np.maximum(index, 0)], initial)


def square(time, period, delay, high=HIGH, edge=20e-12):
    """Clock rising at delay, with linear edges centred on their instants."""
    phase = np.mod(time - delay + 0.25 * period, period) - 0.25 * period
    rising = (phase + 0.5 * edge) / edge
    falling = (0.5 * period - phase + 0.5 * edge) / edge
    return high * np.clip(np.minimum(rising, falling), 0.0, 1.0)


def encode(decisions):
    """Extended code of each row of t[0..16] through the majority correction and one-to-zero lines."""
    decisions = np.asarray(decisions, dtype=int)
    rows = decisions.shape[0]
    padded = np.hstack([np.ones((rows, 1), dtype=int), decisions, np.zeros((rows, 1), dtype=int)])
    below, here, above = padded[:, :-2], padded[:, 1:-1], padded[:, 2:]
    corrected = (below & here) | (here & above) | (below & above)
    following = np.hstack([corrected[:, 1:], np.zeros((rows, 1), dtype=int)])
    lines = corrected & (1 - following)
    code = np.zeros(rows, dtype=int)
    for k in range(decisions.shape[1]):
        code |= lines[:, k] * min(k, 15)
    unr = 1 - corrected[:, 0]
    ovr = corrected[:, -1]
    return code, unr, ovr


def ramp_record(thresholds_v, cycles=152, hold_cycles=20, ramp_cycles=128, valid_cycle=16,
                ckd_lag=CKD_LAG, latency_cycles=LATENCY_CYCLES, v_start=0.78, v_stop=1.14,
                parity_shifts=(0.0, 0.0), levels=None, wake=None, latch_zero=None, latch="exponential",
                decision_delay=DECISION_DELAY):
    """Clock, ckd, vin, t[k], first-latch outputs and registered outputs of a converter.

    parity_shifts moves every threshold on even and on odd samples. levels, one per
    sample, replaces the ramp by VIN held at each level across its sampling edge.
    wake is a list of (asserted, released, valid_after) times of PD: the outputs clear
    while PD is high and DATA_VALID rises valid_after the release. latch_zero puts the
    first latch's zero crossing elsewhere than the decision threshold. The first latch
    tracks its input while ck is low and grows as exp(t / LATCH_TAU) while ck is high,
    limited to LATCH_SWING either by a hard clip ("exponential") or by tanh ("tanh").
    """
    time = np.arange(0.0, cycles * PERIOD, STEP)
    edges = 0.25 * PERIOD + PERIOD * np.arange(cycles)
    if levels is None:
        ramp_start = hold_cycles * PERIOD
        slope = (v_stop - v_start) / (ramp_cycles * PERIOD)
        vin = np.clip(v_start + slope * (time - ramp_start), v_start, v_stop)
        vin = np.where(time < ramp_start, v_start, vin)
    else:
        levels = np.asarray(levels, dtype=float)
        vin = steps(time, edges - 0.5 * PERIOD, levels, initial=levels[0])

    ck = square(time, PERIOD, 0.25 * PERIOD)
    ckd = square(time, PERIOD, 0.25 * PERIOD + ckd_lag)

    sample_vin = np.interp(edges, time, vin)
    shift = np.where(np.arange(cycles) % 2 == 0, parity_shifts[0], parity_shifts[1])
    per_sample = np.asarray(thresholds_v, dtype=float)[None, :] + shift[:, None]
    decisions = (sample_vin[:, None] > per_sample).astype(int)
    code, unr, ovr = encode(decisions)
    change = edges + latency_cycles * PERIOD + ckd_lag + CLOCK_TO_OUTPUT
    valid = (np.arange(cycles) >= valid_cycle).astype(float)
    columns = {}

    if wake:
        pdin = np.zeros_like(time)
        dv = np.zeros_like(time)
        valid_from = 0.0
        for asserted, released, valid_after in wake:
            pdin[(time >= asserted) & (time < released)] = HIGH
            valid_from = released + valid_after
        cleared = np.zeros_like(time, dtype=bool)
        for asserted, released, valid_after in wake:
            cleared |= (time >= asserted) & (time < released + valid_after)
        columns["dv"] = np.where(cleared, 0.0, HIGH)
        code_wave = steps(time, change, code)
        unr_wave = steps(time, change, unr)
        ovr_wave = steps(time, change, ovr)
        for bit in range(4):
            columns[f"code{bit}"] = np.where(cleared, 0.0, HIGH * ((code_wave.astype(int) >> bit) & 1))
        columns["unr"] = np.where(cleared, 0.0, HIGH * unr_wave)
        columns["ovr"] = np.where(cleared, 0.0, HIGH * ovr_wave)
    else:
        pdin = np.zeros_like(time)
        for bit in range(4):
            columns[f"code{bit}"] = steps(time, change, HIGH * ((code >> bit) & 1))
        columns["unr"] = steps(time, change, HIGH * unr)
        columns["ovr"] = steps(time, change, HIGH * ovr)
        columns["dv"] = steps(time, change, HIGH * valid)

    zero = per_sample if latch_zero is None else np.asarray(latch_zero, dtype=float)[None, :] + shift[:, None]
    for k in range(len(thresholds_v)):
        columns[f"t{k}"] = steps(time, edges + PERIOD + decision_delay, HIGH * decisions[:, k])
        columns[f"l1_{k}"] = first_latch(time, vin, edges, zero[:, k], latch)
    columns.update(time=time, vin=vin, ck=ck, ckd=ckd, pdin=pdin)
    return columns


def first_latch(time, vin, edges, zero, shape):
    """Differential output of the first latch around the given zero crossings."""
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 1)
    phase = time - edges[index]
    regenerating = (phase >= 0) & (phase < 0.5 * PERIOD)
    start = LATCH_GAIN * (np.interp(edges, time, vin) - zero)
    grown = start[index] * np.exp(np.where(regenerating, phase, 0.0) / LATCH_TAU)
    following = np.where(phase >= 0, np.minimum(index + 1, len(edges) - 1), index)
    tracked = LATCH_GAIN * (vin - zero[following])
    value = np.where(regenerating, grown, tracked)
    if shape == "tanh":
        return LATCH_SWING * np.tanh(value / LATCH_SWING)
    return np.clip(value, -LATCH_SWING, LATCH_SWING)


def sample_count(columns):
    return int(np.count_nonzero(np.diff((columns["ck"] > 0.5 * HIGH).astype(int)) == 1))


def ideal_thresholds():
    return 0.80 + 0.020 * np.arange(17)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path
