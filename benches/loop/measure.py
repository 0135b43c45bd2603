"""Measurements of the transistor loop run, from the waveforms that ngspice writes with wrdata.

Every figure is computed from edge times found by linear interpolation between simulated points.
A missing column, a non-finite sample, too few edges or too few updates raise MeasureError: a run
that can't be measured fails, it never reads as zero.
"""

import math

import numpy as np


class MeasureError(Exception):
    """The waveforms can't give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time/value pairs, one pair a vector) as {name: (t, v)}."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has {data.shape[0]} rows or non-finite samples")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def crossings(t, v, level, rising):
    """Times at which v crosses level upwards (rising) or downwards, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two samples or more")
    a, b = v[:-1], v[1:]
    hit = (a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0)
    k = np.nonzero(hit)[0]
    return t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])


def sample(t, v, at):
    """v at the times at, linearly interpolated."""
    at = np.asarray(at, float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, t, v)


def pair_delays(t_from, t_to, period):
    """For each edge of t_to, its delay after the latest edge of t_from less than one period before it."""
    t_from = np.asarray(t_from, float)
    out = []
    for edge in np.asarray(t_to, float):
        k = np.searchsorted(t_from, edge, side="right") - 1
        if k >= 0 and edge - t_from[k] < period:
            out.append(edge - t_from[k])
    return np.array(out)


def phase_figures(t0_edges, t90_edges, period, window):
    """Mean and peak-to-peak of t90 - t0 over the window, and the error of the mean from T/4."""
    lo, hi = window
    t90 = np.asarray(t90_edges, float)
    t90 = t90[(t90 >= lo) & (t90 <= hi)]
    delays = pair_delays(t0_edges, t90, period)
    if delays.size < 8:
        raise MeasureError(f"only {delays.size} edge pairs in the window; 8 or more are needed")
    mean = float(delays.mean())
    return {"mean": mean, "error": abs(mean - period / 4), "pp": float(delays.max() - delays.min())}


def update_readings(t_upd, tdc_bits, word_bits, threshold, lead):
    """At each ck_upd rising edge: e = ones(tdc) - 4 and the word, both sampled lead seconds before it."""
    e, words = [], []
    for edge in t_upd:
        at = edge - lead
        ones = sum(int(sample(t, v, [at])[0] > threshold) for t, v in tdc_bits)
        e.append(ones - 4)
        words.append(sum(int(sample(t, v, [at])[0] > threshold) << k for k, (t, v) in enumerate(word_bits)))
    return np.array(e), words


def joint_code(word, ncs):
    """J = C·N_cs + F of a pre-decoded 20-bit word (doc/blocks.md)."""
    c = word & 7
    f = ((word >> 3) & 1) + 2 * ((word >> 4) & 1) + 4 * bin((word >> 5) & 0x7FFF).count("1")
    return c * ncs + f


def lock_state(e, joints, count=16, spread=2):
    """Locked: |e| <= 1 over the last count updates and the joint code within spread fine codes there."""
    e = np.asarray(e)
    if e.size < count:
        raise MeasureError(f"{e.size} updates, {count} needed to judge lock")
    last_e = e[-count:]
    last_j = np.asarray(joints[-count:])
    return int(bool(np.all(np.abs(last_e) <= 1) and last_j.max() - last_j.min() <= spread))


def mean_power(t, v, i, window):
    """Mean of v·i over the window (watts), by the trapezoid rule on the simulated points."""
    lo, hi = window
    k = (t >= lo) & (t <= hi)
    if k.sum() < 10:
        raise MeasureError("too few points in the power window")
    p = np.asarray(v)[k] * np.asarray(i)[k]
    tt = np.asarray(t)[k]
    return float(np.trapezoid(p, tt) / (tt[-1] - tt[0])) if hasattr(np, "trapezoid") else float(np.trapz(p, tt) / (tt[-1] - tt[0]))


def finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number: {value}")
    return value
