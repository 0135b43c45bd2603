#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# noise.py  Noise bench: random jitter of the 90° edge, estimated
# ------------------------------------------------------------------------------------------------
# ngspice's devices are silent in a transient, so the jitter is estimated and never measured: each
# node of the 90° rising edge's path gets its sensitivity from charge kicks in one transient and its
# noise current from .noise with the path held at the node's own crossing.

import math
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "loop"))
import blocks  # noqa: E402
import measure  # noqa: E402

# ---- kicks
KICK_Q = {"short": 1e-15, "long": 2e-15}   # C; about 0.2 V on the smallest node
SHORT_HALF = 2e-12         # half base of the short kick's triangle
RAMP = 2e-12               # edges of the long kick
LONG_BEFORE = 40e-12       # the long kick opens 2 slews and this long before the crossing
TIMING_WARMUP = 4          # periods before the timing run's measured one
RESUME = 100e-12           # the kick run takes up the timing run's state this long after a pad edge
# The kick run's period 0 is period TIMING_WARMUP + 1 of a cold start, so its first reference
# comes 12 periods after the cold start. rx's baseline is still settling then, and two periods
# fewer doubled the references' spread about their cubic.
WARMUP = 7                 # kick run periods before the first reference
GROUP = 3                  # kicks between two reference periods

# ---- noise
WHITE_HZ = 1e9
FLICKER_HZ = 1e6
NOISE_FREQS = (FLICKER_HZ, WHITE_HZ)
BAND_LOW = 1e6
PLOT_POINTS = 25

T0 = 1e-9
LOCK_ROWS = ((0, 1), (2, 3))   # coarse rows of the first line run, then of a second one if needed
LOCK_HOLD = 1              # periods a code in the line run: the lock rule reads rising delays only
TABLE_NAME = "noise_sources.txt"
STATE_NAME = "state.raw"


class NoiseError(Exception):
    """The runs can't give the estimate."""


# ================================================================================================
# The 90° path
# ================================================================================================

def path_nodes(c):
    """(node, source, rising) of every node that the 90° rising edge crosses, in order, at coarse
    code c: the pad falls, the edge enters coarse stage c + 1 and leaves through a and b."""
    k = c + 1
    nodes = [("xrx.a", "rx", False), ("xrx.b", "rx", True), ("xrx.c", "rx", False),
             ("xrx.d", "rx", True), ("rxo", "rx", False), ("n0", "drv0", True),
             (f"xseg.xc.e{k}", "seg1", False)]
    for j in range(k, 1, -1):
        nodes += [(f"xseg.xc.a{j}", "seg1", True), (f"xseg.xc.c{j}", "seg1", False)]
    nodes += [("xseg.a", "seg1", True), ("xseg.b", "seg1", False), ("n1", "seg1 drv", True),
              ("t1a", "tap", False), ("xtp1.x1", "taper", True), ("xtp1.x2", "taper", False),
              ("clk90", "taper", True)]
    return nodes


def kick_order(nodes):
    """(node index, kind) of every kick, rx's nodes last."""
    order = [i for i in range(len(nodes)) if nodes[i][1] != "rx"]
    order += [i for i in range(len(nodes)) if nodes[i][1] == "rx"]
    return [(i, kind) for i in order for kind in ("short", "long")]


def slow_nodes(nodes):
    """Nodes whose kicks are each taken alone. rx's feedback resistor and keeper carry part of a
    kick onto its input node's coupling capacitor, where it stays for many periods."""
    return {i for i, (_, source, _) in enumerate(nodes) if source == "rx"}


def schedule(kicks, alone=()):
    """The kick run's periods of the kicks and of the references: up to GROUP kicks between two
    references after the warm-up, and each kick at a node in alone between references of its own."""
    cycle, run = WARMUP, 0
    cycles, refs = [], [WARMUP]
    for i, _ in kicks:
        if run == GROUP or (run and (i in alone)):
            cycle += 1
            refs.append(cycle)
            run = 0
        cycle += 1
        cycles.append(cycle)
        run += 1
        if i in alone:
            run = GROUP
    refs.append(cycle + 1)
    return cycles, refs


