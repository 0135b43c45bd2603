# ------------------------------------------------------------------------------------------------
# blocks.py  Line and TDC block runs at the loop's corner
# ------------------------------------------------------------------------------------------------

import functools
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import measure  # noqa: E402

NC, NF = 8, 64
LINE_F = (0, 32, 63)
TRACK_F = (8, 55)
SLEW_CODE = (3, 32)
TABLE_NAME = "line_table.txt"
TABLE_FIGURES = ("drv_rise_ps", "drv_fall_ps", "n0_rise_slew_ps", "n0_fall_slew_ps",
                 "n1_rise_slew_ps", "n1_fall_slew_ps", "slew_ps", "rx_duty_pct")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ---- line run timing
LINE_T = 4e-9
LINE_T0 = 2e-9
LINE_WARMUP = 2       # codes before the first measured one (drv0's delay is taken from rx's output)
# Each code is held for two periods and measured in the second. The register loads as n0 falls, so
# a falling edge that meets a new code crosses a and b while the fine switches move, and only the
# second period's falling edge is the code's own.
LINE_HOLD = 2
CODE_LAG = 0.3e-9     # the word moves this long after the pad's falling edge
WORD_EDGE = 80e-12

# ---- TDC run timing
TDC_T = 2e-9
TDC_T0 = 1e-9
# n4 - n0 of the zero-bin sweep: both bin edges lie inside at tt, ss and ff (about +-0.5 t_TDC
# around an offset of up to 20 ps); 6 ps a cycle sets the edges to +-3 ps
TDC_SWEEP_PS = range(-78, 49, 6)


class BlockError(Exception):
    """A block run or its table can't give the figure asked for."""


# ================================================================================================
# Code word
# ================================================================================================

def word_bits(c, f):
    """The 20 pre-decoded bits w0..w19 of code (C, F)."""
    bits = [(c >> b) & 1 for b in range(3)] + [f & 1, (f >> 1) & 1]
    return bits + [int((f >> 2) > i) for i in range(15)]


def line_codes():
    """The measured codes, C walked up and down so consecutive codes differ in few bits."""
    codes = []
    for row, f in enumerate(LINE_F):
        order = range(NC) if row % 2 == 0 else range(NC - 1, -1, -1)
        codes += [(c, f) for c in order]
    return codes


def pwl(values, times, high, edge):
    """A pwl source text holding values[n] (0 or 1) from times[n], with linear edges."""
    level = [high if value else "0" for value in values]
    points = [f"0 {level[0]}"]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            points.append(f"{times[n] * 1e9:.4f}n {level[n - 1]}")
            points.append(f"{(times[n] + edge) * 1e9:.4f}n {level[n]}")
    return "pwl(" + " ".join(points) + ")"


# ================================================================================================
# Runs
# ================================================================================================

