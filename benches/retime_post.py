# ------------------------------------------------------------------------------------------------
# retime_post.py  Retime bench: load plan and register window measurements
# ------------------------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "loop"))
import blocks  # noqa: E402
import measure  # noqa: E402

NC, NF = blocks.NC, blocks.NF
F_LOW, F_HIGH = blocks.TRACK_F
RUNT_SLACK = 40e-12          # a pulse may be this much shorter than T/2
SETTLE_BAND = 0.1            # a node has settled once it stays within this fraction of vdd of its rail
SELECTS = [f"sel{k}" for k in range(1, NC + 1)]
GATES = [f"q{b}" for b in range(3, 20)]
WORD = [f"q{b}" for b in range(20)]
WORD_B = [f"qb{b}" for b in range(3)]


class RetimeError(Exception):
    """The run or its plan can't give the figure asked for."""


# ================================================================================================
# Codes
# ================================================================================================

def clamp_f(f):
    return min(max(f, 0), NF - 1)


def delay(full, code):
    """The longer of the rise and fall delay of a code (ps)."""
    c, f = code
    return max(full["rise"][c][f], full["fall"][c][f])


REACH = 8


def hand_overs(ncs):
    """Every coarse boundary crossed both ways at the tracking filter's hand-over codes."""
    events = []
    for k in range(NC - 1):
        events.append((f"up{k}", (k, F_HIGH), (k + 1, clamp_f(F_HIGH + 1 - ncs))))
        events.append((f"down{k}", (k + 1, F_LOW), (k, clamp_f(F_LOW - 1 + ncs))))
    return events


def longest(full, lock, ncs):
    """The longest code that tracking reaches near lock, and where it comes from.

    In lock the word moves by a code or two; a saturated reading moves it by about 2 codes an
    update, so the reach is taken as REACH codes above lock, handed over to the row above where F
    passes 55 (in the top row F runs on to 63).
    """
    c, f = lock
    f += REACH
    if f > F_HIGH and c < NC - 1:
        return (c + 1, clamp_f(f - int(round(ncs)))), "hand-over within reach"
    return (c, min(f, NF - 1)), f"{REACH} codes above lock"


def tracking_step(code):
    """The next code tracking would load: one fine code longer, or shorter at the top."""
    c, f = code
    return (c, f + 1) if f < F_HIGH or (c == NC - 1 and f < NF - 1) else (c, f - 1)


def walk(full, lock, ncs, shortest_ps=None):
    """Loads of one walk: (word code, label) a load, and the longest code reached.

    The events are every hand-over whose two codes tracking reaches (no longer than the longest
    code), a tracking step from the lock code and one from the longest code. shortest_ps drops the
    hand-overs with a code shorter than it. Events run in order of their first code's delay and a
    jump load brings the word to each event's first code, so a jump shortens the line by no more
    than an event's own step and narrows no pulse by more.
    """
    far, _ = longest(full, lock, ncs)
    reach = delay(full, far)
    events = []
    for label, a, b in hand_overs(ncs):
        span = (delay(full, a), delay(full, b))
        if max(span) <= reach and (shortest_ps is None or min(span) >= shortest_ps):
            events.append((label, a, b))
    events.append(("lock", lock, tracking_step(lock)))
    if far != lock:
        events.append(("longest", far, tracking_step(far)))
    return sequence(full, events), far


def sequence(full, events):
    """Loads that run the events (label, first code, second code) in order of the first code's delay."""
    events = sorted(events, key=lambda e: (delay(full, e[1]), e[0]))
    loads = [(events[0][1], "start")]
    for label, a, b in events:
        if loads[-1][0] != a:
            loads.append((a, "jump"))
        loads.append((b, label))
    return loads


# ================================================================================================
# Waveforms
# ================================================================================================

def word_value(bits):
    return sum(bit << b for b, bit in enumerate(bits))