def pad_pwl(period, cycles, vdd, resume=0.0):
    """Pad clock falling at T0 + n T, starting from vdd/2, so the operating point charges rx's
    coupling capacitor near the clock's mean. rx's keeper still parks it, and its baseline settles
    over the warm-up. A run that takes up a stored state at resume gets the same clock from then on."""
    points = [(0.0, vdd / 2), (T0 - period / 2, vdd / 2), (T0 - period / 2 + 80e-12, vdd)]
    for n in range(cycles + 1):
        start = T0 + n * period
        points += [(start, vdd), (start + 80e-12, 0.0), (start + period / 2, 0.0), (start + period / 2 + 80e-12, vdd)]
    if resume > 0:
        level = float(np.interp(resume, [t for t, _ in points], [v for _, v in points]))
        points = [(0.0, level)] + [(t - resume, v) for t, v in points if t > resume]
    text = " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)
    return "pwl(" + text + ")"


def resume_time(period):
    """Where the timing run stops and the kick run takes up its state: just after the pad edge that
    follows the timing run's measured period."""
    return T0 + (TIMING_WARMUP + 1) * period + RESUME


def circuit(code, period, cycles, vdd, title, resume=0.0):
    """rx, drv0 and seg1 as in dll_core, n1's loads, the 90° tap and taper into the sampler load."""
    bits = blocks.word_bits(*code)
    bus = " ".join(f"d{b}" for b in range(20))
    lines = blocks.header_lines(title)
    lines += [
        f"vck cks 0 {pad_pwl(period, cycles, vdd, resume)}",
        "rck cks ck_in 50",
        "cpad ck_in 0 250f",
        "xrx ck_in rxo vdd 0 rx",
        "xdrv0 rxo n0 vdd 0 drv",
        "* the register's clock is held high: it would load the same word every period, and its",
        "* switching only cost run time",
        f"xseg n0 n1 vdd {bus} vdd eno vdd 0 segment",
    ]
    lines += blocks.node_loads("n1", unloaded=("t1a",))
    lines += ["* clk90: taper into two sampler clock pins and 150 fF",
              "xtp1 t1a clk90 vdd 0 taper",
              "xs1 q1 qn1 clk90 vdd vdd vdd 0 sg13g2_dfrbp_1",
              "xs2 q2 qn2 clk90 vdd vdd vdd 0 sg13g2_dfrbp_1",
              "xcl clk90 0 cap_cmim w=10e-6 l=10e-6 m=1"]
    lines += [f"vw{b} d{b} 0 {vdd if bit else 0}" for b, bit in enumerate(bits)]
    return lines, blocks.register_ic("xseg", bits, vdd)


# ================================================================================================
# Decks
# ================================================================================================

def timing_deck(folder, code, period, vdd, nodes):
    """A cold start up to resume_time, which writes the path's waveforms and, in a raw file, the
    state that the kick run takes up."""
    cycles = TIMING_WARMUP + 2
    lines, ic = circuit(code, period, cycles, vdd, "* picoskew noise bench: the 90° path's crossings")
    lines += ic + [f".param stop={resume_time(period)}"] + blocks.STEP_LINES
    saves = " ".join(f"v({name})" for name in ["ck_in"] + [n for n, _, _ in nodes])
    lines += [".control", "set num_threads=1", "run", f"wrdata {folder / 'timing.txt'} {saves}",
              f"write {folder / STATE_NAME}", ".endc", ".end"]
    path = folder / "timing.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def kick_source(name, node, pulses):
    """A current source pushing the given (times, currents) pulses into node."""
    points = ["0 0"] + [f"{t * 1e12:.3f}p {i:.6g}" for t, i in pulses]
    return f"i{name} 0 {node} pwl({' '.join(points)})"


