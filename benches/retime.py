#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# retime.py  Retime bench: segment register windows at the corner
# ------------------------------------------------------------------------------------------------
"""One segment and its register, loaded as dll_core loads it.

A short line run gives the corner's delay table, the 400 and 600 MHz lock codes and the longest
codes that tracking reaches. Two walk runs (enable held high, every edge loads) cross the coarse
boundaries at the hand-over codes with the word taken from the bus. An enable run at 600 MHz loads
once in eight edges through dll_core's enable path, as reg1 does.
"""

import concurrent.futures
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "loop"))
import blocks  # noqa: E402
import measure  # noqa: E402
import retime_post as post  # noqa: E402

CLOCKS_MHZ = (600, 400)
T0 = 1e-9
WARMUP = 3            # walk periods on the first word; the power-up code leaves with the first load
WORD_LAG = 0.2        # the walk word moves this fraction of a period after n0 rises
LOGIC_LAG = 0.3e-9    # the logic's word and div8's state move this long after n0 rises
FRAME = 4             # dll_core loads once in 8 edges; 4 still shows no load between enabled edges
ENABLED_AT = 4        # reg1 loads as n0 falls in period FRAME j + 4
WORKERS = int(os.environ.get("RETIME_WORKERS", "3"))   # ngspice processes at once


def line_codes():
    """Every coarse row at both fine ends, and the slew code that the line run measures."""
    codes = [(c, 0) for c in range(blocks.NC)] + [(c, blocks.NF - 1) for c in reversed(range(blocks.NC))]
    return codes + [blocks.SLEW_CODE]


def word(code):
    return post.word_value(blocks.word_bits(*code))


# saved vectors and their names in the measurement: the register's outputs r and rb, its clock
COLUMNS = ["n0", "n1", "ck"] + post.SELECTS + post.WORD + post.WORD_B
VECTORS = (["v(n0)", "v(n1)", "v(xseg.xf.ck)"] + [f"v(xseg.xc.{s})" for s in post.SELECTS]
           + [f"v(xseg.r{b})" for b in range(len(post.WORD))] + [f"v(xseg.rb{b})" for b in range(len(post.WORD_B))])


# ================================================================================================
# Decks
# ================================================================================================

def word_sources(prefix, node, words, times):
    """Twenty pwl sources, each bit of words[n] from times[n], through 200 ohm onto node{b}."""
    return blocks.word_sources([[(w >> b) & 1 for b in range(20)] for w in words], times, prefix, node)


def segment_lines(en, period, t1b_loaded=True):
    """drv0, the segment, and the nodes' loads; as seg1 in dll_core, the segment is clocked by n0's
    first tap, which also drives the clk0 taper (10 fF here)."""
    d = " ".join(f"d{b}" for b in range(20))
    return [
        "* pad clock, falling first so n0 rises one drv delay after each period's start",
        f"vck cks 0 pulse({{vdd}} 0 {T0} 80p 80p {{tper/2-80p}} {{tper}})",
        "rck cks ck_in 50",
        "xdrv0 ck_in n0 vdd_drv 0 drv",
        f"xseg n0 n1 t0a {d} {en} eno vdd_line 0 segment",
    ] + blocks.line_supply(period, 1, 1 / period) + blocks.node_loads("n1", unloaded=() if t1b_loaded else ("t1b",))


