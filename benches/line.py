#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# line.py  Line bench: four segments passing a 600 MHz clock
# ------------------------------------------------------------------------------------------------
"""A drv copy, four segments on one word bus as in dll_core, and the next node's load.

The word is C = 0, F = 0 from power-up and C = 7, F = 63 from cycle 7. seg1's enable is held high
and the others follow it down the line, so each register loads the bus on every falling edge of its
input. n4 is judged in two whole periods at each code once every register holds it:

  cycles  0-4   power-up, the enables come up and every register takes C = 0, F = 0
  cycles  5-6   judged at C = 0, F = 0
  cycles  7-12  the word moves, the registers load C = 7, F = 63 within a period, and the first
                edge through four long segments reaches n4 (4.6 periods after the move at ss)
  cycles 13-14  judged at C = 7, F = 63
"""

import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "loop"))
import blocks  # noqa: E402
import measure  # noqa: E402

SWITCH_CYCLE = 7
CYCLES = 15
# whole periods at C = 0, F = 0 and C = 7, F = 63
WINDOWS = {"short": (5, 7), "long": (13, 15)}
CODES = {"short": (0, 0), "long": (7, 63)}
T0 = 1e-9
MARGIN = 40e-12


class LineError(Exception):
    """The run can't be judged."""


def line_runts(rises, falls, period, window):
    """Missing pulses and pulses narrower than T/2 - 40 ps in a window of whole periods."""
    lo, hi = window
    rises = np.sort(np.asarray(rises, float))
    falls = np.sort(np.asarray(falls, float))
    edges = sorted([(t, 1) for t in rises if lo <= t < hi] + [(t, 0) for t in falls if lo <= t < hi])
    if len(edges) < 2:
        raise LineError(f"fewer than two edges in [{lo * 1e9:.3f}, {hi * 1e9:.3f}) ns")
    bad = 0
    for (t1, k1), (t2, k2) in zip(edges, edges[1:]):
        if k1 == k2:
            bad += 1                      # two edges of one kind: a pulse lost between them
        elif t2 - t1 < period / 2 - MARGIN:
            bad += 1
    expected = int(round((hi - lo) / period))
    count = sum(1 for _, k in edges if k)
    return bad + abs(expected - count)


def deck(folder, period):
    d = " ".join(f"d{b}" for b in range(20))
    lines = blocks.header_lines("* picoskew line bench: drv copy, four segments, next node's load")
    lines += [
        f".param tper={period} stop={T0 + CYCLES * period}",
        "* pad falls first, so n0 rises at each period's start",
        f"vck cks 0 pulse({{vdd}} 0 {T0} 80p 80p {{tper/2-80p}} {{tper}})",
        "rck cks ck_in 50",
        "cpad ck_in 0 250f",
        "xdrv0 ck_in n0 vdd_drv 0 drv",
    ]
    lines += blocks.line_supply(period, 4, 1 / period)
    enables = ["vdd"] + [f"en{k}" for k in range(2, 6)]
    for k in range(1, 5):
        lines.append(f"xseg{k} n{k - 1} n{k} t{k - 1}a {d} {enables[k - 1]} {enables[k]} vdd_line 0 segment")
    taps = [(f"t{k}{side}", f"n{k}", f"t{k}{side}") for k in range(5) for side in "ab"]
    lines += blocks.node_loads("n4", taps)
    switch = T0 + SWITCH_CYCLE * period + blocks.CODE_LAG
    first, second = (blocks.word_bits(*CODES[k]) for k in ("short", "long"))
    lines += blocks.word_sources([first, second], [0.0, switch])
    lines += blocks.STEP_LINES
    lines += [".control", "set num_threads=1", "run",
              f"wrdata {folder / 'line.txt'} v(n0) v(n4)", ".endc", ".end"]
    path = folder / "line.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / float(os.environ.get("SIGNOFF_FCLK_MHZ", "600"))
    try:
        core_s = blocks.run_ngspice(folder, deck(folder, period))
        cols = measure.read_wrdata(folder / "line.txt", ["n0", "n4"])
        t, v = cols["n4"]
        rises = measure.crossings(t, v, vdd / 2, True)
        falls = measure.crossings(t, v, vdd / 2, False)
        counts = {}
        for name, (a, b) in WINDOWS.items():
            counts[name] = line_runts(rises, falls, period, (T0 + a * period, T0 + b * period))
    except (blocks.BlockError, measure.MeasureError, LineError, OSError, KeyError) as err:
        print(f"line bench failed: {err}", file=sys.stderr)
        return 1
    print(f"runts = {sum(counts.values())}")
    for name, count in counts.items():
        c, f = CODES[name]
        print(f"runts_c{c}_f{f} = {count}")
    print(f"core_minutes = {core_s / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