def kick_pulses(start, crossing, slew, kind, q=None):
    """(times, currents) of one kick at a node crossing at start + crossing with a 10-90 % slew; and
    its window (the long kick's spread, used to turn the edge's move into the integral)."""
    q = KICK_Q[kind] if q is None else q
    if kind == "short":
        centre = start + crossing - 0.25 * slew
        peak = q / SHORT_HALF
        return [(centre - SHORT_HALF, 0.0), (centre, peak), (centre + SHORT_HALF, 0.0)], 2 * SHORT_HALF
    lo = start + crossing - 2 * slew - LONG_BEFORE
    hi = start + crossing + slew
    width = hi - lo - RAMP
    level = q / width
    return [(lo, 0.0), (lo + RAMP, level), (hi - RAMP, level), (hi, 0.0)], width


def read_state(path):
    """{node: volts} at the last point of a binary ngspice raw file, for every node voltage but the
    devices' internal nodes (whose names hold '#')."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"can't read {path}: {error}") from None
    head, found, body = data.partition(b"Binary:\n")
    lines = head.decode("latin-1").splitlines()
    try:
        if not found or "Flags: real" not in lines:
            raise ValueError("not a real binary raw file")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split("\t")[2] for k in range(count)]
        if count < 2 or points < 1 or len(body) < 8 * count * points:
            raise ValueError(f"{count} variables, {points} points and {len(body)} bytes of data")
    except (ValueError, IndexError, StopIteration) as error:
        raise NoiseError(f"{path}: garbled raw file ({error})") from None
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)[-1]
    state = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in name:
            if not math.isfinite(value):
                raise NoiseError(f"{path}: {name} is not finite")
            state[match.group(1).lower()] = float(value)
    return state


def restore_lines(state, lines, needed):
    """.ic lines that start a run at a stored state: every node but those that a voltage source in
    lines drives. needed: nodes that the state must hold."""
    driven = {"0"}
    for line in lines:
        words = line.lower().split()
        if len(words) > 2 and words[0].startswith("v"):
            driven |= {words[1], words[2]}
    missing = [node for node in needed if node.lower() not in state]
    if missing:
        raise NoiseError(f"the stored state lacks {', '.join(missing)}")
    return [f".ic v({node})={value:.9g}" for node, value in state.items() if node not in driven]


def kick_deck(folder, code, period, vdd, nodes, timing, state):
    """The kick run, from the timing run's state at resume_time on. Its period 0 is the timing run's
    period TIMING_WARMUP + 1 and starts RESUME before the run."""
    kicks = kick_order(nodes)
    at, refs = schedule(kicks, alone=slow_nodes(nodes))
    cycles = refs[-1] + 1
    resume = resume_time(period)
    first = -RESUME
    lines, _ = circuit(code, period, TIMING_WARMUP + 1 + cycles, vdd,
                       "* picoskew noise bench: charge kicks along the 90° path", resume)
    pulses = {i: [] for i in range(len(nodes))}
    windows = []
    for n, (i, kind) in enumerate(kicks):
        start = first + at[n] * period
        points, width = kick_pulses(start, timing["crossing"][i], timing["slew"][i], kind)
        pulses[i] += points
        windows.append(width)
    lines += ["* one kick a period, in groups between reference periods"]
    lines += [kick_source(f"k{i}", nodes[i][0], pulses[i]) for i in sorted(pulses) if pulses[i]]
    # the register's flops are among the restored nodes, so they need no .ic of their own
    lines += [f"* the timing run's state at {resume * 1e12:.3f} ps"]
    lines += restore_lines(state, lines, ["ck_in"] + [n for n, _, _ in nodes])
    # the run ends a quarter period after the last reference's edge
    stop = first + refs[-1] * period + timing["crossing"][-1] + period / 4
    lines += [f".param stop={stop}"] + blocks.STEP_LINES
    lines += [".control", "set num_threads=1", "run", f"wrdata {folder / 'kicks.txt'} v(clk90)", ".endc", ".end"]
    path = folder / "kicks.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, kicks, windows, cycles, at, refs, first


def noise_deck(folder, code, period, vdd, nodes, snapshots):
    """The path held by a source on every node (and ck_in) at each node's own crossing; the
    current noise into node i's source, read through a 1 V/A transresistance, is node i's."""
    lines, ic = circuit(code, period, 1, vdd, "* picoskew noise bench: current noise along the 90° path")
    # the sampler flops load clk90 with gates only, and their latches kept the operating point
    # from converging: they are left out here
    lines = [line for line in lines if not line.startswith(("vck ", "xs1 ", "xs2 "))]
    first = snapshots[0]
    lines += [f"vck cks 0 dc {first['ck_in']:.5f}"]
    for i, (node, _, _) in enumerate(nodes):
        lines += [f"vf{i} {node} 0 dc {first[node]:.5f}", f"hf{i} hf{i}o 0 vf{i} 1"]
    # the register's flops and latch held at their state by sources, for the same reason
    held = [pair for line in ic for pair in re.findall(r"v\(([^)]+)\)=(\S+)", line)]
    lines += [f"vh{n} {node} 0 dc {value}" for n, (node, value) in enumerate(held)]
    lines += ["* the analysis' input, which no output reads", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    # KLU breaks .noise: the default solver here. Each .noise starts its operating point afresh,
    # and the direct attempt before gmin stepping never converged: noopiter skips it.
    lines += [".control", "set num_threads=1", "option noopiter"]
    for i, snap in enumerate(snapshots):
        lines.append(f"alter @vck[dc] = {snap['ck_in']:.5f}")
        lines += [f"alter @vf{j}[dc] = {snap[node]:.5f}" for j, (node, _, _) in enumerate(nodes)]
        # noise leaves its integrated plot current; the spectrum is the one before it
        lines += [f"noise v(hf{i}o) vnin lin {len(NOISE_FREQS)} {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g}", "setplot previous",
                  f"wrdata {folder / f'noise_{i}.txt'} onoise_spectrum"]
    lines += [".endc", ".end"]
    path = folder / "noise.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ================================================================================================
# Measurements
# ================================================================================================

def node_timing(t, v, start, period, rising, what):
    """Crossing of a node's own mid-level (its swing's centre over the period) and its 10-90 %
    transition, the first edge of the given direction in [start, start + period)."""
    k = (t >= start) & (t < start + period)
    if k.sum() < 10:
        raise NoiseError(f"{what}: too few samples in the period")
    lo, hi = float(v[k].min()), float(v[k].max())
    swing = hi - lo
    if not swing > 0.3:
        raise NoiseError(f"{what}: swings only {swing * 1e3:.0f} mV in the period")
    mid = (lo + hi) / 2
    cross = measure.crossings(t, v, mid, rising)
    cross = cross[(cross >= start) & (cross < start + period)]
    if cross.size != 1:
        raise NoiseError(f"{what}: {cross.size} {'rising' if rising else 'falling'} crossings in the period, 1 expected")
    a_level, b_level = (lo + 0.1 * swing, lo + 0.9 * swing) if rising else (hi - 0.1 * swing, hi - 0.9 * swing)
    a = measure.crossings(t, v, a_level, rising)
    b = measure.crossings(t, v, b_level, rising)
    a = a[(a <= cross[0]) & (a > cross[0] - period / 2)]
    b = b[(b >= cross[0]) & (b < cross[0] + period / 2)]
    if a.size == 0 or b.size == 0:
        raise NoiseError(f"{what}: no 10 % or 90 % crossing around the edge")
    return float(cross[0]), float(b[0] - a[-1])


def path_timing(cols, nodes, period):
    """Every path node's crossing (from its period's start) and slew, in the period after warm-up,
    and the path's voltages at each crossing."""
    start = T0 + TIMING_WARMUP * period
    crossing, slew, snapshots = [], [], []
    for node, _, rising in nodes:
        t, v = cols[node]
        at, s = node_timing(t, v, start, period, rising, node)
        crossing.append(at - start)
        slew.append(s)
    for i, (node, _, _) in enumerate(nodes):
        at = start + crossing[i]
        snap = {name: float(measure.sample(*cols[name], [at])[0]) for name in ["ck_in"] + [n for n, _, _ in nodes]}
        snapshots.append(snap)
    order = np.argsort(crossing)
    if list(order) != list(range(len(nodes))):
        raise NoiseError("the path's nodes do not cross in order")
    return {"crossing": crossing, "slew": slew, "snapshots": snapshots}


