#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# mismatch.py  Mismatch bench: segment 1 against a quarter of the line
# ------------------------------------------------------------------------------------------------
"""A sample is a search run and one line run: rx, drv0 and the four segments as dll_core chains them,
every register preset to the sample's 600 MHz lock code, for the first rising edge of n0 through the
line.

The search run takes rx, drv0 and one segment through the ends of the tracking range of the first
coarse rows, and the model's rule picks the first row whose ends bracket T/4, F linear between them.
A sample fails where its own line lies more than LOCK_WINDOW off the period at that code.

Both decks list rx, drv0 and then a segment, so with one seed the search run's segment draws the
same mismatch as segment 1. The code therefore puts segment 1 near T/4, where the loop would put the
whole line at T; seg1 − line/4 moves little with the code, since every segment scales alike.
"""

import math
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "loop"))
import blocks  # noqa: E402
import measure  # noqa: E402

FCLK = 600e6
T0 = 0.2e-9

# The line lies up to 64 ps off the period at the nominal lock code (ss) and spreads by about 12 ps
# one sigma with mismatch; a fine code moves it by about 20 ps.
LOCK_WINDOW = 150e-12

# ---- search run
SEARCH_ROWS = 3       # the 600 MHz lock lay in rows 0 to 2 at tt, ss and ff (loop bench)
SEARCH_WARMUP = 2     # periods at the first code before the first measured edge
CODE_LAG = 0.3e-9     # the word moves this long after the pad's falling edge

# ---- line run
# rx's receiver holds either state at the operating point, and the solver has picked either. It is
# started as after a falling pad edge, with n0 and n1 ... n4 high, so the pad rises first and n0
# falls first. That first fall runs 11 ps a segment slower than later
# edges (tt), so the edges followed are n0's first rise and, in the nominal run, the fall after it.
# n4's first rise came at 3.16, 3.42 and 3.00 ns at tt, ss and ff (nominal models)
RISE_TAIL = 0.9e-9    # after 1.5 periods
FALL_TAIL = 0.5       # periods more for the fall after it


class MismatchError(Exception):
    """The run can't give the figure."""


# ================================================================================================
# Search run
# ================================================================================================

def search_codes(rows=SEARCH_ROWS):
    """Each row's tracking ends, the low ends going up and the high ends going down, so F never
    drops: the first rising edge after fine units switch off is slow (segment bench)."""
    lo, hi = blocks.TRACK_F
    return [(c, lo) for c in range(rows)] + [(c, hi) for c in reversed(range(rows))]


def clock_front(rising_first):
    """The pad clock, rx and drv0. Falling first, n0 rises at each period's start."""
    levels = "0 {vdd}" if rising_first else "{vdd} 0"
    return [
        "* pad clock " + ("rising first, so n0 falls first" if rising_first else
                          "falling first, so n0 rises at each period's start"),
        f"vck cks 0 pulse({levels} {T0} 80p 80p {{tper/2-80p}} {{tper}})",
        "rck cks ck_in 50",
        "cpad ck_in 0 250f",
        "xrx ck_in rxo vdd 0 rx",
        "xdrv0 rxo n0 vdd 0 drv",
    ]


