#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# path90.py  Ripple bench: 90° edge against 0° edge
# ------------------------------------------------------------------------------------------------
"""rx, the 0° path, segment 1 and the 90° path at a frozen code under supply steps and ripple.

The frozen code is the corner's lock code for the bench's clock, fitted to a line run of this
bench by the rule that the loop and retime benches use. The path's instances are taken from the
core's own netlist, so the bench keeps the core's rails.
"""

import math
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE / "loop"))
import blocks  # noqa: E402
import measure  # noqa: E402

# ---- path run schedule (s): warm-up, no ripple, +10 mV, -10 mV, back, one ripple period
T0 = 1e-9
WARMUP = 10e-9
FLAT_PERIODS = 6
STEP_MV = 10.0
STEP_EDGE = 1e-9
SETTLE = 3e-9
STEP_PERIODS = 5
RIPPLE_PP_MV = 20.0
RIPPLE_HZ = 10e6
# the filter's R C at tt (cells/vline_filter.sp): the ripple starts at the phase whose steady response
# through it starts at zero, so no decay from the ripple's start falls into the judged period
FILTER_TAU = 16.5e-9
RIPPLE_PHASE = math.atan(2 * math.pi * RIPPLE_HZ * FILTER_TAU)
# the last judged edge still has to cross the path
TAIL = 1.5e-9

# dll_core's instances on the paths from ck_in to clk0 and clk90
PATH_INSTANCES = ("xrx", "xdrv0", "xseg1", "xt0a", "xt0b", "xt1a", "xt1b", "xtp0", "xtp1")


class PathError(Exception):
    """The run can't give the figure asked for."""


# ================================================================================================
# Measurement (no simulation)
# ================================================================================================

def edge_pairs(ref, zero, ninety, period, window):
    """Delays of the 0° and 90° edges after each reference edge in the window (s).

    Each reference edge must be followed by exactly one 0° edge and one 90° edge within a period,
    the 0° edge first: a lost, doubled or swapped edge fails.
    """
    lo, hi = window
    ref = np.sort(np.asarray(ref, float))
    zero = np.sort(np.asarray(zero, float))
    ninety = np.sort(np.asarray(ninety, float))
    judged = ref[(ref >= lo) & (ref < hi)]
    if judged.size < 4:
        raise PathError(f"{judged.size} reference edges in [{lo * 1e9:.3f}, {hi * 1e9:.3f}) ns; 4 or more are needed")
    d0, d90 = [], []
    for edge in judged:
        a = zero[(zero > edge) & (zero < edge + period)]
        b = ninety[(ninety > edge) & (ninety < edge + period)]
        if a.size != 1 or b.size != 1:
            raise PathError(f"reference edge at {edge * 1e9:.3f} ns: {a.size} 0° and {b.size} 90° edges"
                            " within a period, one each expected")
        if b[0] <= a[0]:
            raise PathError(f"reference edge at {edge * 1e9:.3f} ns: the 90° edge does not follow the 0° edge")
        d0.append(a[0] - edge)
        d90.append(b[0] - edge)
    return np.array(d0), np.array(d90)


def difference(ref, zero, ninety, period, window):
    """90° less 0° delay for each reference edge in the window (s)."""
    d0, d90 = edge_pairs(ref, zero, ninety, period, window)
    return d90 - d0


def ripple_pp(ripple_diff, flat_diff):
    """Peak-to-peak of the difference under ripple less its peak-to-peak with none (s)."""
    ripple_diff, flat_diff = np.asarray(ripple_diff, float), np.asarray(flat_diff, float)
    if ripple_diff.size < 4 or flat_diff.size < 4:
        raise PathError("a window holds fewer than 4 edges")
    return float(np.ptp(ripple_diff) - np.ptp(flat_diff))


def sensitivity(up_diff, down_diff, step_mv):
    """DC sensitivity of the difference to the supply, from steps of +step_mv and -step_mv (s/mV)."""
    if step_mv <= 0:
        raise PathError(f"supply step {step_mv} mV is not positive")
    up_diff, down_diff = np.asarray(up_diff, float), np.asarray(down_diff, float)
    if up_diff.size < 2 or down_diff.size < 2:
        raise PathError("a step window holds fewer than 2 edges")
    return float((up_diff.mean() - down_diff.mean()) / (2 * step_mv))


def worst(figures):
    """The largest of {edge: value} and its edge."""
    if not figures:
        raise PathError("no edge was measured")
    edge = max(sorted(figures), key=lambda name: figures[name])
    return figures[edge], edge


# ================================================================================================
# Deck
# ================================================================================================

def schedule(period):
    """Times of the path run: windows of reference edges (s) and the supply's steps."""
    flat = (T0 + WARMUP, T0 + WARMUP + FLAT_PERIODS * period)
    up_start = flat[1]
    up = (up_start + STEP_EDGE + SETTLE, up_start + STEP_EDGE + SETTLE + STEP_PERIODS * period)
    down_start = up[1]
    down = (down_start + 2 * STEP_EDGE + SETTLE, down_start + 2 * STEP_EDGE + SETTLE + STEP_PERIODS * period)
    back = down[1]
    ripple_start = back + STEP_EDGE + SETTLE
    ripple = (ripple_start, ripple_start + 1 / RIPPLE_HZ)
    return {"flat": flat, "up": up, "down": down, "up_start": up_start, "down_start": down_start,
            "back": back, "ripple": ripple, "stop": ripple[1] + period + TAIL}