def read_word(cols, at, vdd):
    """The 20-bit word on q0..q19 at time at; None if a bit lies between vdd/4 and 3 vdd/4."""
    bits = []
    for name in WORD:
        v = float(measure.sample(*cols[name], [at])[0])
        if vdd / 4 < v < 3 * vdd / 4:
            return None
        bits.append(int(v > vdd / 2))
    return word_value(bits)


def settle_time(t, v, start, stop, vdd):
    """The last instant in [start, stop] at which v lies outside the band around its rail at stop.

    None if v stays within the band throughout (the node did not move).
    """
    k = (t >= start) & (t <= stop)
    if not k.any():
        raise RetimeError(f"no samples in [{start * 1e9:.3f}, {stop * 1e9:.3f}] ns")
    tk, vk = t[k], v[k]
    end = float(measure.sample(t, v, [stop])[0])
    rail = vdd if end > vdd / 2 else 0.0
    outside = np.abs(vk - rail) > SETTLE_BAND * vdd
    if not outside.any():
        return None
    last = np.nonzero(outside)[0][-1]
    if last == tk.size - 1:
        return float(stop)
    # the crossing back into the band, linearly between the two samples around it
    level = rail - SETTLE_BAND * vdd if rail > 0 else SETTLE_BAND * vdd
    t0, t1, v0, v1 = tk[last], tk[last + 1], vk[last], vk[last + 1]
    return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0)) if v1 != v0 else float(t1)


def last_crossing(t, v, level, start, stop):
    """The last crossing of level, either way, in (start, stop); None if there is none."""
    hits = np.concatenate([measure.crossings(t, v, level, rising) for rising in (True, False)])
    hits = hits[(hits > start) & (hits < stop)]
    return float(hits.max()) if hits.size else None


def periods(cols, vdd, period):
    """Input periods: (n0 rise, n0 fall after it, load edge) for every complete period."""
    half = vdd / 2
    rises = measure.crossings(*cols["n0"], half, True)
    falls = measure.crossings(*cols["n0"], half, False)
    ck = measure.crossings(*cols["ck"], half, True)
    out = []
    for r, r_next in zip(rises, rises[1:]):
        if not 0.9 * period < r_next - r < 1.1 * period:
            raise RetimeError(f"n0 rises at {r * 1e9:.3f} and {r_next * 1e9:.3f} ns, not one period apart")
        f = falls[(falls > r) & (falls < r_next)]
        if f.size != 1:
            raise RetimeError(f"{f.size} n0 falls in the period from {r * 1e9:.3f} ns")
        load = ck[(ck > f[0]) & (ck < f[0] + period)]
        if load.size == 0:
            raise RetimeError(f"no register clock edge within a period of n0 falling at {f[0] * 1e9:.3f} ns")
        out.append((float(r), float(f[0]), float(load[0])))
    return out


def pulses(cols, vdd, span):
    """High and low pulse widths at n1 that start and end within span."""
    half = vdd / 2
    edges = sorted([(t, 1) for t in measure.crossings(*cols["n1"], half, True)]
                   + [(t, 0) for t in measure.crossings(*cols["n1"], half, False)])
    edges = [e for e in edges if span[0] <= e[0] <= span[1]]
    return [(b[0] - a[0], "high" if a[1] else "low", a[0]) for a, b in zip(edges, edges[1:])]


def code_name(word):
    if word is None:
        return "unreadable"
    c, f = measure.code_of(word)
    return f"C {c} F {f}"


def last_edge(cols, name, vdd, before, period):
    """The last falling crossing of name within a period up to the instant before."""
    falls = measure.crossings(*cols[name], vdd / 2, False)
    falls = falls[(falls <= before) & (falls > before - period)]
    if falls.size == 0:
        raise RetimeError(f"{name} does not fall in the period before {before * 1e9:.3f} ns")
    return float(falls[-1])


