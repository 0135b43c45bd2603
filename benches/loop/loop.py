#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop.py  Loop bench: settling run, then transistor starts
# ------------------------------------------------------------------------------------------------
"""The transistor loop by the two-run scheme, at one corner and one clock frequency."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import blocks   # noqa: E402
import measure  # noqa: E402
import replay   # noqa: E402

GAIN_SH = 3              # g = 1/8
# off-lock start: g = 1/4, the largest g the GAIN register sets. A saturated reading then moves the
# accumulator by 1/K^f (2.0 to 2.6 codes), of which the word's whole F shows 2 upward, so the start
# runs until both readings taken at the start word are loaded in all four registers and judges their move.
OFF_GAIN_SH = 2
OFF_STALE = 2            # readings taken at the start word: the preset edge's and the next
LOOP_DELAY = 1           # updates from a reading's edge to the edge that applies it
SETTLE_OFFSET = 5        # settling start, fine codes from the fitted lock code (4 at least)
LOCK_UPDATES = 16
HOLD_UPDATES = 2         # the start in lock's window: whole update periods after its last register change
HOLD_NAMES = ("hold_a", "hold_b")   # the start in lock, and its one rerun from a corrected word
CORRECTION = {"span": "the middle of its n4 - n0 span at the start word moved onto the zero-bin centre at the chain run's slope",
              "logic": "the word the logic moved to", "sign": "one fine code against its readings"}
# start in lock: the preset edge near cycle 7 and two update periods after it; a correction
# (two word changes with two updates of delay) would need about 48 cycles
HOLD_CYCLES = 26
# off-lock start, which also hands over: the third update (near cycle 23) and 6.5 periods for its
# word to reach reg4 and be sampled there
OFF_CYCLES = 31
O1_CYCLES = 20           # [O1] starts: the reset word loads within eight cycles and walks to reg4 in three
O1_SETTLED = 13          # periods after which n1 to n4 must toggle every cycle
O1_PRESET = {"kf_code": 64, "ncs": 16}   # [O1] the filter's gains, which do not act while reset is held
# off-lock start: the line early (late) by at least this many TDC steps at F = 56 (7), 3.5 and
# half a step for the estimate of the fitted line moved by the chain run's offset
OFF_LOCK_TDC = 4.0
# chain run: fine codes above the fitted lock code; the chain has read 1 to 5 codes below it
CHAIN_ABOVE = 1
MOVE_CODES = 2           # the off-lock start's corrections must move the joint code by more than this
STEPS_TRANSISTOR = 100  # trap, at most this many points a cycle: edge times in the starts
STEPS_SETTLE = 50       # the settling run judges only the readings
# the loop decks' solver options; the starts' figures were compared with reltol 1e-4 (doc/loop_reltol.md)
RELTOL = 2e-3
SOLVER = "method=trap klu reltol={reltol:g} chgtol=1e-15 abstol=1e-10"
# Newton's voltage tolerance in the starts: the default 1 uV holds nodes near 0 V far tighter than
# reltol 2e-3 holds the rest. 1 mV moved no figure by more than 0.2 ps at tt and ss, 600 MHz; its
# saving, about 4 to 10 % a start, lies within single runs' spread (loop solver tolerance note, section 4).
START_NEWTON = "vntol=1e-3"
# The logic leaves reset after div8's power-up edge (near 1.5 ns) and 8 ckr edges before its first
# counted one, so the preset edge's reading, which the next edge applies, is a reading of the line.
RESET_RELEASE = 3e-9
CLOCK_START = 2e-9


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def wall_note(what, since):
    """Prints a stage's wall time and the core-minutes of every finished run so far."""
    now = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {what}: {(now - since) / 60:.1f} minutes wall; {(used.ru_utime + used.ru_stime) / 60:.1f} core-minutes so far")
    return now


# ---- word and code ------------------------------------------------------------------------------

def word_of(c, f):
    return sum(bit << k for k, bit in enumerate(blocks.word_bits(c, f)))


code_of = measure.code_of


# ---- logic --------------------------------------------------------------------------------------

