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


# A reading may differ from the count of n4 - n0 by this much beyond half a step (t_TDC): the
# chain's steps are not equal, so a bin edge lies up to about a quarter step from its ideal place.
BIN_EDGE_TOL = 0.25


def expected_count(diff, zero, t_tdc):
    """The reading that n4 - n0 = diff should give: (diff - zero) / t_TDC rounded, saturated at +-4."""
    return int(max(-4, min(4, round((diff - zero) / t_tdc))))


def count_ok(reading, diff, zero, t_tdc, tol=BIN_EDGE_TOL):
    """A reading is right within half a step of (diff - zero) / t_TDC, widened by tol at each bin
    edge; a saturated reading is right from 3.5 - tol steps on."""
    steps = (diff - zero) / t_tdc
    if reading >= 4:
        return steps >= 3.5 - tol
    if reading <= -4:
        return steps <= -3.5 + tol
    return abs(reading - steps) <= 0.5 + tol


def count_check(e, updates, ckr, n0_wave, n4_wave, half, period, t_tdc, zero):
    """Each reading against the edge difference it measured, about the zero-bin centre zero. The
    TDC compares rising edges: n0's and n4's are taken from their waveforms here. The reading taken
    at an update was sampled at the third ckr edge before it (the TDC register loads one edge after
    the sense amplifiers, and ck_upd follows the edge after that); it compared n4's edge with the n0
    edge that made that ckr edge."""
    out = []
    ckr = np.asarray(ckr, float)
    n0 = crossings(*n0_wave, half, True)
    n4 = crossings(*n4_wave, half, True)
    if not (math.isfinite(t_tdc) and t_tdc > 0 and math.isfinite(zero)):
        raise MeasureError(f"t_TDC {t_tdc} and the zero-bin centre {zero} must be finite, t_TDC positive")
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
        if n4.size == 0:
            raise MeasureError("n4 has no rising edge")
        k = int(np.argmin(np.abs(n4 - t0)))
        diff = float(n4[k] - t0)
        if abs(diff) > period / 2:
            raise MeasureError(f"no n4 edge within half a period of n0's edge at {t0:.4g} s")
        reading = int(reading)
        out.append({"t": float(t_upd), "t_sample": float(t_sample), "e": reading, "diff": diff,
                    "expected": expected_count(diff, zero, t_tdc),
                    "ok": bool(count_ok(reading, diff, zero, t_tdc))})
    return out