def period_edges(edges, period, cycles, offset, first=T0):
    """The one edge of each period n, in [first + n T + offset - T/2, + T/2), less n T."""
    edges = np.sort(np.asarray(edges, float))
    out = []
    for n in range(cycles):
        lo = first + n * period + offset - period / 2
        k = edges[(edges >= lo) & (edges < lo + period)]
        if k.size != 1:
            raise NoiseError(f"period {n}: {k.size} edges, 1 expected")
        out.append(float(k[0]) - n * period)
    return np.array(out)


def baseline(edges, refs, cycle):
    """The edge of a period from the references around it: a cubic through two on either side,
    or a line through the nearest two at the ends. rx's baseline settles over tens of periods,
    and a line alone left 0.3 ps between references early in the run."""
    before = [r for r in refs if r < cycle][-2:]
    after = [r for r in refs if r > cycle][:2]
    if not before or not after:
        raise NoiseError(f"period {cycle} has no reference on one side")
    if len(before) == 2 and len(after) == 2:
        points = before + after
        return float(np.polyval(np.polyfit(points, [edges[r] for r in points], 3), cycle))
    lo, hi = before[-1], after[0]
    return edges[lo] + (edges[hi] - edges[lo]) * (cycle - lo) / (hi - lo)


def kick_moves(edges, at, refs, alone=()):
    """Each kick's move of the edge (s, positive: later) and what is left of it a period later;
    and the spread (rms) of the inner references about their neighbours, which bounds what the
    kicks resolve. A kick in alone is taken against the reference just before it, since a slow
    node's earlier kicks leave steps that no curve through the references follows."""
    edges = np.asarray(edges, float)
    if edges.size <= max(refs):
        raise NoiseError(f"{edges.size} periods, {max(refs) + 1} needed")
    if not all(min(refs) < c < max(refs) for c in at) or set(at) & set(refs):
        raise NoiseError("every kick needs a reference period on either side")
    first = min([at[n] for n in alone], default=max(refs) + 1)
    clean = [r for r in refs if r < first]
    moves, left = [], []
    for n, c in enumerate(at):
        if n in alone:
            if c - 1 not in refs or c + 1 not in refs:
                raise NoiseError(f"kick {n} is not alone between references")
            moves.append(edges[c] - edges[c - 1])
            left.append(edges[c + 1] - edges[c - 1])
        else:
            moves.append(edges[c] - baseline(edges, clean, c))
            left.append(0.0)
    spread = [edges[r] - baseline(edges, clean, r) for r in clean[1:-1]]
    return np.array(moves), np.array(left), float(np.sqrt(np.mean(np.square(spread)))) if spread else math.nan