def compile_logic(folder, top, preset, extra=(), overrides=None):
    vvp = folder / f"{top}.vvp"
    params = [f"-P{top}.{name}={preset[key]}" for name, key in
              (("PRESET_C", "c"), ("PRESET_F", "f"), ("PRESET_KF", "kf_code"), ("PRESET_NCS", "ncs"), ("GAIN_SH", "gain_sh"))]
    params += [f"-P{top}.{name}={value}" for name, value in (overrides or {}).items()]
    sources = [ROOT / "rtl/picoskew_track.sv", HERE / "track_cosim.v", *extra]
    argv = ["iverilog", "-g2012", "-Wno-timescale", "-I", str(folder), "-s", top, "-o", str(vvp), *params, *map(str, sources)]
    done = subprocess.run(argv, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        fail(f"iverilog failed: {done.stdout}{done.stderr}")
    return vvp


def cosim_lines(vvp, inputs, outputs):
    """d_cosim between bridges; every delay set explicitly (their defaults are 1 ns)."""
    dins = [f"d_{n}" for n in inputs]
    douts = [f"d_{n}" for n in outputs]
    return [
        f"aadc [{' '.join(inputs)}] [{' '.join(dins)}] adc1",
        f".model adc1 adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f"alogic [{' '.join(dins)}] [{' '.join(douts)}] logic1",
        f'.model logic1 d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay={BRIDGE_DELAY})',
    ]


BRIDGE_DELAY = 1e-12
RX_ESTIMATE = 200e-12    # rx's delay, about (rx bench): n0's phase against the pad, which nothing compares


def dac_lines(name, digital, analog, edge):
    return [
        f"a{name} [{' '.join(digital)}] [{' '.join(analog)}] {name}",
        f".model {name} dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise={edge:.4g} t_fall={edge:.4g})",
    ]


# ---- decks --------------------------------------------------------------------------------------

def common_lines(period, core_include, pad=True, reset_held=False):
    """Supplies, loads and reset; the pad clock and the samplers as kit flops only where rx runs."""
    lines = [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {core_include}",
        f".param tper={period}",
        # supplies: the analog rail through 1 ohm and 200 pF; the logic's rail and the sampler loads apart
        "vsup vdds 0 pwl(0 0 1n {vdd})",
        "rsup vdds vdd 1",
        "csup vdd 0 200p",
        "vlogic vddd 0 pwl(0 0 1n {vdd})",
        "vload vddl 0 pwl(0 0 1n {vdd})",
        # clk0 and clk90 loads: 16 sampler clock pins and 500 um of wire = two kit flops + 150 fF
        "xc0 clk0 0 cap_cmim w=10u l=10u",
        "xc9 clk90 0 cap_cmim w=10u l=10u",
        "vrst rsta 0 0" if reset_held else f"vrst rsta 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 0.1e-9} {{vdd}})",
    ]
    if pad:
        lines += ["xl0a l0a l0an clk0 vddl vddl vddl 0 sg13g2_dfrbp_1",
                  "xl0b l0b l0bn clk0 vddl vddl vddl 0 sg13g2_dfrbp_1",
                  "xl9a l9a l9an clk90 vddl vddl vddl 0 sg13g2_dfrbp_1",
                  "xl9b l9b l9bn clk90 vddl vddl vddl 0 sg13g2_dfrbp_1"]
    else:
        # the settling run measures no clk0 or clk90 edge: each sampler's clock pin as its Liberty
        # capacitance (typical corner)
        lines += [f"c{name} {node} 0 2.8f" for name, node in (("l0a", "clk0"), ("l0b", "clk0"), ("l9a", "clk90"), ("l9b", "clk90"))]
    if pad:
        # the forwarded clock: 80 ps edges through 50 ohm into 250 fF of pad and ESD capacitance
        lines += [f"vck cks 0 pulse(0 {{vdd}} {CLOCK_START} 80p 80p {{tper/2-80p}} {{tper}})",
                  "rck cks ck_in 50",
                  "cpad ck_in 0 250f"]
    return lines


def bits_sum(prefix, count, half):
    return " + ".join(f"{1 << k}*(v({prefix}{k}) gt {half})" for k in range(count))


def control_lines(folder, period, stop, half, vectors, steps=100, reltol=RELTOL, stop_when=None, newton=""):
    """Transient and the columns written: bit groups as numbers, so the file stays small; stop_when,
    a condition that ends the run before `stop`."""
    step = period / steps
    lets = [f"let {name} = {expr}" for name, expr in vectors.items() if expr]
    names = list(vectors)
    save = " ".join(name if vectors[name] else f"v({name})" for name in names)
    return [
        # reltol 2e-3 with xtrtol 7 (.spiceinit): three times faster than reltol 1e-3 alone on the
        # first loop; the start in lock's figures are compared at reltol 1e-4 by --reltol-compare
        f".option {' '.join(filter(None, (SOLVER.format(reltol=reltol), newton)))}",
        f".tran {step:.4g} {stop:.6g} uic",
        ".control",
        "set num_threads=1",
        *([f"stop when {stop_when}"] if stop_when else []),
        "run",
        "let isup = -i(vsup)",
        *lets,
        f"wrdata {folder / 'loop.txt'} {save} v(vdds) isup",
        ".endc",
        ".end",
    ], names + ["vdds", "isup"]


def transistor_deck(folder, name, period, vdd, vvp, start_word, cycles, core=None, reset_held=False, reltol=RELTOL):
    """The whole core with the logic; a behavioural core (design runs) starts from power-up, unset."""
    half = vdd / 2
    tdc = " ".join(f"tdc{k}" for k in range(8))
    w = " ".join(f"wd{k}" for k in range(20))
    lines = [f"* picoskew loop bench, {name}: dll_core on transistors, the tracking filter through d_cosim"]
    lines += common_lines(period, core or ROOT / "cells" / "dll_core.sp", reset_held=reset_held)
    lines.append(f"xdut ck_in clk0 clk90 ck_upd {tdc} {w} vdd vdd 0 dll_core")
    inputs = ["rsta", "ck_upd", *(f"tdc{k}" for k in range(7, -1, -1))]
    outputs = [*(f"e{k}" for k in range(3, -1, -1)), *(f"w{k}" for k in range(19, -1, -1))]
    lines += cosim_lines(vvp, inputs, outputs)
    lines += dac_lines("dac1", [f"d_w{k}" for k in range(19, -1, -1)], [f"w{k}" for k in range(19, -1, -1)], 50e-12)
    # a kit buffer between each bridge output and reg1, so the register sees a real edge
    lines += [f"xwb{k} wd{k} w{k} vddd 0 sg13g2_buf_1" for k in range(20)]
    if core is None:
        lines += ic_lines(start_word, vdd)
    stop = CLOCK_START + cycles * period
    vectors = {
        "ck_upd": "", "clk0": "", "clk90": "", "xdut.ckr": "",
        **{f"xdut.n{k}": "" for k in range(5)},
        "tdcb": bits_sum("tdc", 8, half),
        "word": bits_sum("w", 20, half),
        **{f"reg{k}": bits_sum(f"xdut.xseg{k}.r", 20, half) for k in range(1, 5)},
    }
    control, names = control_lines(folder, period, stop, half, vectors, STEPS_TRANSISTOR, reltol, newton=START_NEWTON)
    lines += control
    path = folder / "loop.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, names


def ic_lines(word, vdd):
    """Every retiming flop at the start word, and rx's bias at mid-supply, by .ic.

    A flop (cells/rflop.sch, cflop.sch) holds its state on m1 (master) and s1 (slave): r = m1 = not m2
    = not s1; a coarse bit's flop also on m2b and s2 (= m1) for rb. The enable flops and latches start
    low, and high only for the all-ones word of the O1 start.
    """
    lines = [f".ic v(xdut.xrx.a)={vdd / 2:.4g} v(xdut.xrx.b)={vdd / 2:.4g}"]
    bits = [(word >> b) & 1 for b in range(20)]
    for k in range(1, 5):
        lines += blocks.register_ic(f"xdut.xseg{k}", bits, vdd, enabled=word == (1 << 20) - 1)
    return lines


def settle_core(folder):
    """dll_core with rx and the line (drv0, four segments, the dummy segment input) taken out, so the
    fitted line model drives n0 to n4; taps, tapers, TDC, div8 and the load enables stay."""
    text = (ROOT / "cells" / "dll_core.sp").read_text()
    body = re.search(r"(?ms)^\.subckt dll_core .*?^\.ends dll_core", text)
    if not body:
        fail("cells/dll_core.sp has no subcircuit dll_core")
    lines = body.group(0).splitlines()[1:-1]
    names = {}
    kept = []
    dropped = set()
    drop = None
    for line in lines:
        if line.startswith("+"):
            if drop:
                continue
            kept.append(line)
            continue
        tokens = line.split()
        drop = bool(tokens) and tokens[0].lower() in ("xrx", "xdrv0", "xseg1", "xseg2", "xseg3", "xseg4", "xdum", "cw_dumo")
        if drop:
            dropped.add(tokens[0].lower())
            names[tokens[0].lower()] = tokens
            continue
        kept.append(line)
    if len(dropped) != 8:
        fail(f"cells/dll_core.sp: expected the line's eight instances, found {sorted(dropped)}")
    en1 = full_instance(lines, "xseg1")[1 + 3 + 20]
    nodes = [names["xdrv0"][2]] + [full_instance(lines, f"xseg{k}")[2] for k in range(1, 5)]
    rest = "\n".join(kept)
    if re.search(r"\bvdd_line\b", rest):
        fail("cells/dll_core.sp: something besides the line uses vdd_line; the settling core can't drop it")
    ports = "clk0 clk90 ck_upd " + " ".join(f"tdc{k}" for k in range(8)) + f" {en1} " + " ".join(nodes) + " vdd vss"
    path = folder / "settle_core.sp"
    path.write_text(f"* settle_core: dll_core less its line (written by the loop bench)\n.include {ROOT / 'cells' / 'tdc.sp'}\n"
                    f".subckt settle_core {ports}\n{rest}\n.ends settle_core\n")
    return path, en1, nodes


def full_instance(lines, name):
    tokens = []
    inside = False
    for line in lines:
        words = line.split()
        if words[:1] == [name]:
            inside = True
            tokens = words
        elif inside and line.startswith("+"):
            tokens += words[1:]
        elif inside:
            break
    if not tokens:
        fail(f"cells/dll_core.sp has no {name}")
    return tokens


def line_table_vh(folder, full, drv, start_word, edge, period, step=None):
    """The fitted line's delays for line_model.v. n0 rises where the pad's falling edge puts it in
    the transistor core (rx and drv0, RX_ESTIMATE and drv0's own delay), at the pad's period, and
    stays high for half a period plus drv0's fall less rise delay; the dac bridge's half ramp is
    taken off so that n0 crosses vdd/2 there. step = (cycles, new period): the period changes
    after that many n0 cycles (none when step_cycles is 0)."""
    first = CLOCK_START + period / 2 + RX_ESTIMATE + drv["rise"] - edge / 2
    high = period / 2 + drv["fall"] - drv["rise"]
    cycles, after = step or (0, period)
    lines = [f"localparam logic [19:0] START_WORD = 20'h{start_word:05x};", "initial begin",
             f"    period = {period * 1e12:.4f};", f"    first_rise = {first * 1e12:.4f};", f"    high_time = {high * 1e12:.4f};",
             f"    step_cycles = {int(cycles)};", f"    period_after = {after * 1e12:.4f};",
             f"    high_after = {(after / 2 + drv['fall'] - drv['rise']) * 1e12:.4f};"]
    for c in range(8):
        for f in range(64):
            lines.append(f"    rise[{c * 64 + f}] = {full['rise'][c][f]:.4f}; fall[{c * 64 + f}] = {full['fall'][c][f]:.4f};")
    lines.append("end")
    (folder / "line_table.vh").write_text("\n".join(lines) + "\n")


def settle_deck(folder, period, vdd, vvp, core, edge, updates, stop=None, watch=False):
    """watch: the logic is settle_watch, whose last output bit ends the run once the loop has held
    |e| <= 1 long enough; `updates` stays the limit."""
    path_core, en1, nodes = core
    half = vdd / 2
    tdc = " ".join(f"tdc{k}" for k in range(8))
    lines = ["* picoskew loop bench, settling run: fitted line; taps, tapers, TDC and div8 on transistors"]
    lines += common_lines(period, path_core, pad=False)
    lines.append(f"xdut clk0 clk90 ck_upd {tdc} en1 n0 n1 n2 n3 n4 vdd 0 settle_core")
    inputs = ["rsta", "ck_upd", *(f"tdc{k}" for k in range(7, -1, -1)), "en1"]
    outputs = [*(f"e{k}" for k in range(3, -1, -1)), *(f"w{k}" for k in range(19, -1, -1)), *(f"n{k}" for k in range(5))]
    outputs += ["settled"] if watch else []
    lines += cosim_lines(vvp, inputs, outputs)
    lines += dac_lines("dacw", [f"d_w{k}" for k in range(19, -1, -1)], [f"w{k}" for k in range(19, -1, -1)], 50e-12)
    lines += dac_lines("dacn", [f"d_n{k}" for k in range(5)], [f"n{k}" for k in range(5)], edge)
    if watch:
        lines += dac_lines("dacs", ["d_settled"], ["settled"], 50e-12) + ["rsettled settled 0 1meg"]
    stop = stop or CLOCK_START + (updates * 8 + 4) * period
    vectors = {"ck_upd": "", "clk0": "", "clk90": "", "xdut.ckr": "", **{f"n{k}": "" for k in range(5)},
               "tdcb": bits_sum("tdc", 8, half), "word": bits_sum("w", 20, half)}
    control, names = control_lines(folder, period, stop, half, vectors, STEPS_SETTLE,
                                   stop_when=f"v(settled) > {half:.4g}" if watch else None)
    lines += control
    path = folder / "loop.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, names


def write_spiceinit(folder):
    """The kit's compiled device models, loaded as its own .spiceinit does, one thread a run."""
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    # xtrtol: ngspice otherwise cuts trtol to 1 for the XSPICE bridges
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set xtrtol=7"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ---- runs ---------------------------------------------------------------------------------------

def start_run(folder, deck):
    write_spiceinit(folder)
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_run(folder, process):
    """ngspice's exit and log: time reversals are counted, any other error line fails the run."""
    code = process.wait()
    text = (folder / "ngspice.log").read_text(errors="replace")
    reversals = len(re.findall(r"time reversal", text, re.I))
    others = [l for l in text.splitlines() if re.match(r"(?i)^\s*error", l) and not re.search(r"time reversal", l, re.I)]
    if code != 0 or others:
        fail(f"ngspice failed in {folder.name} (exit {code}{'; ' + others[0] if others else ''}); see {folder / 'ngspice.log'}")
    return reversals


def readings(folder, names, period, vdd):
    """Updates after the reset: ck_upd edges, the TDC byte before each and the word after it."""
    cols = measure.read_wrdata(folder / "loop.txt", names)
    half = vdd / 2
    edges = measure.crossings(*cols["ck_upd"], half, True)
    if np.any((edges > RESET_RELEASE - 0.1e-9) & (edges < RESET_RELEASE + 0.2e-9)):
        raise measure.MeasureError("a ck_upd edge fell on the reset's release")
    edges = edges[edges > RESET_RELEASE + 0.2e-9]
    t_end = cols["ck_upd"][0][-1]
    edges = edges[edges < t_end - 0.2e-9]
    tdc = measure.code_samples(*cols["tdcb"], edges - 50e-12, 8)
    after = np.append(edges[1:] - 50e-12, t_end)
    words = measure.code_samples(*cols["word"], np.minimum(after, edges + 2 * period), 20)
    return cols, edges, tdc, words


def replay_check(folder, preset, tdc, words):
    rows = [(k, int(t), int(w)) for k, (t, w) in enumerate(zip(tdc, words))]
    names = {"PRESET_C": "c", "PRESET_F": "f", "PRESET_KF": "kf_code", "PRESET_NCS": "ncs", "GAIN_SH": "gain_sh"}
    params = {name: int(preset[key]) for name, key in names.items()}
    replay.write_record(folder / "record.txt", params, rows)
    differ = replay.replay(params, rows, folder / "replay")
    for index, recorded, replayed in differ:
        print(f"# {folder.name} update {index}: co-simulated word {recorded:05x}, replayed {replayed:05x}")
    return len(differ)


def settle_updates(offset, fit, gain_sh):
    """Updates of the settling run, by count: the preset edge, the updates that close `offset` fine
    codes at the smallest step a reading of 2 makes (2·g/K̂f) down to 1.5 t_TDC from lock, the loop
    delay, two for the overshoot, then LOCK_UPDATES to judge lock."""
    kf = fit["kf_code"] / 128
    step = 2 * 2.0 ** -gain_sh / kf
    left = max(0.0, offset - 1.5 / fit["k"])
    return 1 + math.ceil(left / step) + LOOP_DELAY + 2 + LOCK_UPDATES


def n0_edges(first, high, period, cycles, high_after, period_after, stop):
    """(rising, falling) times of line_model.v's n0: its period and high time change after
    `cycles` periods."""
    rises, falls = [], []
    t, k = first, 0
    while t < stop:
        rises.append(t)
        falls.append(t + (high if k < cycles else high_after))
        t += period if k < cycles else period_after
        k += 1
    return np.array(rises), np.array(falls)


def n0_source(rises, falls, edge, vdd):
    """A PWL source for n0 with the dac bridge's ramps: each starts one bridge delay after the
    logic's edge."""
    points = ["0 0"]
    for r, f in zip(rises, falls):
        for t, a, b in ((r, 0, vdd), (f, vdd, 0)):
            start = t + BRIDGE_DELAY
            points += [f"{start:.9e} {a:g}", f"{start + edge:.9e} {b:g}"]
    return "vn0 n0 0 pwl(" + " ".join(points) + ")"


def pwl_n0(deck, names, n0_line):
    """The settling deck with n0 from a PWL source and the logic's own n0 on a spare node
    (n0_cosim). A d_cosim output event that falls in an interval that ngspice then rejects is not
    sent again, since Icarus can't step back, and a lost n0 edge leaves the TDC and div8 without
    their clock (failure 51), so the analog n0 must not pass through the co-simulation."""
    text = deck.read_text()
    dac = "adacn [d_n0 d_n1 d_n2 d_n3 d_n4] [n0 n1 n2 n3 n4] dacn"
    save = " v(n0) v(n1)"
    if text.count(dac) != 1 or text.count(save) != 1:
        raise measure.MeasureError(f"{deck}: the settling deck's n0 bridge or its saved columns are not as expected")
    text = text.replace(dac, f"adacn [d_n0 d_n1 d_n2 d_n3 d_n4] [n0_cosim n1 n2 n3 n4] dacn\n{n0_line}")
    text = text.replace(save, " v(n0) v(n0_cosim) v(n1)")
    deck.write_text(text)
    return deck, names[:names.index("n0") + 1] + ["n0_cosim"] + names[names.index("n0") + 1:]


def settle(folder, fit, preset, period, vdd, line, edge):
    folder.mkdir(exist_ok=True)
    line_table_vh(folder, line["full"], line["drv"], word_of(preset["c"], preset["f"]), edge, period)
    vvp = compile_logic(folder, "settle_watch", preset, [HERE / "line_model.v", HERE / "settle_cosim.v", HERE / "settle_watch.v"],
                        {"RUN": LOCK_UPDATES})
    core = settle_core(folder)
    updates = settle_updates(SETTLE_OFFSET, fit, preset["gain_sh"])
    deck, names = settle_deck(folder, period, vdd, vvp, core, edge, updates, watch=True)
    # n0 as line_table_vh gives it to line_model.v, one bridge delay after the logic's edge
    drv = line["drv"]
    first = CLOCK_START + period / 2 + RX_ESTIMATE + drv["rise"] - edge / 2
    high = period / 2 + drv["fall"] - drv["rise"]
    rises, falls = n0_edges(first, high, period, 0, high, period, CLOCK_START + (updates * 8 + 4) * period)
    deck, names = pwl_n0(deck, names, n0_source(rises, falls, edge, vdd))
    reversals = finish_run(folder, start_run(folder, deck))
    cols, edges, tdc, words = readings(folder, names, period, vdd)
    e = np.array([bin(t).count("1") - 4 for t in tdc])
    joints = [measure.joint_code(w, preset["ncs"]) for w in words]
    if len(e) < LOCK_UPDATES + 1:
        raise measure.MeasureError(f"settling run: {len(e)} updates, {LOCK_UPDATES + 1} needed")
    limit = CLOCK_START + (updates * 8 + 4) * period
    print(f"# settling run: {'stopped by the lock flag' if cols['ck_upd'][0][-1] < limit - period else 'ran to its limit'}"
          f" at {cols['ck_upd'][0][-1] * 1e9:.1f} ns, {len(e)} of at most {updates} updates")
    locked = measure.lock_state(e[1:], joints[1:], LOCK_UPDATES)
    differ = replay_check(folder, preset, tdc, words)
    # Edges the co-simulation lost (failure 51) are counted, not failed: n0 comes from its PWL source,
    # and a lost n1 to n4 edge can only shift the word this run hands to the starts, which judge
    # their own readings.
    window = (CLOCK_START + 3 * period, cols["ck_upd"][0][-1])
    lost = {name: measure.missing_rises(measure.crossings(*cols[name], vdd / 2, True), period, window)
            for name in ("n1", "n2", "n3", "n4")}
    n0_lost = measure.missing_rises(measure.crossings(*cols["n0_cosim"], vdd / 2, True), period, window)
    print(f"# settling run: rising edges lost in the co-simulation n1..n4 {list(lost.values())}; the logic's own n0"
          f" (n0_cosim, not used) {n0_lost}")
    for k, (reading, w) in enumerate(zip(e, words)):
        c, f = code_of(w)
        print(f"# settle update {k:2d} at {edges[k] * 1e9:8.2f} ns: e = {int(reading):+d} -> C {c}, F {f}")
    return {"locked": locked, "word": words[-1], "reversals": reversals, "replay_differ": differ, "updates": len(e),
            "lost_edges": sum(lost.values()),
            "start_offset": abs(joints[-1] - measure.joint_code(word_of(preset["c"], preset["f"]), preset["ncs"]))}


def off_start(fit, full, period, t_tdc, zero, shift=0.0):
    """The off-lock start, which also hands over: F = 56 at the coarse code that leaves the line
    early by OFF_LOCK_TDC steps or more (nearest that), or, where none does (lock near C = 0),
    F = 7 with the line late by as much, which must hand down. Errors are counted from the zero-bin
    centre on the fitted table moved by shift (s), the chain run's mean offset from it."""
    error = {(c, f): (4 * full["rise"][c][f] * 1e-12 + shift - period - zero) / t_tdc for c in range(8) for f in (7, 56)}
    up = [(c, 56) for c in range(7) if error[(c, 56)] <= -OFF_LOCK_TDC]
    down = [(c, 7) for c in range(1, 8) if error[(c, 7)] >= OFF_LOCK_TDC]
    if up:
        start = max(up, key=lambda cf: error[cf])
    elif down:
        start = min(down, key=lambda cf: error[cf])
    else:
        raise measure.MeasureError(f"no coarse code leaves the line {OFF_LOCK_TDC} steps early at F = 56 or late at F = 7")
    return start, error[start], 1 if start[1] == 56 else -1


def transistor_start(folder, name, preset, start, period, vdd, cycles, reltol=RELTOL):
    folder.mkdir(exist_ok=True)
    p = dict(preset, c=start[0], f=start[1])
    vvp = compile_logic(folder, "track_cosim", p)
    deck, names = transistor_deck(folder, name, period, vdd, vvp, word_of(*start), cycles, reltol=reltol)
    return p, names, start_run(folder, deck)


def o1_start(folder, name, preset, ic_word, period, vdd):
    """[O1] Every retiming flop, enable flop and latch at ic_word, the logic held in reset, so it sends
    its reset word (C = 0, F = 0) throughout."""
    folder.mkdir(exist_ok=True)
    p = dict(preset, c=0, f=0)
    vvp = compile_logic(folder, "track_cosim", p)
    deck, names = transistor_deck(folder, name, period, vdd, vvp, ic_word, O1_CYCLES, reset_held=True)
    return p, names, start_run(folder, deck)


def o1_verdict(cols, period, vdd, reset_word, settled):
    """The registers against the reset word over the last two periods (samples that differ, of 8),
    and n1 to n4 from `settled` periods on: rising edges missing against n0's, and runts."""
    half = vdd / 2
    end = cols["reg1"][0][-1]
    at = np.array([end - 1.5 * period, end - 0.5 * period])
    wrong = sum(int(np.sum(measure.code_samples(*cols[f"reg{j}"], at, 20) != reset_word)) for j in range(1, 5))
    window = (CLOCK_START + settled * period, end)
    if window[1] - window[0] < 4 * period:
        raise measure.MeasureError("fewer than four periods in the judged window")
    missing = runts = 0
    for k in range(1, 5):
        rises = measure.crossings(*cols[f"xdut.n{k}"], half, True)
        falls = measure.crossings(*cols[f"xdut.n{k}"], half, False)
        missing += measure.missing_rises(rises, period, window)
        runts += measure.runts(rises, falls, period, window)
    return wrong, missing, runts


def judge_o1(folder, name, p, names, process, period, vdd):
    """The reset word in all four registers at the end, and n1 to n4 toggling every cycle."""
    reversals = finish_run(folder, process)
    cols = measure.read_wrdata(folder / "loop.txt", names)
    wrong, missing, runts = o1_verdict(cols, period, vdd, word_of(p["c"], p["f"]), O1_SETTLED)
    print(f"# {name}: register samples holding another word than the reset word {wrong} of 8,"
          f" n1..n4 rising edges missing {missing}, runts {runts}, from cycle {O1_SETTLED} on")
    return {f"{name}_registers_wrong": wrong, f"{name}_missing_edges": missing, f"{name}_runts": runts,
            f"{name}_cosim_reversals": reversals}


def judge_start(folder, name, p, names, process, period, vdd, t_tdc, zero, handover=0):
    """Count, sign, registers, runts and replay of one transistor start."""
    reversals = finish_run(folder, process)
    cols, edges, tdc, words = readings(folder, names, period, vdd)
    half = vdd / 2
    ckr = measure.crossings(*cols["xdut.ckr"], half, True)
    e = np.array([bin(t).count("1") - 4 for t in tdc])
    # every reading against its n4 - n0, the preset edge's too: the next edge applies it
    count = measure.count_check(e, edges, ckr, cols["xdut.n0"], cols["xdut.n4"], half, period, t_tdc, zero)
    words_in = []
    for k, edge in enumerate(edges):
        at = edge + 6.5 * period
        if at > cols["reg1"][0][-1]:
            break
        words_in.append([int(measure.code_samples(*cols[f"reg{j}"], np.array([at]), 20)[0]) for j in range(1, 5)])
    sign = measure.sign_check(e, words, words_in, p["ncs"], handover, LOOP_DELAY)
    if len(count) < 2 or sign["checked"] < 1:
        raise measure.MeasureError(f"{name}: {len(count)} readings and {sign['checked']} loads in the run; two and one are needed")
    # runts from the third cycle on: the line's first edges pass its power-up state
    window = (CLOCK_START + 3 * period, cols["clk90"][0][-1])
    runts = sum(measure.runts(measure.crossings(*cols[col], half, True), measure.crossings(*cols[col], half, False),
                              period, window) for col in ("xdut.n1", "xdut.n2", "xdut.n3", "xdut.n4", "clk90"))
    differ = replay_check(folder, p, tdc, words)
    figures = {f"{name}_readings": len(count), f"{name}_count_errors": sum(1 for c in count if not c["ok"]),
               f"{name}_sign_errors": sign["errors"], f"{name}_register_errors": sign["register_errors"],
               f"{name}_runts": runts, f"{name}_cosim_reversals": reversals, f"{name}_replay_differ": differ}
    for c in count:
        print(f"# {name} reading at {c['t'] * 1e9:8.2f} ns: e = {c['e']:+d}, n4 - n0 = {c['diff'] * 1e12:+8.1f} ps"
              f" ({(c['diff'] - zero) / t_tdc:+.2f} t_TDC from the zero-bin centre, count {c['expected']:+d})"
              f" {'ok' if c['ok'] else 'WRONG COUNT'}")
    for line in sign["log"]:
        print(f"# {name} {line}")
    passed = (figures[f"{name}_count_errors"] == 0 and sign["errors"] == 0
              and sign["register_errors"] == 0 and runts == 0 and differ == 0)
    return passed, figures, {"cols": cols, "edges": edges, "e": e, "words": words, "sign": sign, "count": count}


def judge_off(name, run, period, vdd, direction, p):
    """The off-lock start: its readings at the start word saturated, their corrections moved the word
    the right way by more than MOVE_CODES fine codes, the hand-over in the first correction's one
    load, and the clk90 glitch at that load."""
    e, words, sign, cols, edges = run["e"], run["words"], run["sign"], run["cols"], run["edges"]
    first = LOOP_DELAY          # the update that sets the word of the preset edge's reading
    if len(words) <= first or len(e) <= first:
        raise measure.MeasureError(f"{name}: no update that sets the first correction's word")
    stale, saturated, move = measure.saturated_move(e, words, sign["checked"], p["ncs"], direction, OFF_STALE)
    one_load = sign["coarse_loads"] == first
    half = vdd / 2
    t_set = edges[first]
    seen = [t for t in measure.changes(*cols["reg1"]) if t > t_set]
    if not seen:
        raise measure.MeasureError(f"{name}: reg1 never loaded the hand-over word")
    # reg1 loads on a falling edge of its clock node (n1, its output, or n0 through a tap where the
    # segment has a ckt port); its probe shows the word some time after that edge
    clock = "xdut.n0" if "ckt" in blocks.segment_ports() else "xdut.n1"
    clock_falls = measure.crossings(*cols[clock], half, False)
    before = clock_falls[(clock_falls > t_set) & (clock_falls < seen[0])]
    if before.size == 0:
        raise measure.MeasureError(f"{name}: no falling edge of {clock} between the update and reg1's new word")
    t_load = float(before[-1])
    r0, r9 = measure.crossings(*cols["clk0"], half, True), measure.crossings(*cols["clk90"], half, True)
    f0, f9 = measure.crossings(*cols["clk0"], half, False), measure.crossings(*cols["clk90"], half, False)
    rise = measure.handover_glitch(r0, r9, t_load, period)
    # the first falling edge after the load, and the one after the first rising edge
    fall = max(measure.handover_glitch(f0, f9, t_load, period),
               measure.handover_glitch(f0, f9, float(r9[r9 > t_load][0]), period))
    print(f"# {name}: g = 1/{1 << p['gain_sh']}, readings at the start word {stale}, their corrections moved the joint code {move:+d} fine codes,"
          f" hand-over at update {sign['coarse_loads']} (first correction at {first}), reg1 loaded it on {clock} falling"
          f" at {t_load * 1e9:.3f} ns; clk90 glitch {rise * 1e12:.1f} ps rising, {fall * 1e12:.1f} ps falling")
    figures = {f"{name}_saturated": int(saturated), f"{name}_move_codes": move,
               f"{name}_loads_to_next_coarse": sign["coarse_loads"], "handover_glitch_ps": max(rise, fall) * 1e12,
               "handover_glitch_rise_ps": rise * 1e12, "handover_glitch_fall_ps": fall * 1e12}
    return bool(saturated and move > MOVE_CODES and one_load), figures


def judge_hold(name, run, period, vdd):
    figures, verdict = measure.hold_figures(run["cols"], run["edges"], run["e"], period, vdd / 2, HOLD_UPDATES)
    lo, hi = verdict["window"]
    print(f"# {name} window {lo * 1e9:.2f} to {hi * 1e9:.2f} ns: readings {verdict['readings']},"
          f" register changes from its start {len(verdict['changes'])}{' IN LOCK' if verdict['ok'] else ' NOT IN LOCK'}")
    return verdict["ok"], figures


def behavioural_core(folder, cells):
    """A copy of dll_core (and the levels it includes) with the named cells' behavioural models."""
    text = ""
    for name in ("segment.sp", "tdc.sp", "dll_core.sp"):
        body = (ROOT / "cells" / name).read_text()
        text += "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include")) + "\n"
    for cell in cells:
        model = ROOT / "benches" / "behav" / f"{cell}_behav.sp"
        if not model.exists():
            fail(f"no behavioural model is kept for {cell}")
        text = re.sub(rf"(?m)^(x\S+ .*) {cell}\s*$", rf"\1 {cell}_behav", text)
        text = f".include {model}\n" + text
    path = folder / "dll_core_behav.sp"
    path.write_text(text)
    return path