def path_lines(netlist):
    """The path's instance lines from dll_core's netlist text, each once."""
    lines = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() in PATH_INSTANCES:
            if words[0].lower() in lines:
                raise PathError(f"instance {words[0]} appears twice in the core's netlist")
            lines[words[0].lower()] = line
    missing = [name for name in PATH_INSTANCES if name not in lines]
    if missing:
        raise PathError(f"the core's netlist has no {', '.join(missing)}")
    return [lines[name] for name in PATH_INSTANCES]


def drv_rail(lines):
    """drv0 on vdd_drv, whose current the line's drop counts once (segment 1's counts four times)."""
    out = [line.replace(" vdd_line ", " vdd_drv ") if line.split()[0].lower() == "xdrv0" else line for line in lines]
    if out == list(lines):
        raise PathError("the core's drv0 is not on vdd_line")
    return out


def deck(folder, period, code):
    times = schedule(period)
    netlist = (ROOT / "cells" / "dll_core.sp").read_text()
    words = " ".join(f"w{b}" for b in range(20))
    step = STEP_MV * 1e-3
    ns = lambda t: f"{t * 1e9:.4f}n"  # noqa: E731
    lines = [line.replace("vsup vsrc 0", "vsup vsrc wobble") for line in
             blocks.header_lines("* picoskew path90 bench: rx, 0 and 90 degree paths, segment 1 at a frozen code")]
    if not any(line.startswith("vsup vsrc wobble") for line in lines):
        raise PathError("the block header's supply line was not found")
    lines += [
        f".param tper={period} stop={times['stop']}",
        "* supply steps and ripple in series with the source",
        f"vstep wobble ripple pwl(0 0 {ns(times['up_start'])} 0 {ns(times['up_start'] + STEP_EDGE)} {step}"
        f" {ns(times['down_start'])} {step} {ns(times['down_start'] + 2 * STEP_EDGE)} {-step}"
        f" {ns(times['back'])} {-step} {ns(times['back'] + STEP_EDGE)} 0)",
        f"bripple ripple 0 v = time >= {times['ripple'][0]:.6g} ?"
        f" {RIPPLE_PP_MV / 2e3} * sin({2 * math.pi * RIPPLE_HZ:.6g} * (time - {times['ripple'][0]:.6g}) + {RIPPLE_PHASE:.6f}) : 0",
        "* the filter on its own devices, unloaded, low-passes vdd less the steps: its DC gain is 1, so",
        "* the steps reach the rail at once and need no settling of its 17 ns; the line's current",
        "* makes the drop below",
        f".include {ROOT / 'cells' / 'vline_filter.sp'}",
        "bflt_in vflt_in 0 v = v(vdd) - v(wobble, ripple)",
        "xflt vflt_in vflt 0 vline_filter",
        *blocks.line_supply(period, 1, 1 / period, supply="v(vflt) + v(wobble, ripple)"),
        "* pad clock, falling first so n0 rises at each period's start",
        f"vck cks 0 pulse({{vdd}} 0 {T0} 80p 80p {{tper/2-80p}} {{tper}})",
        "rck cks ck_in 50",
        "cpad ck_in 0 250f",
        f"xpath ck_in clk0 clk90 {words} ena vdd vdd_line vdd_drv 0 path90",
        "* clk0 and clk90 loads: 16 sampler clock pins and 500 um of wire",
        "xc0 clk0 0 cap_cmim w=10u l=10u",
        "xc9 clk90 0 cap_cmim w=10u l=10u",
        "xl0a l0a l0an clk0 vddl vddl vddl 0 sg13g2_dfrbp_1",
        "xl0b l0b l0bn clk0 vddl vddl vddl 0 sg13g2_dfrbp_1",
        "xl9a l9a l9an clk90 vddl vddl vddl 0 sg13g2_dfrbp_1",
        "xl9b l9b l9bn clk90 vddl vddl vddl 0 sg13g2_dfrbp_1",
        "* the frozen code on the word bus; seg1's enable held high, so its register reloads it",
        f"vena ena 0 {{vdd}}",
    ]
    bits = blocks.word_bits(*code)
    lines += [f"vw{b} w{b} 0 {'{vdd}' if bit else 0}" for b, bit in enumerate(bits)]
    lines += [
        "",
        f".subckt path90 ck_in clk0 clk90 {words} ena vdd vdd_line vdd_drv vss",
        *drv_rail(path_lines(netlist)),
        "* n1's other loads in the core: seg2's entry NANDs and its register clock buffer",
        "xdum n1 duma dumo vss vss vss vdd_drv vdd_drv vdd_drv vdd_drv vss coarse",
        "cw_dumo dumo vss 5f",
        "xck2p ck2 t1a vdd_drv vdd_drv sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1",
        "xck2n ck2 t1a vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1",
        "* the TDC's reference input and the load enable's flop clock",
        "crefi refi vss 10f",
        "ct1b t1b vss 10f",
        ".ends path90",
        "",
    ]
    lines += [line.replace("v(xseg.", "v(xpath.xseg1.") for line in blocks.register_ic("xseg", bits, float(os.environ["SIGNOFF_VDD"]))]
    lines += blocks.STEP_LINES
    lines += [".control", "set num_threads=1", "run",
              f"wrdata {folder / 'path90.txt'} v(xpath.rxo) v(clk0) v(clk90) v(vdd) v(vdd_line)",
              ".endc", ".end"]
    path = folder / "path90.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ================================================================================================