def finish(lines, folder, name, vectors):
    lines += blocks.STEP_LINES
    lines += [".control", "set num_threads=1", "run",
              f"wrdata {folder / (name + '.txt')} {' '.join(vectors)}", ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def walk_deck(folder, name, period, schedule):
    """Every edge loads schedule[p] at period p's load edge (n0 falling); the bus moves a fifth of a
    period after n0 rises."""
    stop = T0 + (len(schedule) + 1.5) * period
    times = [0.0] + [T0 + (p + WORD_LAG) * period for p in range(1, len(schedule))]
    lines = blocks.header_lines(f"* picoskew retime walk: drv0, one segment loading every edge, {name}")
    lines += [f".param tper={period} stop={stop}"]
    lines += segment_lines("vdd", period)
    lines += word_sources("u", "d", schedule, times)
    return finish(lines, folder, name, VECTORS)


def enable_deck(folder, name, period, words, vdd):
    """reg1: loads once a frame, its enable taken on n1 falling by dll_core's flop and again on n0
    falling by the segment's own. As there, the word moves as the decode's one-period pulse ends (c = 3,
    the word at c: 3 -> 4), so it leads reg1's load edge by about one and a half periods."""
    stop = T0 + (FRAME * (len(words) - 1) + ENABLED_AT + 3.5) * period
    times = [0.0] + [T0 + (FRAME * j + ENABLED_AT - 1) * period + LOGIC_LAG for j in range(1, len(words))]
    lines = blocks.header_lines(f"* picoskew retime enable: drv0, one segment loading on en1, {name}")
    d = blocks.fine_dot()
    lines += [f".param tper={period} stop={stop}"]
    lines += segment_lines("ena", period, t1b_loaded=False)
    lines += [
        "* load enable: a decode pulse one period in eight, taken on n1 falling as in dll_core",
        f"vc3 c3 0 pulse(0 {{vdd}} {T0 + 2 * period + LOGIC_LAG} 80p 80p {{tper-80p}} {{{FRAME}*tper}})",
        "* the enable starts low, so the power-up word stays until the first enabled edge: a reset",
        "* pulse on dll_core's flop and an .ic on the segment's own",
        "vrst rstb 0 pwl(0 0 0.5n 0 0.6n {vdd})",
        "xena ena enab t1b c3 rstb vdd 0 sg13g2_dfrbp_1",
        f".ic v(xseg.xf.xre{d}m1)=0 v(xseg.xf.xre{d}m2)={vdd} v(xseg.xf.xre{d}s1)={vdd} v(xseg.xf.en)=0",
    ]
    lines += word_sources("u", "d", words, times)
    return finish(lines, folder, name, VECTORS + ["v(xseg.xf.en)", "v(xseg.xf.enb)"])


# ================================================================================================
# Runs
# ================================================================================================

def line_table(folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    codes = line_codes()
    # one period a code: the plan needs the rising delays, and a falling edge here may take part of
    # the next code's fine load (at most the step between them)
    seconds = blocks.run_ngspice(folder, blocks.line_deck(folder, codes, hold=1))
    grid, _ = blocks.line_measure(folder / "line.txt", vdd, codes, hold=1)
    return blocks.full_table(grid), seconds


def plans(full):
    """Lock, longest and walk of each clock.

    At 600 MHz the walk takes every hand-over up to the longest code. At 400 MHz it keeps to the
    codes from the lock code up: the hand-overs below it are visited at faster clocks, where
    their window is about the 600 MHz one or wider.
    """
    out = {}
    for mhz in CLOCKS_MHZ:
        period_ps = 1e6 / mhz
        # t_TDC only scales the loop gain, which this bench does not use
        fit = blocks.derive(full, 1.0, period_ps)
        lock, ncs = (fit["c"], fit["f"]), fit["ncs_code"]
        shortest = None if mhz == max(CLOCKS_MHZ) else post.delay(full, lock)
        loads, far = post.walk(full, lock, ncs, shortest)
        _, why = post.longest(full, lock, ncs)
        out[mhz] = {"lock": lock, "ncs": ncs, "longest": far, "why": why, "loads": loads}
    return out


def walk_run(root, mhz, plan):
    """Deck and check of one walk: three periods on the first word, then one load a period."""
    period = 1.0 / (mhz * 1e6)
    codes = [code for code, _ in plan["loads"]]
    schedule = [word(codes[0])] * WARMUP + [word(c) for c in codes[1:]]
    name = f"walk{mhz}"
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = walk_deck(folder, name, period, schedule)
    first = WARMUP - 1
    return deck, (name, folder / f"{name}.txt", COLUMNS, period, schedule[first:], first, None, None)


def enable_run(root, mhz, plan, full, vdd):
    """Deck and check of reg1: a tracking step at the lock code and the hand-over at its row."""
    period = 1.0 / (mhz * 1e6)
    lock = plan["lock"]
    hand = {label: (label, a, b) for label, a, b in post.hand_overs(plan["ncs"])}
    events = [("lock", lock, post.tracking_step(lock)),
              hand[f"up{lock[0]}"] if lock[0] < blocks.NC - 1 else hand[f"down{blocks.NC - 2}"]]
    plan["enable_loads"] = post.sequence(full, events)
    words = [word(code) for code, _ in plan["enable_loads"]]
    folder = root / "enable"
    folder.mkdir(parents=True, exist_ok=True)
    deck = enable_deck(folder, "enable", period, words, vdd)

    # the power-up word stays until the first enabled edge
    enabled = {FRAME * j + ENABLED_AT for j in range(len(words))}
    first, last = 1, FRAME * (len(words) - 1) + ENABLED_AT + 2
    expected, held = [], None
    for p in range(first, last):
        if p in enabled:
            held = words[(p - ENABLED_AT) // FRAME]
        expected.append(held)
    return deck, ("enable", folder / "enable.txt", COLUMNS + ["en", "enb"], period, expected, first,
                  enabled, ENABLED_AT + 1)


def run_one(deck):
    return deck.stem, blocks.run_ngspice(deck.parent, deck)


def measure_runs(checks, vdd):
    results = {}
    for name, path, columns, period, expected, first, enabled, pulses_from in checks:
        cols = measure.read_wrdata(path, columns)
        results[name] = post.judge(cols, vdd, period, expected, first, enabled, pulses_from, clock_node="n0")
        if enabled:
            results[name].update(post.enable_timing(cols, vdd, period, enabled))
    return results


def report(chosen, results, run_s):
    figures, notes = {}, []
    for mhz in CLOCKS_MHZ:
        plan = chosen[mhz]
        figures[f"lock{mhz}_c"], figures[f"lock{mhz}_f"] = plan["lock"]
        figures[f"longest{mhz}_c"], figures[f"longest{mhz}_f"] = plan["longest"]
        figures[f"ncs{mhz}"] = plan["ncs"]
        figures[f"margin{mhz}_ps"] = results[f"walk{mhz}"]["margin_ps"]
        notes.append(f"{mhz} MHz: lock C {plan['lock'][0]} F {plan['lock'][1]}, longest C {plan['longest'][0]} "
                     f"F {plan['longest'][1]} ({plan['why']}), loads "
                     + ", ".join(f"{label} C {c} F {f}" for (c, f), label in plan["loads"]))
    figures["margin_enable_ps"] = results["enable"]["margin_ps"]
    notes.append("enable, 600 MHz: loads " + ", ".join(
        f"{label} C {c} F {f}" for (c, f), label in chosen[max(CLOCKS_MHZ)]["enable_loads"]))
    for name, pick in (("margin_ps", min), ("margin_mid_ps", min), ("settle_ps", max), ("clock_to_q_ps", max),
                       ("clock_ps", max), ("select_ps", max), ("path_ps", max)):
        values = [r[name] for r in results.values() if r[name] is not None]
        figures[name] = pick(values) if values else None
    figures["pulse_shortfall_ps"] = max(r["pulse_shortfall_ps"] for r in results.values())
    for name in ("runts", "cycles_wrong", "loads_missed", "loads_spurious", "loads_judged"):
        figures[name] = sum(r[name] for r in results.values())
    for name in ("en_setup_ps", "en_hold_ps", "en_clear_ps"):
        figures[name] = results["enable"][name]
    labels = {label for mhz in CLOCKS_MHZ for _, label in chosen[mhz]["loads"]}
    figures["handovers_judged"] = len(labels & {label for label, _, _ in post.hand_overs(0)})
    figures["core_minutes"] = sum(run_s.values()) / 60

    notes.append(f"line: {run_s['line'] / 60:.2f} core-minutes")
    for name, result in results.items():
        notes.append(f"{name}: {run_s[name] / 60:.2f} core-minutes, runts {result['runts']}, cycles wrong "
                     f"{result['cycles_wrong']}, loads missed {result['loads_missed']}, spurious "
                     f"{result['loads_spurious']}, pulse short of T/2 by {result['pulse_shortfall_ps']:.1f} ps")
        for event in result["events"]:
            notes.append(f"{name}:   load at {event['load_ns']:.3f} ns, {event['from']} to {event['to']}: "
                         f"window {event['margin_ps']:.1f} ps, last to settle {event['node']}")
    for name, result in results.items():
        if result["margin_ps"] is None:
            notes.append(f"{name}: every planned change was missed, so no window was judged")
    for line in notes:
        print(f"# {line}")
    # a window that no load reached prints no figure, so a row on it can't pass
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    root = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        full, line_s = line_table(root / "line", vdd)
        chosen = plans(full)
        runs = [walk_run(root, mhz, chosen[mhz]) for mhz in CLOCKS_MHZ]
        runs.append(enable_run(root, max(CLOCKS_MHZ), chosen[max(CLOCKS_MHZ)], full, vdd))
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            run_s = dict(pool.map(run_one, [deck for deck, _ in runs]))
        run_s["line"] = line_s
        results = measure_runs([check for _, check in runs], vdd)
    except (blocks.BlockError, measure.MeasureError, post.RetimeError, OSError, KeyError, ValueError) as error:
        print(f"retime bench failed: {error}", file=sys.stderr)
        return 1
    report(chosen, results, run_s)
    return 0


if __name__ == "__main__":
    sys.exit(main())