def full_run(folder, preset, fit, period, vdd, updates, behav):
    """The whole core from SETTLE_OFFSET codes off the fitted lock code, on transistors or with the
    named cells behavioural: a design run whose figures are printed as full_... (behav_full_...)
    and sign nothing."""
    folder.mkdir(exist_ok=True)
    f_start = fit["f"] + SETTLE_OFFSET if fit["f"] + SETTLE_OFFSET <= 55 else fit["f"] - SETTLE_OFFSET
    p = dict(preset, c=fit["c"], f=f_start)
    vvp = compile_logic(folder, "track_cosim", p)
    core = behavioural_core(folder, behav) if behav else None
    deck, names = transistor_deck(folder, "full", period, vdd, vvp, word_of(p["c"], p["f"]), updates * 8 + 10, core)
    reversals = finish_run(folder, start_run(folder, deck))
    cols, edges, tdc, words = readings(folder, names, period, vdd)
    e = np.array([bin(t).count("1") - 4 for t in tdc])
    joints = [measure.joint_code(w, p["ncs"]) for w in words]
    for k, (reading, w) in enumerate(zip(e, words)):
        c, f = code_of(w)
        print(f"# full update {k:2d} at {edges[k] * 1e9:8.2f} ns: e = {int(reading):+d} -> C {c}, F {f}")
    figures = {"full_locked": measure.lock_state(e[1:], joints[1:], LOCK_UPDATES),
               "full_cosim_reversals": reversals, "full_replay_differ": replay_check(folder, p, tdc, words)}
    hold, _ = measure.hold_figures(cols, edges, e, period, vdd / 2, HOLD_UPDATES)
    for key, value in hold.items():
        figures["full_" + key.replace("hold_", "")] = value
    for name, value in figures.items():
        measure.finite(name, float(value))
        print(f"{name} = {float(value):.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--full", type=int, metavar="N", help="a whole-core run of N updates from off lock (design runs)")
    parser.add_argument("--behav", default="", help="with --full: cells run on their behavioural models (benches/behav/)")
    parser.add_argument("--o1", action="store_true", help="only the O1 starts, every flop at 1 and at 0 (design runs)")
    parser.add_argument("--reltol-compare", action="store_true",
                        help="the start in lock at the loop's reltol and at 1e-4 from the same word (design run)")
    parser.add_argument("--word", help="with --reltol-compare: C,F,t_TDC_ps,zero_ps,kf_code,ncs from a named loop run, in place of the block runs")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        fail("SIGNOFF_DIR is not set: the loop bench runs under signoff")
    fclk = float(os.environ["SIGNOFF_FCLK_MHZ"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / fclk

    if args.o1:
        o1 = {name: o1_start(folder / name, name, dict(O1_PRESET, gain_sh=GAIN_SH), word, period, vdd)
              for name, word in (("o1_ones", (1 << 20) - 1), ("o1_zeros", 0))}
        figures = {}
        for name, (p, names, process) in o1.items():
            figures.update(judge_o1(folder / name, name, p, names, process, period, vdd))
        for name, value in figures.items():
            print(f"{name} = {float(measure.finite(name, float(value))):.6g}")
        return

    if args.reltol_compare and args.word:
        c, f, t_tdc_ps, zero_ps, kf_code, ncs = (float(x) for x in args.word.split(","))
        figures = {"hold_start_c": c, "hold_start_f": f, "t_tdc_ps": t_tdc_ps, "tdc_zero_ps": zero_ps}
        preset = {"kf_code": int(kf_code), "ncs": int(ncs), "gain_sh": GAIN_SH}
        reltol_compare(folder, preset, (int(c), int(f)), period, vdd, t_tdc_ps * 1e-12, zero_ps * 1e-12, figures)
        return

    # block runs at this corner: the line at the ends of every coarse code, the TDC's step and zero bin
    stage = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        line_run = pool.submit(blocks.line_table, folder / "block_line", vdd, blocks.line_end_codes())
        tdc_run = pool.submit(blocks.tdc_step_sweep, folder / "block_tdc", vdd)
        grid, tdc = line_run.result(), tdc_run.result()
    stage = wall_note("line and TDC block runs", stage)
    t_tdc = tdc["t_tdc_ps"] * 1e-12
    zero = tdc["zero_ps"] * 1e-12
    full = blocks.full_table(grid)
    fit = blocks.derive(full, tdc["t_tdc_ps"], period * 1e12)
    edge = grid["slew_ps"] * 1e-12 / 0.8
    preset = {"kf_code": fit["kf_code"], "ncs": fit["ncs_code"], "gain_sh": GAIN_SH}
    print(f"# block runs: t_TDC {tdc['t_tdc_ps']:.2f} ps, delta_c {fit['delta_c_ps']:.2f} ps, delta_f {fit['delta_f_ps']:.3f} ps,"
          f" N_cs {fit['ncs']:.2f}, K {fit['k']:.3f}, lock code C {fit['c']}, F {fit['f']}")
    print(f"# TDC zero bin (reading 0): n4 - n0 from {tdc['zero_lo_ps']:.1f} to {tdc['zero_hi_ps']:.1f} ps"
          f" ({len(blocks.LOOP_TDC_SWEEP_PS)} delays from {blocks.LOOP_TDC_SWEEP_PS[0]} to {blocks.LOOP_TDC_SWEEP_PS[-1]} ps);"
          f" line block run at {len(blocks.line_end_codes())} codes")
    print(f"# solver: {SOLVER.format(reltol=RELTOL)}, xtrtol 7, trap at most {STEPS_TRANSISTOR} points a cycle and {START_NEWTON}"
          f" (starts) and {STEPS_SETTLE} (settling run); the chain run at the same options, 50 ps at most;"
          f" the line and TDC block runs at the configuration's options (reltol 1e-4), 50 ps at most")
    figures = {"t_tdc_ps": tdc["t_tdc_ps"], "k": fit["k"], "ncs": fit["ncs"], "fit_lock_c": fit["c"], "fit_lock_f": fit["f"],
               "fit_lock_in_tracking": fit["tracking"], "tdc_zero_ps": tdc["zero_ps"], "reltol": RELTOL}

    if args.full:
        full_run(folder / "full", preset, fit, period, vdd, args.full, [c for c in args.behav.split(",") if c])
        return

    # the chained segments at the codes around the fitted lock, beside the settling run from off lock
    n0_lag = blocks.RX_ESTIMATE + grid["drv_rise_ps"] * 1e-12
    codes = blocks.chain_codes(fit["c"], fit["f"], above=CHAIN_ABOVE)
    f_start = fit["f"] + SETTLE_OFFSET if fit["f"] + SETTLE_OFFSET <= 55 else fit["f"] - SETTLE_OFFSET
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        chain_run = pool.submit(blocks.chain_run, folder / "block_chain", vdd, period, codes, n0_lag, SOLVER.format(reltol=RELTOL))
        if not args.reltol_compare:
            settle_run = pool.submit(settle, folder / "settle", fit, dict(preset, c=fit["c"], f=f_start), period, vdd,
                                     {"full": full, "drv": {"rise": grid["drv_rise_ps"] * 1e-12, "fall": grid["drv_fall_ps"] * 1e-12}},
                                     edge)
        chain = chain_run.result()["codes"]
        s = None if args.reltol_compare else settle_run.result()
    stage = wall_note("chain and settling runs", stage)
    for code, row in sorted(chain.items()):
        fitted = 4 * full["rise"][code[0]][code[1]] - period * 1e12
        print(f"# chain C {code[0]} F {code[1]:2d}: n4 - n0 {row['diff_ps']:+7.1f} ps rising, {row['diff_fall_ps']:+7.1f} ps falling"
              f" (fitted line {fitted:+7.1f} ps); segments {', '.join(f'{d:.1f}' for d in row['seg_ps'])} ps")
    hold_code = blocks.nearest_zero(chain, tdc["zero_ps"])
    per_code = measure.chain_slope(chain)
    figures.update({"hold_start_c": hold_code[0], "hold_start_f": hold_code[1],
                    "hold_start_chain_error_tdc": (chain[hold_code]["diff_ps"] - tdc["zero_ps"]) / tdc["t_tdc_ps"],
                    "chain_ps_per_code": per_code * 1e12})

    if args.reltol_compare:
        reltol_compare(folder, preset, hold_code, period, vdd, t_tdc, zero, figures)
        return

    figures.update({"settle_locked": s["locked"], "settle_updates": s["updates"], "settle_start_offset_codes": s["start_offset"],
                    "settle_cosim_reversals": s["reversals"], "settle_replay_differ": s["replay_differ"],
                    "settle_lost_edges": s["lost_edges"]})

    # two transistor starts side by side: in lock, and off lock through a hand-over
    shift = float(np.mean([row["diff_ps"] - (4 * full["rise"][c][f] - period * 1e12) for (c, f), row in chain.items()])) * 1e-12
    off_code, off_error, direction = off_start(fit, full, period, t_tdc, zero, shift)
    figures["chain_less_fit_ps"] = shift * 1e12
    figures.update({"off_start_error_tdc": off_error, "handover_direction": direction})
    off = transistor_start(folder / "off", "off", dict(preset, gain_sh=OFF_GAIN_SH), off_code, period, vdd, OFF_CYCLES)
    hold = transistor_start(folder / HOLD_NAMES[0], HOLD_NAMES[0], preset, hold_code, period, vdd, HOLD_CYCLES)
    print(f"# {HOLD_NAMES[0]} start: C {hold_code[0]}, F {hold_code[1]}, {HOLD_CYCLES} cycles; off start: C {off_code[0]}, F {off_code[1]},"
          f" {off_error:+.2f} t_TDC from the zero-bin centre, {OFF_CYCLES} cycles, g = 1/{1 << OFF_GAIN_SH} (GAIN register)")
    passed = {}
    code = hold_code
    for index, name in enumerate(HOLD_NAMES):
        ok, fig, run = judge_start(folder / name, name, *hold, period, vdd, t_tdc, zero)
        held, held_fig = judge_hold(name, run, period, vdd)
        figures.update(fig)
        figures.update({f"{name}_start_c": code[0], f"{name}_start_f": code[1], f"{name}_in_lock": int(held)})
        figures.update({f"{name}_{key.replace('hold_', '')}": value for key, value in held_fig.items()})
        passed[name] = ok
        judged, judged_fig = name, held_fig
        if held or index == len(HOLD_NAMES) - 1:
            break
        # the rerun's word comes from this start's own readings; the registers settle at power-up,
        # and the logic moves them only after its preset edge
        moved = [t for j in range(1, 5) for t in measure.changes(*run["cols"][f"reg{j}"]) if t > run["edges"][0]]
        code, basis = measure.hold_correction(run["count"], min(moved, default=math.inf), code,
                                              code_of(run["words"][-1]), zero, per_code)
        print(f"# {name} not in lock: {HOLD_NAMES[index + 1]} from C {code[0]}, F {code[1]}, {CORRECTION[basis]}")
        hold = transistor_start(folder / HOLD_NAMES[index + 1], HOLD_NAMES[index + 1], preset, code, period, vdd, HOLD_CYCLES)
    figures["hold_in_lock"] = int(held)
    figures["hold_reruns"] = HOLD_NAMES.index(judged)
    figures.update(judged_fig)
    ok, fig, run = judge_start(folder / "off", "off", *off, period, vdd, t_tdc, zero, direction)
    figures.update(fig)
    moved_ok, fig = judge_off("off", run, period, vdd, direction, off[0])
    figures.update(fig)
    passed["off"] = ok and moved_ok
    stage = wall_note("transistor starts", stage)
    figures["cosim_reversals"] = s["reversals"] + sum(figures[f"{n}_cosim_reversals"] for n in passed)
    figures["locked"] = int(bool(s["locked"] and s["start_offset"] >= 4 and s["replay_differ"] == 0 and all(passed.values())
                                 and held))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["core_minutes"] = (used.ru_utime + used.ru_stime) / 60
    print(f"# static_error_ps, static_error_fall_ps, dj_pp_ps, power_mw and the hold_ segment delays come from the start in lock"
          f" {judged} over its window; handover_glitch_ps from the off-lock start (off)")
    for name, value in figures.items():
        measure.finite(name, float(value))
        print(f"{name} = {float(value):.6g}")


def reltol_compare(folder, preset, code, period, vdd, t_tdc, zero, figures):
    """A design run: the start in lock twice from the same word, at the loop's reltol and at 1e-4,
    side by side, and the difference of each figure."""
    tolerances = {"loose": RELTOL, "tight": 1e-4}
    running = {name: transistor_start(folder / f"hold_{name}", "hold", preset, code, period, vdd, HOLD_CYCLES, reltol)
               for name, reltol in tolerances.items()}
    results = {}
    for name, (p, names, process) in running.items():
        ok, fig, run = judge_start(folder / f"hold_{name}", "hold", p, names, process, period, vdd, t_tdc, zero)
        held, hold = judge_hold("hold", run, period, vdd)
        results[name] = {**fig, **hold, "in_lock": int(ok and held)}
    for key in results["loose"]:
        for name in tolerances:
            figures[f"{name}_{key}"] = results[name][key]
        if key.endswith("_ps") or key == "power_mw":
            figures[f"difference_{key}"] = results["loose"][key] - results["tight"][key]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["core_minutes"] = (used.ru_utime + used.ru_stime) / 60
    for name, value in figures.items():
        measure.finite(name, float(value))
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, blocks.BlockError, replay.ReplayError) as error:
        fail(str(error))