# Runs
# ================================================================================================

def lock_code(folder, vdd, period):
    """The corner's lock code at this clock, from a line run at the ends of every coarse code."""
    folder.mkdir(parents=True, exist_ok=True)
    codes = blocks.line_end_codes()
    # one period a code: the lock code needs the rising delays only
    seconds = blocks.run_ngspice(folder, blocks.line_deck(folder, codes, hold=1))
    grid, _ = blocks.line_measure(folder / "line.txt", vdd, codes, hold=1)
    # t_TDC only scales the loop gain, which this bench does not use
    fit = blocks.derive(blocks.full_table(grid), 1.0, period * 1e12)
    return (fit["c"], fit["f"]), fit["tracking"], seconds


def path_figures(path, vdd, period):
    cols = measure.read_wrdata(path, ["rxo", "clk0", "clk90", "vdd", "vdd_line"])
    half = vdd / 2
    times = schedule(period)
    # rx falling gives n0, clk0 and clk90 rising
    edges = {}
    for name, rx_rising in (("rise", False), ("fall", True)):
        ref = measure.crossings(*cols["rxo"], half, rx_rising)
        zero = measure.crossings(*cols["clk0"], half, not rx_rising)
        ninety = measure.crossings(*cols["clk90"], half, not rx_rising)
        edges[name] = {window: difference(ref, zero, ninety, period, times[window])
                       for window in ("flat", "up", "down", "ripple")}
    figures = {}
    pp = {name: ripple_pp(diffs["ripple"], diffs["flat"]) for name, diffs in edges.items()}
    value, edge = worst(pp)
    figures["ripple_pp_ps"] = value * 1e12
    figures["ripple_pp_rise_ps"] = pp["rise"] * 1e12
    figures["ripple_pp_fall_ps"] = pp["fall"] * 1e12
    figures["ripple_worst_edge_falling"] = int(edge == "fall")
    for name, diffs in edges.items():
        suffix = "" if name == "rise" else "_fall"
        figures[f"dc_sensitivity{suffix}_ps_per_mv"] = sensitivity(diffs["up"], diffs["down"], STEP_MV) * 1e12
        figures[f"noripple_pp{suffix}_ps"] = float(np.ptp(diffs["flat"])) * 1e12
        figures[f"delay_90_0{suffix}_ps"] = float(diffs["flat"].mean()) * 1e12
    # the supply actually seen over the ripple period
    t, v = cols["vdd_line"]
    lo, hi = times["ripple"]
    k = (t >= lo) & (t < hi)
    if k.sum() < 100:
        raise PathError("too few supply samples in the ripple period")
    figures["supply_pp_mv"] = float(np.ptp(v[k])) * 1e3
    # the filter's drop: vdd less the line's rail, time-averaged over the no-ripple window
    lo, hi = times["flat"]
    k = (t >= lo) & (t < hi)
    tv, vv = cols["vdd"]
    if k.sum() < 100 or not np.array_equal(tv, t):
        raise PathError("too few or unmatched supply samples in the no-ripple window")
    gap, tk = vv[k] - v[k], t[k]
    figures["line_drop_mv"] = float(np.sum((gap[1:] + gap[:-1]) / 2 * np.diff(tk)) / (tk[-1] - tk[0])) * 1e3
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    fclk = float(os.environ["SIGNOFF_FCLK_MHZ"])
    period = 1e-6 / fclk
    try:
        code, tracking, line_s = lock_code(folder / "block_line", vdd, period)
        path_s = blocks.run_ngspice(folder, deck(folder, period, code))
        figures = path_figures(folder / "path90.txt", vdd, period)
    except (blocks.BlockError, measure.MeasureError, PathError, OSError, KeyError, ValueError) as err:
        print(f"path90 bench failed: {err}", file=sys.stderr)
        return 1
    print(f"# frozen code C {code[0]}, F {code[1]}: the lock code at {fclk:g} MHz from this run's line block run"
          f" ({'inside' if tracking else 'outside'} the tracking region); line run {line_s / 60:.2f},"
          f" path run {path_s / 60:.2f} core-minutes")
    figures.update({"fclk_mhz": fclk, "frozen_c": code[0], "frozen_f": code[1],
                    "core_minutes": (line_s + path_s) / 60})
    for name, value in figures.items():
        print(f"{name} = {float(measure.finite(name, float(value))):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