def sensitivities(moves, kicks, windows, count, q=None):
    """Per node: the peak sensitivity h (s/C) from its short kick, and the integral of h over the
    long kick's window (s²/C) from its long kick."""
    peak = [math.nan] * count
    area = [math.nan] * count
    for move, (i, kind), width in zip(moves, kicks, windows):
        charge = KICK_Q[kind] if q is None else q
        if kind == "short":
            peak[i] = move / charge
        else:
            area[i] = move * width / charge
    if any(not math.isfinite(x) for x in peak + area):
        raise NoiseError("a node lacks its short or long kick")
    return peak, area


def read_spectrum(path, freqs=NOISE_FREQS):
    """{frequency: current noise density (A/rtHz)} of one noise output file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"can't read {path}: {error}") from None
    if data.shape != (len(freqs), 2):
        raise NoiseError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {len(freqs)} rows of 2 expected")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise NoiseError(f"{path}: a density is not positive and finite")
    if not np.allclose(data[:, 0], freqs, rtol=1e-6):
        raise NoiseError(f"{path}: frequencies {list(data[:, 0])}, expected {list(freqs)}")
    return dict(zip(freqs, data[:, 1]))


def current_noise(spectrum):
    """(white A²/Hz, flicker coefficient A²) of a current spectrum, S(f) = white + flicker / f
    through its points at FLICKER_HZ and WHITE_HZ."""
    low, high = spectrum[FLICKER_HZ] ** 2, spectrum[WHITE_HZ] ** 2
    flicker = max(low - high, 0.0) / (1 / FLICKER_HZ - 1 / WHITE_HZ)
    return high - flicker / WHITE_HZ, flicker


def node_estimate(peak, area, white, flicker, fclk, band):
    """Jitter of the edge from one node (s rms over band) and its time-error density S_x(f) as
    (flat s²/Hz, flicker s²).

    The white noise moves an edge by sigma² = S/2 times the integral of h², taken as |peak x area|
    (exact for a flat sensitivity, an overestimate when it peaks), and is spread evenly up to
    fclk/2; the flicker noise moves it by area x i(t), so its density is area² flicker / f."""
    lo, hi = band
    if not 0 < lo < hi <= fclk / 2 * (1 + 1e-9):
        raise NoiseError(f"band {lo:g} to {hi:g} Hz lies outside 0 to fclk/2")
    if white < 0 or flicker < 0:
        raise NoiseError("a noise density is negative")
    per_edge = 0.5 * white * abs(peak * area)
    flat = 2 * per_edge / fclk
    slope = area ** 2 * flicker
    variance = flat * (hi - lo) + slope * math.log(hi / lo)
    return math.sqrt(variance), flat, slope


def phase_noise_dbc(flat, slope, fclk, offsets):
    """L(f) in dBc/Hz of a time-error density flat + slope / f at the clock's frequency."""
    offsets = np.asarray(offsets, float)
    s_x = flat + slope / offsets
    return 10 * np.log10(0.5 * (2 * math.pi * fclk) ** 2 * s_x)