def write_spiceinit(folder):
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck):
    """Run one deck in folder; return the core-seconds it took."""
    write_spiceinit(folder)
    log = folder / (deck.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise BlockError(f"ngspice failed (exit {done.returncode}); see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def word_sources(words, times, prefix="w", node="d"):
    """Twenty pwl sources, bit b of words[n] (twenty bits each) from times[n], through 200 ohm onto
    node{b}."""
    lines = []
    for b in range(20):
        bits = [w[b] for w in words]
        lines.append(f"v{prefix}{b} {prefix}{b} 0 {pwl(bits, times, '{vdd}', WORD_EDGE)}")
        lines.append(f"r{prefix}{b} {prefix}{b} {node}{b} 200")
    return lines


# ---- the line's rail: vdd less the drop of cells/vline_filter.sp
LINE_SEGMENTS = 4
DROP_CLOCK_HZ = 600e6     # a bench with no clock of its own: the largest current, the range's short end


# rppd as the kit models it (resistors_mod.lib): sheet and head resistance, their temperature terms
RPPD_DW = 0.006e-6
RPPD_RZ = 35e-6
RPPD_TC = (170e-6, 0.4e-6)
RPPD_TC_HEAD = -950e-6
RPPD_TNOM = 27.0


def si(text):
    """A SPICE number with an SI suffix."""
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not found:
        raise BlockError(f"not a number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(found.group(1)) * scale[found.group(2)]


def filter_resistor():
    """Width and length (m) of the one rppd in cells/vline_filter.sp."""
    text = (ROOT / "cells" / "vline_filter.sp").read_text()
    found = re.findall(r"(?mi)^x\S+\s+\S+\s+\S+\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)\s*$", text)
    if len(found) != 1:
        raise BlockError(f"cells/vline_filter.sp: expected one rppd with w and l, found {len(found)}")
    return si(found[0][0]), si(found[0][1])


def filter_resistance():
    """The filter's resistance as a deck expression on the corner's rsh_rppd, at the header's
    temperature. The kit's rppd, driven by the drop's current source, stalled the transient, so the
    drop takes a plain resistor of the same value."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temps = re.findall(r"(?mi)^\.temp\s+(\S+)", header)
    if len(temps) != 1:
        raise BlockError(f"{os.environ['SIGNOFF_HEADER']}: expected one .temp, found {len(temps)}")
    dt = float(temps[0]) - RPPD_TNOM
    w, length = filter_resistor()
    body = length / (w + RPPD_DW) * (1 + RPPD_TC[0] * dt + RPPD_TC[1] * dt * dt)
    heads = 2 * RPPD_RZ / w * (1 + RPPD_TC_HEAD * dt)
    return f"{{rsh_rppd*{body:.6g}+{heads:.6g}}}"


def line_supply(period, segments, clock_hz, supply="v(vdd)"):
    """The line's rail for a bench that simulates part of the line: vdd_line for its segments and
    vdd_drv for drv0 and the next segment's entry. A bench runs a few periods, and the filter's
    time constant would take about 70 ns to settle from the operating point, so the rail carries
    the filter's drop in steady state: the filter's resistance at the corner carries the whole
    line's current, estimated from the bench's and averaged over the last period. Each segment
    draws alike, so a bench of n segments counts theirs 4/n times; the current is scaled from the
    bench's clock to clock_hz. The 10 MHz low-pass itself is the path90 bench's, on the filter's
    devices."""
    if not 1 <= segments <= LINE_SEGMENTS:
        raise BlockError(f"{segments} segments: a bench carries 1 to {LINE_SEGMENTS} of the line")
    scale = clock_hz * period
    return [
        f"* the line's rail: {supply} less the filter's drop; segments x{LINE_SEGMENTS / segments:g}, clock x{scale:.4g}",
        f"bline_rail vline_src 0 v = {supply} - v(vline_drop)",
        "vline_seg vline_src vdd_line 0",
        "vline_drv vline_src vdd_drv 0",
        "* the current (1 V a milliampere), smoothed over a quarter period so that the line below",
        "* delays no sharp edge, and the same one period later through a matched line",
        f"bline_x 0 vline_x i = {scale * LINE_SEGMENTS / segments:.6g} * i(vline_seg) + {scale:.6g} * i(vline_drv)",
        "rline_x vline_x 0 1k",
        f"cline_x vline_x 0 {period / 4 / 1e3:.6g}",
        "bline_tx vline_tx 0 v = 2 * v(vline_x)",
        "rline_tx vline_tx vline_t0 50",
        f"tline vline_t0 0 vline_t1 0 z0=50 td={period:.6g}",
        "rline_t1 vline_t1 0 50",
        "* one period's mean: 1 pF charged by the two currents' difference over T, and a 1 us leak",
        "* towards the current, which gives the node its value at the operating point",
        f"bline_m 0 vline_avg i = (v(vline_x) - v(vline_t1)) * {1e-12 / period:.6g} + (v(vline_x) - v(vline_avg)) * 1e-6",
        "cline_avg vline_avg 0 1p",
        "bline_d 0 vline_drop i = v(vline_avg) * 1e-3",
        f"rline_r vline_drop 0 {filter_resistance()}",
    ]


def header_lines(title):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {ROOT / 'cells' / 'segment.sp'}",
        f".include {ROOT / 'cells' / 'tdc.sp'}",
        "vsup vsrc 0 {vdd}",
        "rsup vsrc vdd 1",
        "csup vdd 0 200p",
        "vload vddl 0 {vdd}",
    ]


# trap with the configuration's reltol 1e-4; the truncation-error control sets the step on the
# edges, and the 50 ps cap only limits it between them
STEP_LINES = [".option method=trap klu", ".tran 10p {stop} 0 50p"]


NODE_TAPS = (("t0a", "n0", "t0a"), ("t0b", "n0", "refi"), ("t1a", "n1", "t1a"), ("t1b", "n1", "t1b"))


def node_loads(node, taps=NODE_TAPS, unloaded=()):
    """The next segment's coarse input on node, and the nodes' taps as dll_core has them."""
    lines = [f"* {node}: the next segment's coarse input, C = 0 selected",
             f"xdum {node} duma dumo 0 0 0 vdd_drv vdd_drv vdd_drv vdd_drv 0 coarse",
             "cw_dumo dumo 0 5f",
             "* taps, each into its next stage's input (a taper, the TDC's reference NAND, the load",
             "* enable's flop) as 10 fF: the tap isolates the node from what lies behind it"]
    lines += [f"x{name} {tapped} {out} vdd 0 tap" for name, tapped, out in taps]
    lines += [f"c{name} {out} 0 10f" for name, _, out in taps if name not in unloaded]
    return lines


@functools.lru_cache(maxsize=None)
def fine_dot():
    """The separator below the fine cell's flops in a net's path: the extracted cell is flat and
    names the schematic's xr0.m1 xr0_m1 (ngspice ignores an .ic on a net that is not there)."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    return "_" if netlist and "xre_m1" in pathlib.Path(netlist).read_text() else "."


def register_ic(seg, bits, vdd, enabled=True):
    """.ic lines that start a segment's register at bits and its enable flop and latch high (or low,
    enabled False): without them the operating point of the bistable flops failed to converge at tt."""
    on = vdd if enabled else 0.0
    d = fine_dot()
    lines = []
    for b, bit in enumerate(bits):
        hi, lo = (vdd, 0) if bit else (0, vdd)
        flop = f"{seg}.xf.xr{b}"
        lines.append(f".ic v({flop}{d}m1)={hi:.4g} v({flop}{d}m2)={lo:.4g} v({flop}{d}s1)={lo:.4g} v({seg}.r{b})={hi:.4g}")
        if b < 3:
            lines.append(f".ic v({flop}{d}m2b)={hi:.4g} v({flop}{d}s2)={hi:.4g} v({seg}.rb{b})={lo:.4g}")
    lines.append(f".ic v({seg}.xf.xre{d}m1)={on:.4g} v({seg}.xf.xre{d}m2)={vdd - on:.4g} v({seg}.xf.xre{d}s1)={vdd - on:.4g}"
                 f" v({seg}.xf.en)={on:.4g} v({seg}.xf.lm)={on:.4g} v({seg}.xf.lmb)={vdd - on:.4g}")
    return lines


def drop_clock():
    """The clock whose line current a bench's drop takes: the bench's own, else DROP_CLOCK_HZ."""
    mhz = os.environ.get("SIGNOFF_FCLK_MHZ")
    return float(mhz) * 1e6 if mhz else DROP_CLOCK_HZ


def line_deck(folder, codes, hold=LINE_HOLD):
    steps = LINE_WARMUP + len(codes)
    stop = LINE_T0 + (hold * steps + 1) * LINE_T
    schedule = [codes[0]] * LINE_WARMUP + list(codes)
    # the register loads on n0 falling, T/2 after the pad edge, twice between two moves of the word;
    # its enable input is held high and its clock is n0's first tap
    times = [LINE_T0 + CODE_LAG + hold * n * LINE_T for n in range(steps)]
    words = [word_bits(c, f) for c, f in schedule]
    d = " ".join(f"d{b}" for b in range(20))
    lines = header_lines("* picoskew line block run: rx, drv0 and one segment with dll_core's node loads")
    lines += [
        f".param tper={LINE_T} stop={stop}",
        "* pad clock as in the loop bench, falling first so n0 rises at each period's start",
        f"vck cks 0 pulse({{vdd}} 0 {LINE_T0} 80p 80p {{tper/2-80p}} {{tper}})",
        "rck cks ck_in 50",
        "cpad ck_in 0 250f",
        "xrx ck_in rxo vdd 0 rx",
        "xdrv0 rxo n0 vdd_drv 0 drv",
        f"xseg n0 n1 t0a {d} vdd eno vdd_line 0 segment",
    ]
    lines += line_supply(LINE_T, 1, drop_clock())
    lines += node_loads("n1")
    lines += register_ic("xseg", words[0], float(os.environ["SIGNOFF_VDD"]))
    lines += ["* code word through 200 ohm with 80 ps edges, one code every two periods"]
    lines += word_sources(words, times)
    lines += STEP_LINES
    lines += [
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / 'line.txt'} v(rxo) v(n0) v(n1)",
        ".endc",
        ".end",
    ]
    path = folder / "line.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def edge_in(edges, lo, hi, what):
    k = (edges >= lo) & (edges < hi)
    if k.sum() != 1:
        raise BlockError(f"{what}: {int(k.sum())} crossings in [{lo * 1e9:.3f}, {hi * 1e9:.3f}) ns, 1 expected")
    return float(edges[k][0])


def first_after(edges, start, limit, what):
    k = edges[(edges > start) & (edges < start + limit)]
    if k.size == 0:
        raise BlockError(f"{what}: no crossing within {limit * 1e12:.0f} ps of {start * 1e9:.3f} ns")
    return float(k[0])


def slew(t, v, start, vdd, rising, what):
    """10-90 % transition time of the first edge after start."""
    lo, hi = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    a = first_after(measure.crossings(t, v, lo, rising), start, LINE_T / 2, what)
    b = first_after(measure.crossings(t, v, hi, rising), a, LINE_T / 2, what)
    return b - a


def line_measure(path, vdd, codes, hold=LINE_HOLD):
    """Per code rise and fall delay n0 -> n1, drv0's delays, slews, rx's duty; hold: periods a code."""
    cols = measure.read_wrdata(path, ["rxo", "n0", "n1"])
    half = vdd / 2
    edges = {(name, rising): measure.crossings(*cols[name], half, rising)
             for name in ("rxo", "n0", "n1") for rising in (True, False)}
    grid, drv_rise, drv_fall, duty = {}, [], [], []
    slews = {"n0_rise_slew_ps": [], "n0_fall_slew_ps": []}
    for index, code in enumerate(codes):
        n = LINE_WARMUP + index
        start = LINE_T0 + hold * n * LINE_T
        r0 = edge_in(edges[("n0", True)], start + LINE_T, start + 2 * LINE_T, f"n0 rising, code {code}")
        # both edges of the period after the load, which is on n1 falling
        f0 = edge_in(edges[("n0", False)], start + 1.5 * LINE_T, start + 2 * LINE_T, f"n0 falling, code {code}")
        # one n1 crossing each way a period: a runt or a lost edge fails the run
        r1 = edge_in(edges[("n1", True)], r0, r0 + LINE_T, f"n1 rising, code {code}")
        f1 = edge_in(edges[("n1", False)], f0, f0 + LINE_T, f"n1 falling, code {code}")
        if max(r1 - r0, f1 - f0) > LINE_T / 2:
            raise BlockError(f"code {code}: a delay exceeds T/2, so the code moved under the edge")
        grid[code] = ((r1 - r0) * 1e12, (f1 - f0) * 1e12)

        rx_fall = edge_in(edges[("rxo", False)], start + LINE_T, start + 2 * LINE_T, "rx falling")
        rx_rise = edge_in(edges[("rxo", True)], start + LINE_T / 2, start + LINE_T, "rx rising")
        rx_rise_next = edge_in(edges[("rxo", True)], start + 1.5 * LINE_T, start + 2 * LINE_T, "rx rising")
        drv_rise.append(r0 - rx_fall)
        drv_fall.append(f0 - rx_rise_next)
        duty.append((rx_fall - rx_rise) / LINE_T)
        slews["n0_rise_slew_ps"].append(slew(*cols["n0"], r0 - LINE_T / 4, vdd, True, "n0 rise slew"))
        slews["n0_fall_slew_ps"].append(slew(*cols["n0"], f0 - LINE_T / 4, vdd, False, "n0 fall slew"))
        if code == SLEW_CODE:
            n1_rise = slew(*cols["n1"], r0, vdd, True, "n1 rise slew")
            n1_fall = slew(*cols["n1"], f0, vdd, False, "n1 fall slew")
    if SLEW_CODE not in grid:
        raise BlockError(f"the slew code {SLEW_CODE} was not run")
    figures = {
        "drv_rise_ps": float(np.mean(drv_rise)) * 1e12,
        "drv_fall_ps": float(np.mean(drv_fall)) * 1e12,
        "n0_rise_slew_ps": float(np.mean(slews["n0_rise_slew_ps"])) * 1e12,
        "n0_fall_slew_ps": float(np.mean(slews["n0_fall_slew_ps"])) * 1e12,
        "n1_rise_slew_ps": n1_rise * 1e12,
        "n1_fall_slew_ps": n1_fall * 1e12,
        "slew_ps": (n1_rise + n1_fall) / 2 * 1e12,
        "rx_duty_pct": 100 * float(np.mean(duty)),
        "drv_rise_spread_ps": float(np.ptp(drv_rise)) * 1e12,
    }
    return grid, figures


def write_table(path, grid, figures, corner):
    lines = [f"# line block run, corner {corner}: rise and fall delay n0 -> n1 (ps), one segment",
             f"# slews 10-90 %; n1's at code C {SLEW_CODE[0]}, F {SLEW_CODE[1]} (slew_ps their mean), n0's mean over the run",
             "# drv: drv0, rx output to n0"]
    lines += [f"{name} = {figures[name]:.4f}" for name in TABLE_FIGURES]
    lines.append("# C F rise_ps fall_ps")
    lines += [f"{c} {f} {rise:.4f} {fall:.4f}" for (c, f), (rise, fall) in sorted(grid.items())]
    path.write_text("\n".join(lines) + "\n")


def line_table(folder, vdd, codes=None):
    """One run of rx, drv0 and one segment over the line codes (or the codes given); writes
    line_table.txt. Only the whole code set is read back, because read_table wants every code."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    whole = codes is None
    codes = line_codes() if whole else codes
    deck = line_deck(folder, codes)
    seconds = run_ngspice(folder, deck)
    grid, figures = line_measure(folder / "line.txt", vdd, codes)
    write_table(folder / TABLE_NAME, grid, figures, os.environ.get("SIGNOFF_CORNER", "?"))
    if whole:
        grid, _ = read_table(folder / TABLE_NAME)
    return {"grid": grid, **figures, "core_s": seconds}


def tdc_deck(folder, delays, name):
    cycles = len(delays)
    stop = TDC_T0 + (cycles + 0.5) * TDC_T
    falls = [TDC_T0 + k * TDC_T + d for k, d in enumerate(delays)]
    points = ["0 {vdd}"]
    for t in falls:
        points += [f"{t * 1e9:.4f}n {{vdd}}", f"{(t + 80e-12) * 1e9:.4f}n 0",
                   f"{(t + TDC_T / 2) * 1e9:.4f}n 0", f"{(t + TDC_T / 2 + 80e-12) * 1e9:.4f}n {{vdd}}"]
    lines = header_lines("* picoskew TDC block run: tdc between an n0-like and an n4-like node")
    lines += [
        f".param tper={TDC_T} stop={stop}",
        "* n0-like node: drv0 from the pad edge, a segment input and two taps",
        f"vr sr 0 pulse({{vdd}} 0 {TDC_T0} 80p 80p {{tper/2-80p}} {{tper}})",
        "rr sr pr 50",
        "xd0 pr n0 vdd 0 drv",
        "xc0 n0 c0a c0o 0 0 0 vdd vdd vdd vdd 0 coarse",
        "cw_c0o c0o 0 5f",
        "xt0a n0 t0a vdd 0 tap",
        "* t0a: the clk0 taper's input and seg1's register clock buffer, about 6 fF of gate and 6 fF of wire",
        "ct0a t0a 0 12f",
        "xt0b n0 refi vdd 0 tap",
        "* n4-like node: a segment's drv",
        "* the line's edge moves against ref by a set delay each cycle",
        "vl sl 0 pwl(" + " ".join(points) + ")",
        "rl sl pl 50",
        "xd4 pl n4 vdd 0 drv",
        "xc4 n4 duma dumo 0 0 0 vdd vdd vdd vdd 0 coarse",
        "cw_dumo dumo 0 5f",
        "xt4a n4 t4a vdd 0 tap",
        "xt4b n4 t4b vdd 0 tap",
        "cw_t4b t4b 0 5f",
        "xt t4a refi vdd q0 q1 q2 q3 q4 q5 q6 q7 ckr vdd 0 tdc",
        "* ckr also clocks div8, as in dll_core; ck_upd's wire to the logic (10 fF)",
        "xdiv ckr cku s0 s1 s2 vdd 0 div8",
        "cw_cku cku 0 10f",
    ]
    lines += STEP_LINES
    saves = ["v(n0)", "v(n4)", "v(ckr)"]
    saves += [f"v(xt.c{k})" for k in range(8)] + [f"v(xt.b{k})" for k in range(8)] + [f"v(xt.s{k})" for k in range(8)]
    lines += [
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / (name + '.txt')} {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def chain_crossings(cols, start, limit):
    """Instants after start at which c(k) and b(k) cross, k = 0..7."""
    out = []
    for k in range(8):
        t, vc = cols[f"c{k}"]
        vb = cols[f"b{k}"][1]
        diff = vc - vb
        # before the line's edge c(k) is high on odd k: the difference falls there, rises on even k
        hits = measure.crossings(t, diff, 0.0, k % 2 == 0)
        out.append(first_after(hits, start, limit, f"chain crossing {k}"))
    return np.array(out)


def tdc_columns(path):
    names = ["n0", "n4", "ckr"] + [f"c{k}" for k in range(8)] + [f"b{k}" for k in range(8)] + [f"s{k}" for k in range(8)]
    return measure.read_wrdata(path, names)


def tdc_cycles(cols, vdd, cycles):
    """Per cycle: line delay n0 -> n4, ones read T/2 after ckr, chain crossing spacings k = 1..7."""
    half = vdd / 2
    r0 = measure.crossings(*cols["n0"], half, True)
    r4 = measure.crossings(*cols["n4"], half, True)
    rc = measure.crossings(*cols["ckr"], half, True)
    line_delay, ones, spacings = [], [], []
    for k in range(cycles):
        start = TDC_T0 + k * TDC_T - TDC_T / 4
        t0 = edge_in(r0, start, start + TDC_T, "n0 rising")
        t4 = edge_in(r4, start, start + TDC_T, "n4 rising")
        tc = first_after(rc, t0, TDC_T / 2, "ckr rising")
        line_delay.append(t4 - t0)
        ones.append(sum(int(measure.sample(*cols[f"s{b}"], [tc + TDC_T / 2])[0] > half) for b in range(8)))
        gaps = np.diff(chain_crossings(cols, t4, TDC_T / 2))
        if np.any(gaps <= 0):
            raise BlockError(f"chain crossings out of order: spacings {gaps * 1e12} ps")
        spacings.append(gaps)
    return line_delay, ones, spacings


def zero_bin(delays, ones):
    """The edges and centre of the TDC's zero bin (ones = 4) from a sweep of n4 - n0 (seconds): each
    edge halfway between the last delay read below it and the first read inside, or the last read
    inside and the first read above. The reading must not fall as the delay grows."""
    pairs = sorted(zip(delays, ones))
    d = np.array([p[0] for p in pairs], float)
    o = np.array([p[1] for p in pairs], int)
    if d.size < 3 or not np.all(np.isfinite(d)):
        raise BlockError(f"a zero-bin sweep needs three or more finite delays, got {d.size}")
    if np.any(np.diff(o) < 0):
        raise BlockError(f"the TDC's reading falls as n4 - n0 grows: {list(o)}")
    inside = np.flatnonzero(o == 4)
    if inside.size == 0 or inside[0] == 0 or inside[-1] == d.size - 1:
        raise BlockError(f"the sweep does not cross both edges of the zero bin: readings {list(o - 4)}")
    lo = (d[inside[0] - 1] + d[inside[0]]) / 2
    hi = (d[inside[-1]] + d[inside[-1] + 1]) / 2
    return lo, hi, (lo + hi) / 2


def tdc_step(folder, vdd, sweep=True):
    """t_TDC from the chain crossings of one line edge at zero delay against ref; with sweep, the
    zero bin as well, from the line's edge walked across it."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    delays = [0.0] + ([d * 1e-12 for d in TDC_SWEEP_PS] if sweep else [])
    deck = tdc_deck(folder, delays, "tdc_step")
    seconds = run_ngspice(folder, deck)
    line_delay, ones, spacings = tdc_cycles(tdc_columns(folder / "tdc_step.txt"), vdd, len(delays))
    out = {"t_tdc_ps": float(spacings[0].mean()) * 1e12,
           "spacings_ps": [float(s) * 1e12 for s in spacings[0]],
           "core_s": seconds}
    if sweep:
        lo, hi, centre = zero_bin(line_delay[1:], ones[1:])
        out.update({"zero_lo_ps": lo * 1e12, "zero_hi_ps": hi * 1e12, "zero_ps": centre * 1e12})
    return out


# ---- four chained segments at the codes around lock
# fine codes below and above the fitted lock code: the chain ran 31 (tt, 600 MHz) and 57 ps
# (ff, 400 MHz) longer than four fitted segments, 2 and 5 codes
CHAIN_BELOW, CHAIN_ABOVE = 6, 2
CHAIN_WARMUP = 3      # periods at the first code before the first measured edge
# periods a code is held: the edge of the second is measured. Moved every period, the bus sits an
# eighth of a period from the nearest load, and at ss, 600 MHz F 16 read 32 ps shorter than F 15.
CHAIN_HOLD = 2
RX_ESTIMATE = 200e-12  # rx's delay, about (rx bench): only places the word's moves


def chain_codes(c, f, below=CHAIN_BELOW, above=CHAIN_ABOVE):
    """Codes of the chain run: F from f - below to f + above at coarse code c, inside 0 ... 63."""
    return [(c, g) for g in range(max(0, f - below), min(NF - 1, f + above) + 1)]


def segment_ports():
    """The segment subcircuit's ports, from cells/segment.sp."""
    text = (ROOT / "cells" / "segment.sp").read_text()
    found = re.search(r"(?mi)^\.subckt\s+segment\s+(.*(?:\n\+.*)*)", text)
    if not found:
        raise BlockError("cells/segment.sp has no subcircuit segment")
    return found.group(1).replace("\n+", " ").split()


def chain_segment(k, bus, ports):
    """Segment k of the chain with its register on the bus and always enabled: clocked by its own
    output (d, q and en ports) or by its input node's first tap (ckt, d, eni and eno ports)."""
    if "ckt" in ports:
        return f"xseg{k} n{k - 1} n{k} t{k - 1}a {bus} vdd eno{k} vdd_line 0 segment"
    copies = " ".join(f"q{k}_{b}" for b in range(20))
    return f"xseg{k} n{k - 1} n{k} {bus} {copies} vdd vdd_line 0 segment"


def chain_ic(k, bits, vdd, ports):
    """.ic lines that hold segment k's register (and its copy latches, where it has them) at bits.
    A flop holds its state on m1 (master) and s1 (slave): r = m1 = not m2 = not s1; a copy latch on
    m and mb: q = m = not mb."""
    seg = f"xseg{k}"
    if "ckt" in ports:
        return register_ic(seg, bits, vdd)
    lines = []
    for b, bit in enumerate(bits):
        hi, lo = (vdd, 0) if bit else (0, vdd)
        flop = f"{seg}.xf.xr{b}{fine_dot()}"
        lines.append(f".ic v({flop}m1)={hi:.4g} v({flop}m2)={lo:.4g} v({flop}s1)={lo:.4g} v({seg}.r{b})={hi:.4g}")
        lines.append(f".ic v({seg}.xl.m{b})={hi:.4g} v({seg}.xl.mb{b})={lo:.4g} v(q{k}_{b})={hi:.4g}")
    return lines


def chain_deck(folder, codes, period, n0_lag, options):
    """rx, drv0 and four segments as dll_core chains them, every node loaded as there. Each
    register takes the word from one bus, so a new code holds in all four from the next edge on.
    A register clocked by its own output loads on n(k) falling, so the bus moves 5T/8 after n0
    rises, an eighth of a period clear of reg4's load (T/2 near lock) and reg1's (3T/4); one
    clocked by its input loads on n(k-1) falling, so the bus moves T/8 after n0 rises, between
    reg3's load (0) and reg4's (T/4)."""
    ports = segment_ports()
    schedule = [codes[0]] * CHAIN_WARMUP + [code for code in codes for _ in range(CHAIN_HOLD)]
    stop = TDC_T0 + (len(schedule) + 2) * period
    lag = period / 8 if "ckt" in ports else 5 * period / 8
    times = [TDC_T0 + n * period + n0_lag + lag for n in range(len(schedule))]
    words = [word_bits(c, f) for c, f in schedule]
    bus = " ".join(f"d{b}" for b in range(20))
    lines = header_lines("* picoskew chain block run: rx, drv0 and four segments with dll_core's node loads")
    lines += [
        f".param tper={period} stop={stop}",
        "* pad clock as in the loop bench, falling first so n0 rises at each period's start",
        f"vck cks 0 pulse({{vdd}} 0 {TDC_T0} 80p 80p {{tper/2-80p}} {{tper}})",
        "rck cks ck_in 50",
        "cpad ck_in 0 250f",
        "xrx ck_in rxo vdd 0 rx",
    ]
    # drv has a ck branch only where the segment clocks its register from its own output
    lines += ["xdrv0 rxo n0 vdd_drv 0 drv"] if "ckt" in ports else ["xdrv0 rxo n0 ck0 vdd_drv 0 drv", "cw_ck0 ck0 0 5f"]
    lines += line_supply(period, LINE_SEGMENTS, 1 / period)
    lines += [chain_segment(k, bus, ports) for k in range(1, 5)]
    taps = [(f"t{k}{side}", f"n{k}", f"t{k}{side}") for k in range(5) for side in "ab"]
    lines += node_loads("n4", taps)
    # every register and copy latch at the first code: from its own operating point a register can
    # start at C = 7, and at ss the line then took ten periods to pass its first clean edge
    vdd = float(os.environ["SIGNOFF_VDD"])
    for k in range(1, 5):
        lines += chain_ic(k, words[0], vdd, ports)
    lines += ["* code word through 200 ohm with 80 ps edges, one code a period"]
    lines += word_sources(words, times)
    lines += [f".option {options}", f".tran 10p {stop} 0 50p"]
    lines += [".control", "set num_threads=1", "run",
              f"wrdata {folder / 'chain.txt'} v(n0) v(n1) v(n2) v(n3) v(n4)", ".endc", ".end"]
    path = folder / "chain.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def chain_measure(path, vdd, codes, period):
    """Per code: n4 - n0 as the TDC sees it (n4's edge against the next n0 edge), rising and
    falling, and each segment's rising delay, from the first edge that enters under the code."""
    names = [f"n{k}" for k in range(5)]
    cols = measure.read_wrdata(path, names)
    half = vdd / 2
    rises = {n: measure.crossings(*cols[n], half, True) for n in names}
    falls = {n: measure.crossings(*cols[n], half, False) for n in names}
    out = {}
    for index, code in enumerate(codes):
        n = CHAIN_WARMUP + CHAIN_HOLD * index + CHAIN_HOLD
        start = TDC_T0 + n * period
        r = [edge_in(rises["n0"], start, start + period, f"n0 rising, chain code {code}")]
        f = [first_after(falls["n0"], r[0], period, f"n0 falling, chain code {code}")]
        for k in range(1, 5):
            r.append(first_after(rises[f"n{k}"], r[-1], period / 2, f"n{k} rising, chain code {code}"))
            f.append(first_after(falls[f"n{k}"], f[-1], period / 2, f"n{k} falling, chain code {code}"))
        r_next = first_after(rises["n0"], r[0] + period / 2, period, "next n0 rising")
        f_next = first_after(falls["n0"], f[0] + period / 2, period, "next n0 falling")
        out[code] = {"diff_ps": (r[4] - r_next) * 1e12, "diff_fall_ps": (f[4] - f_next) * 1e12,
                     "seg_ps": [(r[k] - r[k - 1]) * 1e12 for k in range(1, 5)]}
    return out


def chain_run(folder, vdd, period, codes, n0_lag, options):
    """One run of the four chained segments over codes; n0_lag places the word's moves, and options
    are the solver's (the loop decks' own, so the chain predicts what the transistor starts see)."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = chain_deck(folder, codes, period, n0_lag, options)
    seconds = run_ngspice(folder, deck)
    return {"codes": chain_measure(folder / "chain.txt", vdd, codes, period), "core_s": seconds}


def nearest_zero(chain, zero_ps):
    """The chain's code whose n4 - n0 lies nearest the TDC's zero-bin centre; the lower code on a tie."""
    if not chain:
        raise BlockError("the chain run measured no code")
    for code, row in chain.items():
        if not math.isfinite(row["diff_ps"]):
            raise BlockError(f"chain code {code}: n4 - n0 is not finite")
    diffs = [row["diff_ps"] for _, row in sorted(chain.items())]
    if np.any(np.diff(diffs) <= 0):
        raise BlockError(f"the chain's n4 - n0 does not grow with the code: {diffs}")
    # an end code is nearest only if the centre lies within its half step
    if not diffs[0] - (diffs[1] - diffs[0]) / 2 <= zero_ps <= diffs[-1] + (diffs[-1] - diffs[-2]) / 2:
        raise BlockError(f"the chain's codes do not bracket the zero-bin centre {zero_ps:+.1f} ps: n4 - n0 {diffs[0]:+.1f} to {diffs[-1]:+.1f} ps")
    return min(sorted(chain), key=lambda code: abs(chain[code]["diff_ps"] - zero_ps))


# ================================================================================================
# Table and fit (no simulation)
# ================================================================================================

def read_table(path):
    """({(C, F): (rise_ps, fall_ps)}, {figure: value}) from a line table file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"can't read {path}: {error}") from None
    grid, figures = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(words) == 3 and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                raise BlockError(f"{where}: not a number: {line.strip()!r}") from None
            name = words[0]
            if name not in TABLE_FIGURES or name in figures:
                raise BlockError(f"{where}: unknown or repeated figure {name}")
            figures[name] = value
        elif len(words) == 4:
            try:
                c, f = int(words[0]), int(words[1])
                rise, fall = float(words[2]), float(words[3])
            except ValueError:
                raise BlockError(f"{where}: not 'C F rise fall': {line.strip()!r}") from None
            if (c, f) not in set(line_codes()) or (c, f) in grid:
                raise BlockError(f"{where}: code ({c}, {f}) is not a line code or is repeated")
            grid[(c, f)] = (rise, fall)
            value = min(rise, fall) if math.isfinite(rise) and math.isfinite(fall) else math.nan
        else:
            raise BlockError(f"{where}: garbled line {line.strip()!r}")
        if not math.isfinite(value) or value <= 0:
            raise BlockError(f"{where}: {line.strip()!r} is not a positive finite value")
    missing = [code for code in line_codes() if code not in grid]
    if missing:
        raise BlockError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    absent = [name for name in TABLE_FIGURES if name not in figures]
    if absent:
        raise BlockError(f"{path}: figures missing: {', '.join(absent)}")
    return grid, figures


def full_table(grid):
    """Rise and fall for every C and F, linear in F between the measured F of the same C.

    grid: {(C, F): (rise_ps, fall_ps)}, or line_table's result, which holds one under "grid".
    """
    grid = grid.get("grid", grid)
    full = {"rise": [], "fall": []}
    for c in range(NC):
        measured = sorted(f for (cc, f) in grid if cc == c)
        if not measured or measured[0] != 0 or measured[-1] != NF - 1:
            raise BlockError(f"row C = {c} is not measured at F = 0 and F = {NF - 1}")
        for side, name in enumerate(("rise", "fall")):
            known = [grid[(c, f)][side] for f in measured]
            full[name].append([float(np.interp(f, measured, known)) for f in range(NF)])
    return full


def derive(full, t_tdc_ps, period_ps):
    """Lock code, gains and the filter's presets from the full table (ps)."""
    rise = full["rise"]
    lo, hi = TRACK_F
    lock_c = next((c for c in range(NC) if 4 * rise[c][lo] <= period_ps <= 4 * rise[c][hi]), None)
    tracking = lock_c is not None
    if tracking:
        lock_f = min(range(lo, hi + 1), key=lambda f: (abs(4 * rise[lock_c][f] - period_ps), f))
    else:
        # outside the tracking region (a range end): the nearest code of the whole table
        if not 4 * rise[0][0] <= period_ps <= 4 * rise[NC - 1][NF - 1]:
            raise BlockError(f"T = {period_ps:.1f} ps lies outside the line's range")
        lock_c, lock_f = min(((c, f) for c in range(NC) for f in range(NF)),
                             key=lambda cf: (abs(4 * rise[cf[0]][cf[1]] - period_ps), cf))
    delta_f = (rise[lock_c][NF - 1] - rise[lock_c][0]) / (NF - 1)
    c_step = lock_c if lock_c < NC - 1 else lock_c - 1
    delta_c = rise[c_step + 1][0] - rise[c_step][0]
    if delta_f <= 0 or delta_c <= 0 or t_tdc_ps <= 0:
        raise BlockError(f"delay does not grow with the code: delta_c {delta_c}, delta_f {delta_f}, t_TDC {t_tdc_ps}")
    ncs = delta_c / delta_f
    gain = 4 * delta_f / t_tdc_ps
    return {
        "c": lock_c,
        "f": lock_f,
        "delta_f_ps": delta_f,
        "delta_c_ps": delta_c,
        "ncs": ncs,
        "ncs_code": round(ncs),
        "k": gain,
        "kf_code": round(128 * gain),
        "j": lock_c * round(ncs) + lock_f,
        "tracking": int(tracking),
    }


# ================================================================================================
# Shorter block runs for the loop bench
# ================================================================================================

# zero-bin sweep of the loop bench: the measured bin edges (-33 to -9 ps below, 21 to 27 ps above
# at tt, ss and ff) with two points to spare below and three above, on the same 6 ps grid
LOOP_TDC_SWEEP_PS = range(-48, 43, 6)


def tdc_step_sweep(folder, vdd, sweep_ps=LOOP_TDC_SWEEP_PS):
    """tdc_step over a given zero-bin sweep (ps, 0 among them): the first cycle at zero delay gives
    t_TDC, and every cycle, that one included, the zero bin."""
    delays = sorted(set(sweep_ps))
    if 0 not in delays or len(delays) < 3:
        raise BlockError(f"the zero-bin sweep must hold 0 and three delays or more: {delays}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    delays = [0.0] + [d * 1e-12 for d in delays if d != 0]
    deck = tdc_deck(folder, delays, "tdc_step")
    seconds = run_ngspice(folder, deck)
    line_delay, ones, spacings = tdc_cycles(tdc_columns(folder / "tdc_step.txt"), vdd, len(delays))
    lo, hi, centre = zero_bin(line_delay, ones)
    return {"t_tdc_ps": float(spacings[0].mean()) * 1e12, "spacings_ps": [float(s) * 1e12 for s in spacings[0]],
            "zero_lo_ps": lo * 1e12, "zero_hi_ps": hi * 1e12, "zero_ps": centre * 1e12, "core_s": seconds}


def line_end_codes():
    """Every C at F = 0 and 63, walked up and down, then the slew code. Between its ends the fine
    code is linear to within 3 ps a segment at F = 32 (tt, ss, ff), under one fine code."""
    return [(c, 0) for c in range(NC)] + [(c, NF - 1) for c in range(NC - 1, -1, -1)] + [SLEW_CODE]