def search_deck(folder, codes, period):
    schedule = [codes[0]] * SEARCH_WARMUP + list(codes)
    stop = T0 + (len(schedule) + 1.5) * period
    times = [T0 + n * period + CODE_LAG for n in range(len(schedule))]
    words = [blocks.word_bits(c, f) for c, f in schedule]
    bus = " ".join(f"d{b}" for b in range(20))
    lines = blocks.header_lines("* picoskew mismatch search run: rx, drv0 and one segment with dll_core's node loads")
    lines += [
        f".param tper={period} stop={stop}",
        *clock_front(False),
        f"xseg n0 n1 t0a {bus} vdd eno vdd 0 segment",
    ]
    lines += blocks.node_loads("n1")
    lines += blocks.register_ic("xseg", words[0], float(os.environ["SIGNOFF_VDD"]))
    lines += ["* code word, one a period, loaded as n0 falls and judged on the next rising edge"]
    lines += blocks.word_sources(words, times)
    lines += blocks.STEP_LINES
    lines += [".control", "set num_threads=1", "run",
              f"wrdata {folder / 'search.txt'} v(n0) v(n1)", ".endc", ".end"]
    path = folder / "search.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def search_delays(path, vdd, codes, period):
    """{code: rising delay n0 -> n1 (s)}, each from the rising edge after the code's load. A delay
    may pass T/2 at the rows' long ends (ss: C 2, F 55), where the next load meets the edge in
    flight; the rule reads those codes only where no lower row brackets T/4. At ss a code held one
    period can also read between two codes (C 1, F 8 read 338.5 ps after C 0, F 8 at 314.6 ps); the
    lock row there is 0, whose ends are the preset code and a change of C alone."""
    cols = measure.read_wrdata(path, ["n0", "n1"])
    r0 = measure.crossings(*cols["n0"], vdd / 2, True)
    r1 = measure.crossings(*cols["n1"], vdd / 2, True)
    delays = {}
    for index, code in enumerate(codes):
        start = T0 + (SEARCH_WARMUP + index + 1) * period
        a = blocks.edge_in(r0, start, start + period, f"n0 rising, search code {code}")
        b = blocks.first_after(r1, a, period, f"n1 rising, search code {code}")
        delays[code] = b - a
    return delays


def lock_code(delays, period):
    """The model's rule on the tracking ends: the first row whose ends bracket T/4, F linear
    between them, rounded to the nearest code."""
    lo, hi = blocks.TRACK_F
    target = period / 4
    rows = sorted({c for c, _ in delays})
    for c in rows:
        if (c, lo) not in delays or (c, hi) not in delays:
            raise MismatchError(f"row C = {c} lacks a tracking end")
        short, long = delays[(c, lo)], delays[(c, hi)]
        if not (math.isfinite(short) and math.isfinite(long)) or long <= short:
            raise MismatchError(f"row C = {c}: delay does not grow with F ({short:.4g}, {long:.4g} s)")
        if short <= target <= long:
            return c, int(round(lo + (hi - lo) * (target - short) / (long - short)))
    raise MismatchError(f"T/4 = {target * 1e12:.1f} ps lies outside the tracking ranges of rows "
                        f"{rows[0]} to {rows[-1]}")


# ================================================================================================
# Line run
# ================================================================================================

def lean_header(title):
    """blocks' deck header without the standard cells and the TDC, which the line run doesn't use."""
    return [line for line in blocks.header_lines(title)
            if not (line.startswith(".include") and ("sg13g2_stdcell" in line or line.endswith("tdc.sp")))]


def line_deck(folder, code, period, fall=False):
    ports = blocks.segment_ports()
    bits = blocks.word_bits(*code)
    bus = " ".join(f"d{b}" for b in range(20))
    stop = T0 + 1.5 * period + RISE_TAIL + (FALL_TAIL * period if fall else 0)
    lines = lean_header("* picoskew mismatch line run: rx, drv0 and four segments with dll_core's node loads")
    lines += [
        f".param tper={period} stop={stop}",
        *clock_front(True),
    ]
    lines += [blocks.chain_segment(k, bus, ports) for k in range(1, 5)]
    taps = [(f"t{k}{side}", f"n{k}", f"t{k}{side}") for k in range(5) for side in "ab"]
    lines += blocks.node_loads("n4", taps)
    vdd = float(os.environ["SIGNOFF_VDD"])
    for k in range(1, 5):
        lines += blocks.chain_ic(k, bits, vdd, ports)
    lines += ["* rx as after the pad's last fall, so the pad's first rise makes n0's first edge"]
    lines += [f".ic v(xrx.c)=0 v(xrx.d)={vdd:.4g} v(rxo)=0 v(n0)={vdd:.4g}"]
    lines += ["* the lock code held on the bus; every register loads it again each period"]
    lines += [f"vw{b} d{b} 0 {'{vdd}' if bits[b] else 0}" for b in range(20)]
    lines += blocks.STEP_LINES
    lines += [".control", "set num_threads=1", "run",
              f"wrdata {folder / 'line.txt'} v(n0) v(n1) v(n2) v(n3) v(n4)", ".endc", ".end"]
    path = folder / "line.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def traversal(edges, start, period):
    """Times of one edge at n0 ... n4: n0's first edge after start, then the first crossing of each
    next node within half a period (a segment is near T/4 at lock)."""
    times = [blocks.first_after(np.asarray(edges[0]), start, period, "n0")]
    for k in range(1, len(edges)):
        times.append(blocks.first_after(np.asarray(edges[k]), times[-1], period / 2, f"n{k}"))
    return times