def judge(cols, vdd, period, plan, first, enabled=None, pulses_from=None, clock_node="n1"):
    """Figures of one run.

    plan[n]: the word the register must hold after the load edge of period first + n, None while it
    holds its power-up word. enabled: the periods whose edge loads; None when every edge loads. A
    load that changes a planned word is judged for its window. Output pulses and edges are judged
    from period pulses_from (default first) on, once the power-up code has left the segment.
    clock_node: the node whose falling edge clocks the register; the path's terms are timed from it:
    register clock (that edge to ck), clock-to-q (ck to the last output that moved) and select (the
    last coarse q or qb to the last select), all at vdd/2.
    """
    found = periods(cols, vdd, period)
    last = first + len(plan)
    if first < 1:
        raise RetimeError("the first judged period needs a period before it")
    if len(found) < last + 1:
        raise RetimeError(f"{len(found)} complete input periods, {last + 1} needed")
    if not any(a is not None and b is not None and a != b for a, b in zip(plan, plan[1:])):
        raise RetimeError("the plan never changes the word")
    nodes = SELECTS + GATES
    missing = [name for name in nodes + WORD + WORD_B + ["n1", clock_node] if name not in cols]
    if missing:
        raise RetimeError(f"waveforms missing: {', '.join(missing)}")

    # the word after each load, read a quarter period after the next input rise
    words = {p: read_word(cols, found[p + 1][0] + period / 4, vdd) for p in range(first - 1, last)}
    figures = {"margin_ps": math.inf, "margin_mid_ps": math.inf, "settle_ps": 0.0, "clock_to_q_ps": 0.0,
               "clock_ps": 0.0, "select_ps": None, "path_ps": None,
               "loads_missed": 0, "loads_spurious": 0, "loads_judged": 0}
    events = []
    worst = None
    for n, code in enumerate(plan):
        p = first + n
        load = found[p][2]
        next_rise = found[p + 1][0]
        before, after = words[p - 1], words[p]
        if enabled is None or p in enabled:
            figures["loads_missed"] += int(after != code)
        else:
            figures["loads_spurious"] += int(after is None or after != before)
        if n == 0 or plan[n - 1] is None or before != plan[n - 1] or after is None or after == before:
            continue

        # window: the last select or switch gate to settle, against the next input rise
        stop = next_rise + period / 4
        settled = [(t_s, name) for name in nodes
                   if (t_s := settle_time(*cols[name], load, stop, vdd)) is not None]
        if not settled:
            raise RetimeError(f"the load at {load * 1e9:.3f} ns changed the word and no select or gate moved")
        t_last, node = max(settled)
        margin_ps = (next_rise - t_last) * 1e12
        mid = [t_m for name in nodes if (t_m := last_crossing(*cols[name], vdd / 2, load, stop)) is not None]
        margin_mid_ps = (next_rise - max(mid)) * 1e12 if mid else margin_ps
        figures["margin_mid_ps"] = min(figures["margin_mid_ps"], margin_mid_ps)
        events.append({"load_ns": load * 1e9, "from": code_name(before), "to": code_name(after),
                       "margin_ps": margin_ps, "node": node})
        figures["loads_judged"] += 1
        figures["settle_ps"] = max(figures["settle_ps"], (t_last - load) * 1e12)
        if margin_ps < figures["margin_ps"]:
            figures["margin_ps"] = margin_ps
            worst = {"node": node, "from": code_name(before), "to": code_name(after),
                     "load_ns": load * 1e9, "settle_ps": (t_last - load) * 1e12}

        # clock-to-q: register clock rising to the latest output that changed (q, and qb of bits 0...2)
        edge = last_edge(cols, clock_node, vdd, load, period)
        figures["clock_ps"] = max(figures["clock_ps"], (load - edge) * 1e12)
        coarse_q = None
        for b in range(20):
            rising = bool((after >> b) & 1)
            if bool((before >> b) & 1) == rising:
                continue
            outputs = [(f"q{b}", rising)] + ([(f"qb{b}", not rising)] if b < len(WORD_B) else [])
            for name, direction in outputs:
                t_q = measure.crossings(*cols[name], vdd / 2, direction)
                t_q = t_q[(t_q > load) & (t_q < stop)]
                if t_q.size == 0:
                    raise RetimeError(f"{name} changed with no crossing after the load at {load * 1e9:.3f} ns")
                figures["clock_to_q_ps"] = max(figures["clock_to_q_ps"], (t_q[0] - load) * 1e12)
                if b < len(WORD_B):
                    coarse_q = max(coarse_q or 0.0, float(t_q[0]))

        # select: the last coarse output to the last select, and the whole path from the clocking edge
        sel = [t_m for name in SELECTS if (t_m := last_crossing(*cols[name], vdd / 2, load, stop)) is not None]
        if coarse_q is not None and sel:
            figures["select_ps"] = max(figures["select_ps"] or 0.0, (max(sel) - coarse_q) * 1e12)
            figures["path_ps"] = max(figures["path_ps"] or 0.0, (max(sel) - edge) * 1e12)
    if figures["loads_judged"] == 0:
        # every planned change was missed: no window to judge, and loads_missed says why
        for name in ("margin_ps", "margin_mid_ps", "settle_ps", "clock_to_q_ps", "clock_ps"):
            figures[name] = None

    # output pulses and edges, from the first judged period to the last
    start = first if pulses_from is None else pulses_from
    if not first <= start < last:
        raise RetimeError(f"pulses judged from period {start}, outside periods {first}...{last - 1}")
    span = (found[start][0], found[last][0])
    widths = pulses(cols, vdd, span)
    if not widths:
        raise RetimeError("no output pulse in the judged periods")
    figures["runts"] = sum(1 for w, _, _ in widths if w < period / 2 - RUNT_SLACK)
    figures["pulse_shortfall_ps"] = (period / 2 - min(w for w, _, _ in widths)) * 1e12
    rises = measure.crossings(*cols["n1"], vdd / 2, True)
    falls = measure.crossings(*cols["n1"], vdd / 2, False)
    wrong = 0
    for p in range(start, last):
        (r0, f0, _), (r1, f1, _) = found[p], found[p + 1]
        n_rise = np.count_nonzero((rises >= r0) & (rises < r1))
        n_fall = np.count_nonzero((falls >= f0) & (falls < f1))
        wrong += int(n_rise != 1 or n_fall != 1)
    figures["cycles_wrong"] = wrong
    figures["worst"] = worst
    figures["events"] = events
    return figures