def by_source(rows):
    """{source: (sigma s, flat, slope)}, the nodes of a source added as uncorrelated."""
    out = {}
    for row in rows:
        sigma, flat, slope = out.get(row["source"], (0.0, 0.0, 0.0))
        out[row["source"]] = (math.hypot(sigma, row["sigma"]), flat + row["flat"], slope + row["slope"])
    return out


# ================================================================================================
# Table
# ================================================================================================

def write_table(path, rows, sources, fclk, band, corner, code):
    offsets = np.geomspace(band[0], band[1], PLOT_POINTS)
    lines = [f"# noise bench, corner {corner}, {fclk / 1e6:.0f} MHz, code C {code[0]} F {code[1]}, schematic",
             "# An estimate from simulated sensitivities (charge kicks) and device noise (.noise at each node's",
             f"# crossing); no transient here carries noise. Band {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz.",
             "# node source crossing_ps slew_ps peak_ps_per_fc area_ps_fs_per_fc white_a2hz flicker_a2 rj_fs"]
    for row in rows:
        lines.append(f"node {row['node']} {row['source'].replace(' ', '_')} {row['crossing'] * 1e12:.2f} {row['slew'] * 1e12:.2f}"
                     f" {row['peak'] * 1e-3:.5g} {row['area'] * 1e12:.5g} {row['white']:.4e} {row['flicker']:.4e}"
                     f" {row['sigma'] * 1e15:.4g}")
    lines.append("# source rj_fs, then L(f) dBc/Hz at the offsets of the line 'offsets'")
    lines.append("offsets " + " ".join(f"{f:.6g}" for f in offsets))
    for name, (sigma, flat, slope) in sources.items():
        values = phase_noise_dbc(flat, slope, fclk, offsets)
        lines.append(f"source {name.replace(' ', '_')} {sigma * 1e15:.4g} " + " ".join(f"{x:.2f}" for x in values))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """(offsets Hz, {source: (rj fs, [L dBc/Hz])}) from a noise table."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"can't read {path}: {error}") from None
    offsets, sources = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#") or words[0] == "node":
            continue
        try:
            if words[0] == "offsets":
                offsets = [float(x) for x in words[1:]]
            elif words[0] == "source" and len(words) > 3:
                sources[words[1].replace("_", " ")] = (float(words[2]), [float(x) for x in words[3:]])
            else:
                raise ValueError
        except ValueError:
            raise NoiseError(f"{path}:{number}: garbled line {line.strip()!r}") from None
    if not offsets or not sources:
        raise NoiseError(f"{path}: no offsets or no source")
    for name, (_, values) in sources.items():
        if len(values) != len(offsets) or not all(math.isfinite(x) for x in values):
            raise NoiseError(f"{path}: source {name} has {len(values)} values for {len(offsets)} offsets")
    return offsets, sources


# ================================================================================================
# Bench
# ================================================================================================

def rise_delays(path, vdd, codes, hold=LOCK_HOLD):
    """{code: rise delay n0 -> n1 (ps)} of a line block run over codes. The register loads as n0
    falls, so each code's rising edge is the one of the period after its word moves (as the line
    block run's own measure reads it)."""
    cols = measure.read_wrdata(path, ["rxo", "n0", "n1"])
    n0 = measure.crossings(*cols["n0"], vdd / 2, True)
    n1 = measure.crossings(*cols["n1"], vdd / 2, True)
    period = blocks.LINE_T
    delays = {}
    for index, code in enumerate(codes):
        start = blocks.LINE_T0 + hold * (blocks.LINE_WARMUP + index) * period
        r0 = blocks.edge_in(n0, start + period, start + 2 * period, f"n0 rising, code {code}")
        r1 = blocks.edge_in(n1, r0, r0 + period, f"n1 rising, code {code}")
        if r1 - r0 > period / 2:
            raise NoiseError(f"code {code}: the rise delay exceeds T/2, so the code moved under the edge")
        delays[code] = (r1 - r0) * 1e12
    return delays