def segment_figures(times):
    """Segment delays and segment 1 less a quarter of the line (s), from one edge's n0 ... n4."""
    if len(times) != 5 or not all(math.isfinite(t) for t in times):
        raise MismatchError(f"an edge needs five finite times n0 ... n4: {times}")
    segments = [b - a for a, b in zip(times, times[1:])]
    if min(segments) <= 0:
        raise MismatchError(f"a segment delay is not positive: {segments}")
    line = times[4] - times[0]
    return {"segments": segments, "line": line, "seg1_error": segments[0] - line / 4}


def line_figures(path, vdd, period, fall=True):
    """Figures of n0's first rise after its first fall, and of the fall after that rise."""
    cols = measure.read_wrdata(path, [f"n{k}" for k in range(5)])
    rises = [measure.crossings(*cols[f"n{k}"], vdd / 2, True) for k in range(5)]
    falls = [measure.crossings(*cols[f"n{k}"], vdd / 2, False) for k in range(5)]
    if len(falls[0]) == 0:
        raise MismatchError("n0 never falls")
    rise = traversal(rises, float(falls[0][0]), period)
    out = {"rise": segment_figures(rise)}
    if fall:
        out["fall"] = segment_figures(traversal(falls, rise[0], period))
    return out


def check_lock(line, period, window=LOCK_WINDOW):
    if abs(line - period) > window:
        raise MismatchError(f"the line is {(line - period) * 1e12:+.1f} ps off the period at the searched "
                            f"code, beyond {window * 1e12:.0f} ps")


# ================================================================================================
# Bench
# ================================================================================================

def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    nominal = not os.environ.get("SIGNOFF_SEED")
    period = 1 / FCLK
    core_s = 0.0
    try:
        codes = search_codes()
        core_s += blocks.run_ngspice(folder, search_deck(folder, codes, period))
        code = lock_code(search_delays(folder / "search.txt", vdd, codes, period), period)
        core_s += blocks.run_ngspice(folder, line_deck(folder, code, period, fall=nominal))
        figures = line_figures(folder / "line.txt", vdd, period, fall=nominal)
        check_lock(figures["rise"]["line"], period)
    except (blocks.BlockError, measure.MeasureError, MismatchError, OSError, KeyError, ValueError) as err:
        print(f"mismatch bench failed: {err}", file=sys.stderr)
        return 1

    rise = figures["rise"]
    print(f"seg1_error_ps = {rise['seg1_error'] * 1e12:.4f}")
    for k, delay in enumerate(rise["segments"], 1):
        print(f"seg{k}_rise_ps = {delay * 1e12:.4f}")
    if "fall" in figures:
        fall = figures["fall"]
        print(f"seg1_error_fall_ps = {fall['seg1_error'] * 1e12:.4f}")
        for k, delay in enumerate(fall["segments"], 1):
            print(f"seg{k}_fall_ps = {delay * 1e12:.4f}")
    print(f"line_less_period_ps = {(rise['line'] - period) * 1e12:.4f}")
    print(f"lock_c = {code[0]}")
    print(f"lock_f = {code[1]}")
    print(f"core_minutes = {core_s / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