def enable_timing(cols, vdd, period, enabled):
    """Worst en and enb timing against the enabled load edges (ps).

    setup: the load edge less the latest en rise or enb fall before it. hold: the earliest en fall
    or enb rise after the load edge, less that edge. clear: the next load edge less the latest of
    those returns, so the edge after an enabled one never loads.
    """
    found = periods(cols, vdd, period)
    half = vdd / 2
    en_rise = measure.crossings(*cols["en"], half, True)
    en_fall = measure.crossings(*cols["en"], half, False)
    enb_rise = measure.crossings(*cols["enb"], half, True)
    enb_fall = measure.crossings(*cols["enb"], half, False)
    setup, hold, clear = math.inf, math.inf, math.inf
    for p in sorted(enabled):
        if p + 1 >= len(found):
            raise RetimeError(f"enabled period {p} has no load edge after it in the run")
        load, next_load = found[p][2], found[p + 1][2]
        lead = [t[t < load] for t in (en_rise, enb_fall)]
        trail = [t[(t > load) & (t < next_load)] for t in (en_fall, enb_rise)]
        if any(t.size == 0 for t in lead + trail):
            raise RetimeError(f"en or enb does not switch around the enabled load at {load * 1e9:.3f} ns")
        setup = min(setup, load - max(t[-1] for t in lead))
        hold = min(hold, min(t[0] for t in trail) - load)
        clear = min(clear, next_load - max(t[0] for t in trail))
    return {"en_setup_ps": setup * 1e12, "en_hold_ps": hold * 1e12, "en_clear_ps": clear * 1e12}