def sign_check(e, words, registers, ncs, handover=0, delay=0):
    """Each update's word against the reading that set it (the right sign) and against what reg1 to
    reg4 then hold (bit for bit). e[k] is the reading taken at update k, words[k] the word set there,
    and registers[k] the four registers' words sampled after they have loaded it. Update 0 is the
    preset; the reading of update k sets the word of update k + delay. A reading of 2 or more steps
    must move the joint code J = C·ncs + F unless it is at a range end; a zero reading must leave
    the word alone. coarse_loads: the first update whose word holds the next coarse code in the
    handover direction (+1 up, -1 down), 0 if none."""
    errors = register_errors = checked = 0
    coarse_loads = 0
    log = []
    c_start = code_of(words[0])[0]
    for k in range(1, min(len(words), len(registers), len(e) + delay)):
        checked += 1
        reading = int(e[k - delay]) if k - delay >= 0 else 0
        before, after = joint_code(words[k - 1], ncs), joint_code(words[k], ncs)
        move = after - before
        c, f = code_of(words[k])
        at_end = (reading > 0 and c == 0 and f == 0) or (reading < 0 and c == 7 and f == 63)
        if reading == 0:
            right = move == 0
        elif reading > 0:
            right = move < 0 or (move == 0 and (abs(reading) < 2 or at_end))
        else:
            right = move > 0 or (move == 0 and (abs(reading) < 2 or at_end))
        errors += 0 if right else 1
        wrong_regs = [j + 1 for j, w in enumerate(registers[k]) if w != words[k]]
        register_errors += len(wrong_regs)
        if handover and not coarse_loads and c == c_start + handover:
            coarse_loads = k
        log.append(f"update {k}: reading {reading:+d}, J {before} -> {after} (C {c}, F {f})"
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


def missing_rises(rises, period, window):
    """Rising edges missing from a clock of this period inside the window: each gap, and the
    stretches before the first and after the last, of more than 1.5 periods."""
    rises = np.asarray(rises, float)
    inside = rises[(rises >= window[0]) & (rises <= window[1])]
    gaps = np.diff(np.r_[window[0], inside, window[1]])
    return int(np.sum(np.maximum(np.floor(gaps / period - 0.5), 0)))


def runts(rises, falls, period, window):
    """Pulses, high or low, narrower than a quarter period or wider than a period (a cycle swallowed)
    between the edges inside the window."""
    lo, hi = window
    edges = sorted(float(t) for t in np.r_[np.asarray(rises, float), np.asarray(falls, float)] if lo <= t <= hi)
    widths = np.diff(edges)
    return int(np.sum(widths < period / 4) + np.sum(widths > period))


def changes(t, v):
    """Times at which a bit group written as one number (code_samples' columns) moves off its
    whole value: each sample whose rounded value differs from the one before it."""
    t = np.asarray(t, float)
    whole = np.rint(np.asarray(v, float))
    if t.shape != whole.shape or t.size < 2 or not np.all(np.isfinite(whole)):
        raise MeasureError("a register column needs matching, finite time and value arrays")
    return t[1:][np.diff(whole) != 0]


def hold_window(edges, e, change_times, updates):
    """The start in lock's window: whole update periods from the first update edge after the last
    register change to the run's last update edge, `updates` of them at least, judged on the
    readings taken inside it (at its edges after the first). It holds only if the run leaves that
    many periods after its last change and every reading inside is 0; a change after the last
    edge leaves no window."""
    edges = np.asarray(edges, float)
    e = np.asarray(e, int)
    if updates < 1 or edges.size < updates + 1 or e.size != edges.size:
        raise MeasureError(f"{edges.size} update edges and {e.size} readings; {updates + 1} edges with a reading each are needed")
    changes_at = np.asarray(change_times, float)
    last = float(changes_at.max()) if changes_at.size else -math.inf
    after = np.flatnonzero(edges > last)
    start = int(after[0]) if after.size else edges.size - 1
    periods = edges.size - 1 - start
    lo, hi = float(edges[start]), float(edges[-1])
    if periods < updates:
        # too short: judged over the run's last `updates` periods, where the changes lie
        start = edges.size - 1 - updates
        lo = float(edges[start])
    judged = e[start + 1:]
    late = [float(t) for t in changes_at if t >= lo]
    return {"window": (lo, hi), "readings": [int(x) for x in judged], "nonzero": int(np.sum(judged != 0)),
            "changes": late, "ok": bool(periods >= updates and np.all(judged == 0))}


def hold_figures(cols, edges, e, period, half, updates):
    """Static error (rising and falling 90 degree edges), DJ, power and the segment delays over the
    start in lock's window (hold_window), with the window's verdict. cols holds clk0, clk90,
    xdut.n0 ... xdut.n4, reg1 ... reg4, isup and vdds as (t, v)."""
    moved = np.concatenate([changes(*cols[f"reg{j}"]) for j in range(1, 5)])
    verdict = hold_window(edges, e, moved, updates)
    window = verdict["window"]
    r0, r9 = crossings(*cols["clk0"], half, True), crossings(*cols["clk90"], half, True)
    f0, f9 = crossings(*cols["clk0"], half, False), crossings(*cols["clk90"], half, False)
    rise = phase_figures(r0, r9, period, window)
    fall = phase_figures(f0, f9, period, window)
    figures = {
        "static_error_ps": rise["error"] * 1e12,
        "static_error_fall_ps": fall["error"] * 1e12,
        "dj_pp_ps": rise["pp"] * 1e12,
        "dj_fall_pp_ps": fall["pp"] * 1e12,
        "power_mw": mean_power(cols["isup"][0], cols["vdds"][1], cols["isup"][1], window) * 1e3,
    }
    nodes = [crossings(*cols[f"xdut.n{k}"], half, True) for k in range(5)]
    for k in range(1, 5):
        d = pair_delays(nodes[k - 1], nodes[k][(nodes[k] >= window[0]) & (nodes[k] <= window[1])], period)
        if d.size < 8:
            raise MeasureError(f"segment {k}: only {d.size} edges in the window")
        figures[f"hold_seg{k}_ps"] = float(d.mean()) * 1e12
    figures["hold_seg1_less_quarter_line_ps"] = figures["hold_seg1_ps"] - sum(figures[f"hold_seg{k}_ps"] for k in range(1, 5)) / 4
    high = pulse_widths(nodes[4], crossings(*cols["xdut.n4"], half, False), window)
    figures["hold_n4_high_min_ps"] = float(high.min()) * 1e12
    figures["hold_window_ns"] = (window[1] - window[0]) * 1e9
    figures["hold_window_nonzero_readings"] = verdict["nonzero"]
    figures["hold_window_register_changes"] = len(verdict["changes"])
    return figures, verdict


def handover_glitch(t0_edges, t90_edges, t_load, period):
    """How far the first clk90 edge after a coarse load (t_load) lies outside the interval between
    clk90's delay (against clk0) on the edge before the load and on the second edge after it; 0
    inside. Seconds, for one direction of edge (pass rising or falling edges of both clocks)."""
    t90 = np.asarray(t90_edges, float)
    if not math.isfinite(t_load) or t90.size == 0 or not np.all(np.isfinite(t90)):
        raise MeasureError("the glitch needs a finite load time and finite clk90 edges")
    before = t90[t90 < t_load]
    after = t90[t90 > t_load]
    if before.size < 1 or after.size < 2:
        raise MeasureError(f"{before.size} clk90 edges before the load and {after.size} after it; 1 and 2 are needed")
    picked = np.array([before[-1], after[0], after[1]])
    delays = pair_delays(t0_edges, picked, period)
    if delays.size != 3:
        raise MeasureError("a clk90 edge around the load has no clk0 edge in the period before it")
    old, first, new = delays
    return float(max(0.0, first - max(old, new), min(old, new) - first))


def chain_slope(chain):
    """Seconds of n4 - n0 a fine code: the least-squares slope of the chain run's rising n4 - n0
    (ps) over F, from codes of one coarse code."""
    codes = sorted(chain)
    if len(codes) < 2 or len({c for c, _ in codes}) != 1:
        raise MeasureError(f"a slope needs two chain codes or more at one coarse code, got {codes}")
    f = np.array([code[1] for code in codes], float)
    d = np.array([chain[code]["diff_ps"] for code in codes], float)
    if not np.all(np.isfinite(d)):
        raise MeasureError("a chain code's n4 - n0 is not finite")
    slope = float(np.polyfit(f, d, 1)[0]) * 1e-12
    if slope <= 0:
        raise MeasureError(f"the chain's n4 - n0 does not grow with F (slope {slope * 1e12:.2f} ps a code)")
    return slope


def hold_correction(count, first_change, start_code, end_code, zero, per_code):
    """The code of the start in lock's rerun, from the first start's transistor readings (count_check
    entries). The move puts the middle of the n4 - n0 span read at the start word (readings sampled
    before first_change, the first register change) on the zero-bin centre, at per_code seconds a
    fine code. A move of 0 takes the word the logic moved to (end_code), or where it stayed, one code
    against the sign of the nonzero readings. Returns (code, basis)."""
    if not (math.isfinite(per_code) and per_code > 0 and math.isfinite(zero) and not math.isnan(first_change)):
        raise MeasureError(f"a code step {per_code} and a zero-bin centre {zero} must be finite, the step positive")
    at_start = [c["diff"] for c in count if c["t_sample"] < first_change]
    if not at_start or not all(math.isfinite(d) for d in at_start):
        raise MeasureError("no finite reading was taken at the start word")
    middle = (min(at_start) + max(at_start)) / 2
    move = math.floor((zero - middle) / per_code + 0.5)
    c, f = start_code
    if move:
        code, basis = (c, f + move), "span"
    elif tuple(end_code) != tuple(start_code):
        code, basis = tuple(end_code), "logic"
    else:
        total = sum(int(x["e"]) for x in count)
        if total == 0:
            raise MeasureError("the start read 0 throughout and kept its word: nothing to correct from")
        code, basis = (c, f - (1 if total > 0 else -1)), "sign"
    if not (0 <= code[0] <= 7 and 0 <= code[1] <= 63):
        raise MeasureError(f"the corrected code {code} lies outside the word's range")
    return code, basis


def saturated_move(e, words, checked, ncs, direction, stale):
    """The off-lock start's stale readings (the first `stale`, taken before any correction reached
    the line) and the move of the joint code they made, in fine codes the way of direction (+1 up),
    from the preset word to the word that applies the last of them (update `stale`, one update of
    delay); `checked`, the loads verified in all four registers, must reach it."""
    if direction not in (1, -1) or stale < 1:
        raise MeasureError(f"direction {direction} must be +1 or -1 and stale {stale} at least 1")
    if len(e) < stale or checked < stale or len(words) <= stale:
        raise MeasureError(f"{len(e)} readings, {len(words)} words and {checked} checked loads; the {stale} stale"
                           f" readings and their words are needed")
    readings = [int(x) for x in e[:stale]]
    saturated = all(x == -4 * direction for x in readings)
    move = direction * (joint_code(int(words[stale]), ncs) - joint_code(int(words[0]), ncs))
    return readings, saturated, move