def lock_rule(delays, period):
    """(C, F) by the model's lock rule over rows 0 to n measured at F = 0 and 63 ({code: rise ps}),
    or None where the rule needs a row above them."""
    rows = sorted({c for c, _ in delays})
    ends = (0, blocks.NF - 1)
    if rows != list(range(len(rows))) or any((c, f) not in delays for c in rows for f in ends):
        raise NoiseError(f"the line rows {rows} are not rows 0 up, each at F = 0 and {ends[1]}")
    rise = [[float(np.interp(f, ends, [delays[(c, e)] for e in ends])) for f in range(blocks.NF)] for c in rows]
    try:
        # t_TDC only scales the gain, which is not used here
        fit = blocks.derive({"rise": rise}, 50.0, period * 1e12)
    except IndexError:
        return None
    return fit["c"], fit["f"]


def lock_code(folder, vdd, period):
    """The clock's lock code by the model's rule on this corner's line block run. The first run
    holds rows 0 and 1, which place the lock at tt and ss (C = 0 at 600 MHz); where the rule reads
    a row above them (ff, C = 2), a second run adds rows 2 and 3."""
    folder = pathlib.Path(folder).resolve()
    delays, seconds = {}, 0.0
    for rows in LOCK_ROWS:
        part = folder / ("rows" + "".join(str(c) for c in rows))
        part.mkdir(parents=True, exist_ok=True)
        codes = [(c, f) for c in rows for f in (0, blocks.NF - 1)]
        seconds += blocks.run_ngspice(part, blocks.line_deck(part, codes, hold=LOCK_HOLD))
        delays.update(rise_delays(part / "line.txt", vdd, codes))
        code = lock_rule(delays, period)
        if code is not None:
            return code, seconds
    raise NoiseError(f"the lock code lies above C = {LOCK_ROWS[-1][-2]}, past the measured rows")


