#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# glitch.py  Hand-over glitch bench: one segment across a coarse load
# ------------------------------------------------------------------------------------------------
"""drv0 and one segment with its register, clocked as dll_core clocks seg1, every edge loading.

A 17-code line run gives the corner's lock code at 400 and 600 MHz. At each clock the word sits
at the hand-over code of the lock row, moves across the coarse boundary and back (the sequencer's
hand-over codes), and each code is held HOLD periods. The figure is the loop bench's: how far the
first output edge after a load lies outside the interval between the delays before and after it.
"""

import math
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "loop"))
import blocks  # noqa: E402
import measure  # noqa: E402

CLOCKS_MHZ = (400, 600)
T0 = 1e-9
HOLD = 3              # periods a code
WARMUP = 2            # periods before the first code's HOLD
WORD_LAG = 0.2        # the word moves this fraction of a period after n0 rises
NC, NF = blocks.NC, blocks.NF
F_LOW, F_HIGH = blocks.TRACK_F
WORD = [f"q{b}" for b in range(20)]
VECTORS = ["v(n0)", "v(n1)", "v(xseg.a)", "v(xseg.b)", "v(xseg.xf.ck)"] + [f"v(xseg.r{b})" for b in range(20)]
COLUMNS = ["n0", "n1", "a", "b", "ck"] + WORD


class GlitchError(Exception):
    """The run can't give the figure."""


# ================================================================================================
# Codes
# ================================================================================================

def hand_over(lock, ncs):
    """The two codes of the sequencer's hand-over out of the lock row: up where a row lies above."""
    c = lock[0]
    if c < NC - 1:
        return (c, F_HIGH), (c + 1, min(max(F_HIGH + 1 - ncs, 0), NF - 1))
    return (c, F_LOW), (c - 1, min(max(F_LOW - 1 + ncs, 0), NF - 1))


def schedule(first, second):
    """A code for each period: the first code through the warm-up, the second, the first again."""
    return [first] * (WARMUP + HOLD) + [second] * HOLD + [first] * (HOLD + 1)


def word(code):
    return sum(bit << b for b, bit in enumerate(blocks.word_bits(*code)))


# ================================================================================================
# Deck
# ================================================================================================

