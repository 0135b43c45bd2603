# ------------------------------------------------------------------------------------------------
# measure.py  Edge, phase and check measurements of loop runs
# ------------------------------------------------------------------------------------------------
# A run that can't be measured (a missing column, a non-finite sample, too few edges) raises
# MeasureError: it fails, and never reads as zero.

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


def code_of(word):
    """(C, F) of a pre-decoded 20-bit word (doc/blocks.md)."""
    f = ((word >> 3) & 1) + 2 * ((word >> 4) & 1) + 4 * bin((word >> 5) & 0x7FFF).count("1")
    return word & 7, f


def joint_code(word, ncs):
    """J = C·N_cs + F of a pre-decoded 20-bit word."""
    c, f = code_of(word)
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


def code_samples(t, v, at, bits):
    """A bit group written as one number (sum of 2^k for each bit above mid-supply), at the times at.
    A sample that falls while a bit changes is not a whole number and raises MeasureError."""
    values = sample(np.asarray(t, float), np.asarray(v, float), at)
    whole = np.rint(values)
    if np.any(np.abs(values - whole) > 1e-6) or np.any(whole < 0) or np.any(whole >= 1 << bits):
        raise MeasureError(f"a {bits}-bit group was sampled while it changed, or out of range: {values}")
    return whole.astype(int)


def count_check(e, updates, ckr, n0, n4, period, t_tdc):
    """Each reading against the edge difference it measured. The reading taken at an update was
    sampled at the third ckr edge before it (the TDC register loads one edge after the sense
    amplifiers, and ck_upd follows the edge after that); it compared n4's edge with the n0 edge that
    made that ckr edge. Right: within one step of (n4 - n0)/t_TDC, or beyond 3 steps when saturated."""
    out = []
    ckr = np.asarray(ckr, float)
    n0 = np.asarray(n0, float)
    n4 = np.asarray(n4, float)
    for reading, t_upd in zip(e, updates):
        before = ckr[ckr < t_upd]
        if before.size < 3:
            raise MeasureError(f"fewer than three ckr edges before the update at {t_upd:.4g} s")
        t_sample = before[-3]
        mine = n0[n0 < t_sample]
        if mine.size == 0:
            raise MeasureError(f"no n0 edge before the sampling edge at {t_sample:.4g} s")
        t0 = mine[-1]
        if t_sample - t0 > period:
            raise MeasureError(f"the sampling edge at {t_sample:.4g} s has no n0 edge in the period before it")
        k = int(np.argmin(np.abs(n4 - t0)))
        diff = float(n4[k] - t0)
        if abs(diff) > period / 2:
            raise MeasureError(f"no n4 edge within half a period of n0's edge at {t0:.4g} s")
        steps = diff / t_tdc
        reading = int(reading)
        if reading == 4:
            ok = steps >= 3.0
        elif reading == -4:
            ok = steps <= -3.0
        else:
            ok = abs(reading - steps) <= 1.0
        out.append({"t": float(t_upd), "e": reading, "diff": diff, "ok": bool(ok)})
    return out


def sign_check(e, words, registers, ncs, handover=0):
    """Each update's word against its reading (the right sign) and against what reg1 to reg4 then
    hold (bit for bit). e[k] is the reading taken at update k, words[k] the word set there, and
    registers[k] the four registers' words sampled after they have loaded it. Update 0 is the preset.
    A reading of 2 or more steps must move the joint code J = C·ncs + F unless it is at a range end;
    a zero reading must leave the word alone. coarse_loads: the first update whose word holds the
    next coarse code in the handover direction (+1 up, -1 down), 0 if none."""
    errors = register_errors = checked = 0
    coarse_loads = 0
    log = []
    c_start = code_of(words[0])[0]
    for k in range(1, min(len(e), len(words), len(registers))):
        checked += 1
        before, after = joint_code(words[k - 1], ncs), joint_code(words[k], ncs)
        move = after - before
        c, f = code_of(words[k])
        at_end = (e[k] > 0 and c == 0 and f == 0) or (e[k] < 0 and c == 7 and f == 63)
        if e[k] == 0:
            right = move == 0
        elif e[k] > 0:
            right = move < 0 or (move == 0 and (abs(e[k]) < 2 or at_end))
        else:
            right = move > 0 or (move == 0 and (abs(e[k]) < 2 or at_end))
        errors += 0 if right else 1
        wrong_regs = [j + 1 for j, w in enumerate(registers[k]) if w != words[k]]
        register_errors += len(wrong_regs)
        if handover and not coarse_loads and c == c_start + handover:
            coarse_loads = k
        log.append(f"update {k}: e = {int(e[k]):+d}, J {before} -> {after} (C {c}, F {f})"
                   f"{'' if right else ' WRONG SIGN'}{' registers ' + str(wrong_regs) + ' differ' if wrong_regs else ''}")
    return {"errors": errors, "register_errors": register_errors, "checked": checked,
            "coarse_loads": coarse_loads, "log": log}


def pulse_widths(rises, falls, window):
    """High times of the pulses that rise inside the window."""
    lo, hi = window
    rises = np.asarray(rises, float)
    falls = np.asarray(falls, float)
    out = []
    for r in rises[(rises >= lo) & (rises <= hi)]:
        later = falls[falls > r]
        if later.size:
            out.append(later[0] - r)
    if not out:
        raise MeasureError("no whole pulse in the window")
    return np.array(out)


def runts(rises, falls, period, window):
    """Pulses, high or low, narrower than a quarter period or wider than a period (a cycle swallowed)
    between the edges inside the window."""
    lo, hi = window
    edges = sorted(float(t) for t in np.r_[np.asarray(rises, float), np.asarray(falls, float)] if lo <= t <= hi)
    widths = np.diff(edges)
    return int(np.sum(widths < period / 4) + np.sum(widths > period))