def main():
    started = time.time()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    fclk = float(os.environ.get("SIGNOFF_FCLK_MHZ", "600")) * 1e6
    period = 1 / fclk
    band = (BAND_LOW, fclk / 2)
    seconds = {}
    try:
        code, seconds["line"] = lock_code(folder / "line", vdd, period)
        print(f"# lock code by the model's rule on the line block run: C {code[0]} F {code[1]}", flush=True)
        nodes = path_nodes(code[0])

        seconds["timing"] = blocks.run_ngspice(folder, timing_deck(folder, code, period, vdd, nodes))
        cols = measure.read_wrdata(folder / "timing.txt", ["ck_in"] + [n for n, _, _ in nodes])
        timing = path_timing(cols, nodes, period)
        state = read_state(folder / STATE_NAME)

        deck, kicks, windows, cycles, at, refs, first = kick_deck(folder, code, period, vdd, nodes, timing, state)
        seconds["kicks"] = blocks.run_ngspice(folder, deck)
        t, v = measure.read_wrdata(folder / "kicks.txt", ["clk90"])["clk90"]
        edges = period_edges(measure.crossings(t, v, vdd / 2, True), period, cycles, timing["crossing"][-1], first)
        alone = [n for n, (i, _) in enumerate(kicks) if i in slow_nodes(nodes)]
        moves, left, floor = kick_moves(edges, at, refs, alone)
        peak, area = sensitivities(moves, kicks, windows, len(nodes))

        seconds["noise"] = blocks.run_ngspice(folder, noise_deck(folder, code, period, vdd, nodes, timing["snapshots"]))
        rows = []
        for i, (node, source, _) in enumerate(nodes):
            white, flicker = current_noise(read_spectrum(folder / f"noise_{i}.txt"))
            sigma, flat, slope = node_estimate(peak[i], area[i], white, flicker, fclk, band)
            rows.append({"node": node, "source": source, "crossing": timing["crossing"][i], "slew": timing["slew"][i],
                         "peak": peak[i], "area": area[i], "white": white, "flicker": flicker,
                         "sigma": sigma, "flat": flat, "slope": slope})
    except (blocks.BlockError, measure.MeasureError, NoiseError, OSError, KeyError) as err:
        print(f"noise bench failed: {err}", file=sys.stderr)
        return 1

    sources = by_source(rows)
    write_table(folder / TABLE_NAME, rows, sources, fclk, band, os.environ.get("SIGNOFF_CORNER", "?"), code)
    total = math.sqrt(sum(s[0] ** 2 for s in sources.values()))
    flat = sum(s[1] for s in sources.values())
    slope = sum(s[2] for s in sources.values())
    print("# estimate from simulated sensitivities (charge kicks) and device noise (.noise), not a noisy transient")
    print(f"# band {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz, 90° rising edge, code frozen, loop open")
    for row in rows:
        print(f"# {row['node']:14s} {row['source']:9s} h {row['peak'] * 1e-3:+8.3f} ps/fC,"
              f" integral {row['area'] * 1e12:+10.1f} ps fs/fC, rj {row['sigma'] * 1e15:7.2f} fs")
    for n in alone:
        i, kind = kicks[n]
        print(f"# {nodes[i][0]} {kind} kick: {moves[n] * 1e12:+.3f} ps, {left[n] * 1e12:+.3f} ps left a period later")
    slow = max(abs(left[n]) / KICK_Q[kicks[n][1]] for n in alone) if alone else 0.0
    print(f"rx_left_ps_per_fc = {slow * 1e-3:.4g}")
    for name, (sigma, _, _) in sources.items():
        print(f"# source {name:9s} rj {sigma * 1e15:7.2f} fs")
    print(f"lock_c = {code[0]}")
    print(f"lock_f = {code[1]}")
    print(f"kick_floor_ps = {floor * 1e12:.4g}")
    print(f"rj_rms_ps = {total * 1e12:.4g}")
    for offset in (1e6, 10e6, 100e6):
        print(f"pn_{offset / 1e6:g}mhz_dbc = {float(phase_noise_dbc(flat, slope, fclk, [offset])[0]):.2f}")
    print("# core seconds by run: " + ", ".join(f"{name} {value:.0f}" for name, value in seconds.items()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.4g}")
    print(f"# {time.time() - started:.0f} s wall; table {folder / TABLE_NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