def deck(folder, name, period, codes, vdd):
    """Every n0 falling edge loads the code of its period; the bus moves WORD_LAG after n0 rises."""
    stop = T0 + (len(codes) + 0.5) * period
    times = [0.0] + [T0 + (p + WORD_LAG) * period for p in range(1, len(codes))]
    words = [word(code) for code in codes]
    d = " ".join(f"d{b}" for b in range(20))
    lines = blocks.header_lines(f"* picoskew glitch: drv0 and one segment loading every edge, {name}")
    lines += [
        f".param tper={period} stop={stop}",
        "* pad clock, falling first so n0 rises one drv delay after each period's start",
        f"vck cks 0 pulse({{vdd}} 0 {T0} 80p 80p {{tper/2-80p}} {{tper}})",
        "rck cks ck_in 50",
        "xdrv0 ck_in n0 vdd_drv 0 drv",
        f"xseg n0 n1 t0a {d} vdd eno vdd_line 0 segment",
    ]
    lines += blocks.line_supply(period, 1, 1 / period)
    lines += blocks.node_loads("n1")
    lines += blocks.register_ic("xseg", blocks.word_bits(*codes[0]), vdd)
    lines += ["* word bus through 200 ohm with 80 ps edges"]
    lines += blocks.word_sources([[(w >> b) & 1 for b in range(20)] for w in words], times)
    lines += blocks.STEP_LINES
    lines += [".control", "set num_threads=1", "run",
              f"wrdata {folder / (name + '.txt')} {' '.join(VECTORS)}", ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ================================================================================================
# Measurement
# ================================================================================================

def load_edges(n0_falls, codes, period):
    """The n0 falling edges that load a new code: the one in each period whose code differs from the
    period before. Periods start at T0 + p period."""
    loads = []
    for p in range(1, len(codes)):
        if codes[p] == codes[p - 1]:
            continue
        k = n0_falls[(n0_falls > T0 + p * period) & (n0_falls < T0 + (p + 1) * period)]
        if k.size != 1:
            raise GlitchError(f"{k.size} n0 falling edges in period {p}, 1 expected")
        loads.append((float(k[0]), codes[p - 1], codes[p]))
    if not loads:
        raise GlitchError("the codes never change")
    return loads


def glitches(edges, t_load, period):
    """Rising and falling glitch (s) at a load, as the loop bench takes them: the rising edge after
    the load, the falling edge after it and the falling edge after the first rising one."""
    rise = measure.handover_glitch(edges["n0", True], edges["n1", True], t_load, period)
    later = edges["n1", True][edges["n1", True] > t_load]
    if later.size == 0:
        raise GlitchError(f"n1 never rises after the load at {t_load * 1e9:.3f} ns")
    fall = max(measure.handover_glitch(edges["n0", False], edges["n1", False], t_load, period),
               measure.handover_glitch(edges["n0", False], edges["n1", False], float(later[0]), period))
    return rise, fall


def delays_around(edges, t_load, period, rising):
    """Delays n0 -> n1 (s) of the edge before the load and the two after it."""
    t1 = edges["n1", rising]
    before, after = t1[t1 < t_load], t1[t1 > t_load]
    if before.size < 1 or after.size < 2:
        raise GlitchError(f"too few n1 edges around the load at {t_load * 1e9:.3f} ns")
    picked = np.array([before[-1], after[0], after[1]])
    d = measure.pair_delays(edges["n0", rising], picked, period)
    if d.size != 3:
        raise GlitchError(f"an n1 edge around the load at {t_load * 1e9:.3f} ns has no n0 edge before it")
    return [float(x) for x in d]


def judge(cols, vdd, period, codes):
    """Every load's glitches and delays, and the worst of each direction (ps)."""
    missing = [name for name in ("n0", "n1") if name not in cols]
    if missing:
        raise GlitchError(f"waveforms missing: {', '.join(missing)}")
    half = vdd / 2
    edges = {(name, rising): measure.crossings(*cols[name], half, rising)
             for name in ("n0", "n1") for rising in (True, False)}
    loads = load_edges(edges["n0", False], codes, period)
    events = []
    for t_load, old, new in loads:
        rise, fall = glitches(edges, t_load, period)
        events.append({"load_ns": t_load * 1e9, "from": old, "to": new,
                       "rise_ps": rise * 1e12, "fall_ps": fall * 1e12,
                       "rise_delays_ps": [d * 1e12 for d in delays_around(edges, t_load, period, True)],
                       "fall_delays_ps": [d * 1e12 for d in delays_around(edges, t_load, period, False)]})
    values = [e[k] for e in events for k in ("rise_ps", "fall_ps")]
    if not all(math.isfinite(v) for v in values):
        raise GlitchError("a glitch is not finite")
    return {"rise_ps": max(e["rise_ps"] for e in events), "fall_ps": max(e["fall_ps"] for e in events),
            "events": events}


def switch_times(cols, vdd, t_load):
    """After the load, against n0 falling (ps): a and b crossing vdd/2, the register clock rising, and
    the first and last register output that moved (None if none moved)."""
    def first(name, rising):
        hits = measure.crossings(*cols[name], vdd / 2, rising)
        hits = hits[(hits > t_load) & (hits < t_load + 2e-9)]
        return float(hits[0] - t_load) * 1e12 if hits.size else None

    out = {"a": first("a", False), "b": first("b", True), "ck": first("ck", True)}
    moved = [t for name in WORD for rising in (True, False) if (t := first(name, rising)) is not None]
    out["q first"] = min(moved) if moved else None
    out["q last"] = max(moved) if moved else None
    return out


# ================================================================================================
# Runs
# ================================================================================================

def lock_plans(folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    codes = blocks.line_end_codes()
    seconds = blocks.run_ngspice(folder, blocks.line_deck(folder, codes, hold=1))
    grid, _ = blocks.line_measure(folder / "line.txt", vdd, codes, hold=1)
    full = blocks.full_table(grid)
    plans = {}
    for mhz in CLOCKS_MHZ:
        fit = blocks.derive(full, 1.0, 1e6 / mhz)
        plans[mhz] = {"lock": (fit["c"], fit["f"]), "ncs": fit["ncs_code"]}
    return plans, seconds


def main():
    root = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures, notes = {}, []
    try:
        plans, core_s = lock_plans(root / "line", vdd)
        for mhz in CLOCKS_MHZ:
            period = 1.0 / (mhz * 1e6)
            first, second = hand_over(plans[mhz]["lock"], plans[mhz]["ncs"])
            codes = schedule(first, second)
            name = f"glitch{mhz}"
            folder = root / name
            folder.mkdir(parents=True, exist_ok=True)
            core_s += blocks.run_ngspice(folder, deck(folder, name, period, codes, vdd))
            cols = measure.read_wrdata(folder / f"{name}.txt", COLUMNS)
            result = judge(cols, vdd, period, codes)
            figures[f"glitch{mhz}_rise_ps"] = result["rise_ps"]
            figures[f"glitch{mhz}_fall_ps"] = result["fall_ps"]
            lock = plans[mhz]["lock"]
            notes.append(f"{mhz} MHz: lock C {lock[0]} F {lock[1]}, N_cs {plans[mhz]['ncs']}")
            for e in result["events"]:
                times = switch_times(cols, vdd, e["load_ns"] * 1e-9)
                notes.append(
                    f"{mhz} MHz: load at {e['load_ns']:.3f} ns, C {e['from'][0]} F {e['from'][1]} to C {e['to'][0]}"
                    f" F {e['to'][1]}: glitch {e['rise_ps']:.1f} ps rising, {e['fall_ps']:.1f} ps falling;"
                    " delays before, first, second after: rising "
                    + " ".join(f"{d:.1f}" for d in e["rise_delays_ps"]) + ", falling "
                    + " ".join(f"{d:.1f}" for d in e["fall_delays_ps"])
                    + "; from n0 falling: " + ", ".join(
                        f"{k} {'-' if v is None else f'{v:.1f}'}" for k, v in times.items()))
    except (blocks.BlockError, measure.MeasureError, GlitchError, OSError, KeyError, ValueError) as error:
        print(f"glitch bench failed: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"# {line}")
    figures["handover_glitch_ps"] = max(figures.values())
    figures["core_minutes"] = core_s / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
