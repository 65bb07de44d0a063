"""Synthetic converter records in ngspice's wrdata layout."""

import numpy as np

PERIOD = 2e-9
STEP = 10e-12
HIGH = 1.2


def steps(time, change_times, values, initial=0.0):
    """Piecewise-constant signal that takes values[n] from change_times[n] on."""
    index = np.searchsorted(change_times, time, side="right") - 1
    return np.where(index >= 0, np.asarray(values, dtype=float)[np.maximum(index, 0)], initial)


def square(time, period, delay, high=HIGH):
    phase = np.mod(time - delay, period)
    return np.where(phase < 0.5 * period, high, 0.0)


def ramp_record(thresholds_v, cycles=152, hold_cycles=20, ramp_cycles=128, valid_cycle=16,
                ckd_lag=0.3e-9, latency_cycles=2.5, v_start=0.78, v_stop=1.14, alternating_shift=0.0,
                pd_release=None):
    """Clock, ckd, vin and registered outputs of a converter with the given thresholds."""
    time = np.arange(0.0, cycles * PERIOD, STEP)
    ramp_start = hold_cycles * PERIOD
    slope = (v_stop - v_start) / (ramp_cycles * PERIOD)
    vin = np.clip(v_start + slope * (time - ramp_start), v_start, v_stop)
    vin = np.where(time < ramp_start, v_start, vin)

    ck = square(time, PERIOD, 0.25 * PERIOD)
    ckd = square(time, PERIOD, 0.25 * PERIOD + ckd_lag)

    edges = 0.25 * PERIOD + PERIOD * np.arange(cycles)
    sample_vin = np.interp(edges, time, vin)
    sign = np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    per_sample = np.asarray(thresholds_v)[None, :] + alternating_shift * sign[:, None]
    decisions = (sample_vin[:, None] > per_sample).astype(int)
    extended = decisions.sum(axis=1) - 1
    change = edges + (latency_cycles + 0.5) * PERIOD + ckd_lag + 50e-12

    value = np.clip(extended, 0, 15)
    columns = {f"code{bit}": steps(time, change, HIGH * ((value >> bit) & 1)) for bit in range(4)}
    columns["unr"] = steps(time, change, HIGH * (extended == -1))
    columns["ovr"] = steps(time, change, HIGH * (extended == 16))
    columns["dv"] = steps(time, change, HIGH * (np.arange(cycles) >= valid_cycle))
    for k in range(len(thresholds_v)):
        columns[f"t{k}"] = steps(time, edges + 1.5 * PERIOD, HIGH * decisions[:, k])
        columns[f"l1_{k}"] = steps(time, edges, 8.0 * (sample_vin - per_sample[:, k]))
    pdin = np.zeros_like(time) if pd_release is None else np.where(time < pd_release, HIGH, 0.0)
    columns.update(time=time, vin=vin, ck=ck, ckd=ckd, pdin=pdin)
    return columns


def ideal_thresholds():
    return 0.80 + 0.020 * np.arange(17)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path
