# ------------------------------------------------------------------------------------------------
# agree.py  Agree bench: model against transistors on a clock step
# ------------------------------------------------------------------------------------------------

import concurrent.futures
import pathlib
import resource
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import blocks   # noqa: E402
import loop     # noqa: E402
import measure  # noqa: E402
from model.line import Line  # noqa: E402
from model.loop import run as model_run  # noqa: E402
from model.sequencer import Sequencer  # noqa: E402
from model.tdc import Tdc  # noqa: E402

FROM_MHZ, TO_MHZ = 500, 550
MODEL_LOCK_UPDATES = 64    # model at 500 MHz from the fitted code to its own lock word
BEFORE_UPDATES = 2         # settling run: updates at 500 MHz before the step
SETTLE_BAND = 1            # settled: the joint code within this many fine codes of its final value
SETTLE_TAIL = 6            # the final value: median of the joint code over the window's last updates
AFTER_MARGIN = 6           # settling run: updates after the step beyond the model's settling and tail
STEP_CYCLES = 32           # the whole core at the step: two corrections loaded and held
# a word change must move n4 - n0 as the fitted line has it, within this fraction of the fitted
# move and this many TDC steps
MOVE_TOL = 0.35
MOVE_TOL_TDC = 0.15


class AgreeError(Exception):
    """The agree bench can't give its figures, or the line moved otherwise than its fit."""


# ================================================================================================
# Settling time, defined once for model and transistors
# ================================================================================================

def settling_updates(joints, step, band=SETTLE_BAND, tail=SETTLE_TAIL):
    """Updates from the step (index `step` is the first update after it) until the joint code
    enters and stays within band codes of its final value, the median of its last `tail` updates.
    The run must hold the tail after that point, or the code did not settle within it."""
    joints = np.asarray(joints, float)
    if step < 0 or joints.size < step + tail or not np.all(np.isfinite(joints)):
        raise AgreeError(f"{joints.size} updates with the step at {step}: {tail} after it at least")
    final = float(np.median(joints[-tail:]))
    outside = np.flatnonzero(np.abs(joints[step:] - final) > band)
    settled = step + (int(outside[-1]) + 1 if outside.size else 0)
    if joints.size - settled < tail:
        raise AgreeError(f"the joint code did not settle within the run: last outside the band at update {settled - 1}")
    return settled - step


def settling_pair(model_joints, model_step, transistor_joints, transistor_step):
    """(model, transistor) settling updates, each over the same number of updates after its step:
    the model's run is cut to the settling run's length, so both final values come from the same
    updates after the step."""
    after = len(transistor_joints) - transistor_step
    if len(model_joints) - model_step < after:
        raise AgreeError(f"the model ran {len(model_joints) - model_step} updates after the step, the settling run {after}")
    return (settling_updates(model_joints[:model_step + after], model_step),
            settling_updates(transistor_joints, transistor_step))


def settling_error_pct(model_updates, transistor_updates):
    if transistor_updates <= 0:
        raise AgreeError(f"the transistor side settled in {transistor_updates} updates")
    return 100 * abs(model_updates - transistor_updates) / transistor_updates


# ================================================================================================
# Model side
# ================================================================================================

def model_step(line, tdc, code, kf_code, ncs, gain_sh):
    """The model's lock word at FROM_MHZ from code, then the step: (word before it, joint codes
    after each update of the step run, the index of the first update that reads the line at the
    new period)."""
    t_from, t_to = 1e6 / FROM_MHZ, 1e6 / TO_MHZ
    sequencer, _ = model_run(line, tdc, t_from, MODEL_LOCK_UPDATES, Sequencer.tracking(*code, kf_code, ncs, gain_sh))
    start = sequencer.word
    updates = BEFORE_UPDATES + MODEL_LOCK_UPDATES
    _, history = model_run(line, tdc, t_from, updates, Sequencer.tracking(*start, kf_code, ncs, gain_sh),
                           period_at=lambda n: t_from if n <= BEFORE_UPDATES else t_to)
    return start, [u.c * ncs + u.f for u in history], BEFORE_UPDATES


# ================================================================================================
# Transistor side
# ================================================================================================

def step_deck(folder, t_from, vdd, vvp, core, edge, stop, n0_line):
    """The loop bench's settling deck with n0 from a PWL source (loop.pwl_n0)."""
    deck, names = loop.settle_deck(folder, t_from, vdd, vvp, core, edge, 0, stop)
    try:
        return loop.pwl_n0(deck, names, n0_line)
    except measure.MeasureError as err:
        raise AgreeError(str(err)) from err


n0_edges = loop.n0_edges
n0_source = loop.n0_source


def missing_edges(cols, names, period, window, half):
    """Rising edges missing (gaps of more than 1.5 periods) on each named node inside the window."""
    return {name: measure.missing_rises(measure.crossings(*cols[name], half, True), period, window) for name in names}


def first_reading_after(n0, ckr, updates, t_from, t_to):
    """The first update whose reading measured a period of the second clock. n0 must step once
    from t_from to t_to. A reading was sampled at the third ckr edge before its update, which the
    n0 edge closing the measured period made."""
    periods = np.diff(n0)
    short = np.flatnonzero(np.abs(periods - t_to) < 2e-12)
    if (periods.size < 2 or short.size == 0 or abs(periods[0] - t_from) >= 2e-12
            or np.any(np.abs(periods[short[0]:] - t_to) >= 2e-12)):
        raise AgreeError("the settling run's n0 did not step once from the first clock to the second")
    t_new = n0[short[0] + 1]
    sampled = np.array([ckr[ckr < t][-3] if np.sum(ckr < t) >= 3 else -1.0 for t in updates])
    if not np.any(sampled > t_new):
        raise AgreeError("no update of the settling run read the line after the step")
    return int(np.argmax(sampled > t_new))


def settle_step(folder, preset, fit, line, edge, vdd, after):
    """The settling run through the step: fitted line, TDC and div8 on transistors, the logic
    co-simulated; BEFORE_UPDATES at FROM_MHZ, then `after` updates at TO_MHZ."""
    folder.mkdir(exist_ok=True)
    t_from, t_to = 1e-6 / FROM_MHZ, 1e-6 / TO_MHZ
    # the step on an n0 cycle a few periods after the last update before it
    step_cycles = BEFORE_UPDATES * 8 + 4
    loop.line_table_vh(folder, line["full"], line["drv"], loop.word_of(preset["c"], preset["f"]), edge, t_from,
                       (step_cycles, t_to))
    vvp = loop.compile_logic(folder, "settle_cosim", preset, [loop.HERE / "line_model.v", loop.HERE / "settle_cosim.v"])
    core = loop.settle_core(folder)
    stop = loop.CLOCK_START + step_cycles * t_from + (after * 8 + 4) * t_to
    # the same n0 as line_table_vh gives line_model.v
    drv = line["drv"]
    first = loop.CLOCK_START + t_from / 2 + loop.RX_ESTIMATE + drv["rise"] - edge / 2
    rises, falls = n0_edges(first, t_from / 2 + drv["fall"] - drv["rise"], t_from, step_cycles,
                            t_to / 2 + drv["fall"] - drv["rise"], t_to, stop)
    deck, names = step_deck(folder, t_from, vdd, vvp, core, edge, stop, n0_source(rises, falls, edge, vdd))
    reversals = loop.finish_run(folder, loop.start_run(folder, deck))
    cols, edges, tdc, words = loop.readings(folder, names, t_to, vdd)
    e = np.array([bin(t).count("1") - 4 for t in tdc])
    joints = [int(measure.joint_code(w, preset["ncs"])) for w in words]
    differ = loop.replay_check(folder, preset, tdc, words)
    n0 = measure.crossings(*cols["n0"], vdd / 2, True)
    # n1 to n4 come through the co-simulation: a lost edge there would be a reading of no line
    window = (n0[1], n0[-1])
    missing = missing_edges(cols, ["n1", "n2", "n3", "n4"], t_from, window, vdd / 2)
    lost = missing_edges(cols, ["n0_cosim"], t_from, window, vdd / 2)["n0_cosim"]
    print(f"# settle_step: rising edges missing n1..n4 {list(missing.values())}; the logic's own n0 (n0_cosim, not"
          f" used) {lost}; time reversals {reversals}")
    first_after = first_reading_after(n0, measure.crossings(*cols["xdut.ckr"], vdd / 2, True), edges, t_from, t_to)
    for k, (reading, w) in enumerate(zip(e, words)):
        c, f = measure.code_of(w)
        print(f"# settle_step update {k:2d} at {edges[k] * 1e9:8.2f} ns: e = {int(reading):+d} -> C {c}, F {f}"
              f"{'  (first after the step)' if k == first_after else ''}")
    # n2 and n3 drive only tap loads in the settling core; n1 makes clk90 and n4 is read by the TDC
    if missing["n1"] or missing["n4"]:
        raise AgreeError(f"the settling run lost line edges in the co-simulation: {missing}")
    return {"joints": joints, "step": first_after, "words": words, "reversals": reversals, "replay_differ": differ,
            "word_before": words[first_after - 1], "n0_cosim_missing": lost, "missing": missing}


def line_moves(cols, half, period, ncs, rise_of):
    """n4 - n0 (rising, as the TDC sees it) for each word that all four registers hold, unchanged,
    from an n0 edge until that edge leaves n4, then its change at each word change against the
    fitted line's 4·(D(new) - D(old)). rise_of(c, f): one segment's fitted rising delay (s)."""
    n0 = measure.crossings(*cols["xdut.n0"], half, True)
    n4 = measure.crossings(*cols["xdut.n4"], half, True)
    changes = np.concatenate([measure.changes(*cols[f"reg{j}"]) for j in range(1, 5)])
    held = {}
    order = []
    for t0 in n0[2:-1]:
        k = int(np.argmin(np.abs(n4 - (t0 + period))))
        later = n0[n0 > t0 + period / 2]
        if later.size == 0 or abs(n4[k] - later[0]) > period / 2 or n4[k] <= t0:
            continue
        # no register may move while the edge passes the four segments
        if np.any((changes >= t0 - period / 8) & (changes <= n4[k] + period / 8)):
            continue
        at = np.array([(t0 + n4[k]) / 2])
        words = {int(measure.code_samples(*cols[f"reg{j}"], at, 20)[0]) for j in range(1, 5)}
        if len(words) != 1:
            continue
        word = words.pop()
        held.setdefault(word, []).append(n4[k] - later[0])
        if not order or order[-1] != word:
            order.append(word)
    moves = []
    for old, new in zip(order, order[1:]):
        measured = float(np.mean(held[new]) - np.mean(held[old]))
        fitted = 4 * (rise_of(*measure.code_of(new)) - rise_of(*measure.code_of(old)))
        moves.append({"old": old, "new": new, "measured": measured, "fitted": fitted})
    return moves


def move_ok(move, t_tdc):
    return abs(move["measured"] - move["fitted"]) <= MOVE_TOL * abs(move["fitted"]) + MOVE_TOL_TDC * t_tdc


# ================================================================================================
# Bench
# ================================================================================================

def run(folder, vdd, corner):
    """Block runs, the model and the settling run through the step, then the whole core at the
    step; returns the figures, or raises AgreeError where the line moved otherwise than its fit."""
    started = time.time()
    # the TDC over the loop bench's shorter zero-bin sweep: t_TDC as over the whole sweep, the
    # zero-bin centre within 0.1 ps at tt, ss and ff (loop solver tolerance note, section 6)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        line_run = pool.submit(blocks.line_table, folder / "block_line", vdd)
        tdc_run = pool.submit(blocks.tdc_step_sweep, folder / "block_tdc", vdd)
        grid, tdc_block = line_run.result(), tdc_run.result()
    t_tdc = tdc_block["t_tdc_ps"] * 1e-12
    zero = tdc_block["zero_ps"] * 1e-12
    full = blocks.full_table(grid)
    t_from, t_to = 1e-6 / FROM_MHZ, 1e-6 / TO_MHZ
    fit = blocks.derive(full, tdc_block["t_tdc_ps"], t_from * 1e12)
    preset = {"kf_code": fit["kf_code"], "ncs": fit["ncs_code"], "gain_sh": loop.GAIN_SH}
    edge = grid["slew_ps"] * 1e-12 / 0.8
    print(f"# block runs: t_TDC {tdc_block['t_tdc_ps']:.2f} ps, zero bin {tdc_block['zero_ps']:+.1f} ps, K {fit['k']:.3f},"
          f" N_cs {fit['ncs']:.2f}, lock at {FROM_MHZ} MHz C {fit['c']}, F {fit['f']}")

    # model
    line = Line.from_table(folder / "block_line" / blocks.TABLE_NAME)
    tdc = Tdc(tdc_block["spacings_ps"])
    start, model_joints, model_index = model_step(line, tdc, (fit["c"], fit["f"]), preset["kf_code"], preset["ncs"], preset["gain_sh"])
    model_alone = settling_updates(model_joints, model_index)
    print(f"# model: lock word at {FROM_MHZ} MHz C {start[0]}, F {start[1]}; joint code through the step {model_joints}")

    # The whole core at the step starts from the model's lock word with the clock at TO_MHZ, beside
    # the settling run from the same word, so the two ngspice runs share the wall time.
    p, names, process = loop.transistor_start(folder / "step", "step", preset, start, t_to, vdd, STEP_CYCLES)
    try:
        after = model_alone + SETTLE_TAIL + AFTER_MARGIN
        settle = settle_step(folder / "settle_step", dict(preset, c=start[0], f=start[1]), fit,
                             {"full": full, "drv": {"rise": grid["drv_rise_ps"] * 1e-12, "fall": grid["drv_fall_ps"] * 1e-12}},
                             edge, vdd, after)
    except BaseException:
        process.kill()
        process.wait()
        raise
    ok, figures, result = loop.judge_start(folder / "step", "step", p, names, process, t_to, vdd, t_tdc, zero)
    moves = line_moves(result["cols"], vdd / 2, t_to, preset["ncs"], lambda c, f: full["rise"][c][f] * 1e-12)
    for m in moves:
        (c0, f0), (c1, f1) = measure.code_of(m["old"]), measure.code_of(m["new"])
        print(f"# step word C {c0} F {f0} -> C {c1} F {f1}: n4 - n0 moved {m['measured'] * 1e12:+.1f} ps,"
              f" fitted line {m['fitted'] * 1e12:+.1f} ps {'ok' if move_ok(m, t_tdc) else 'OTHERWISE THAN THE FIT'}")

    held = settle["word_before"] == loop.word_of(*start)
    print(f"# settle_step: joint code {settle['joints']}, the step read first at update {settle['step']};"
          f" the word before it {'is' if held else 'is not'} the model's lock word")
    model_updates, transistor_updates = settling_pair(model_joints, model_index, settle["joints"], settle["step"])
    print(f"# settling time (updates from the first reading after the step until the joint code stays within"
          f" {SETTLE_BAND} code of the median of the window's last {SETTLE_TAIL}): model {model_updates},"
          f" settling run {transistor_updates}")
    wrong = sum(1 for m in moves if not move_ok(m, t_tdc))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update({
        "t_tdc_ps": tdc_block["t_tdc_ps"], "tdc_zero_ps": tdc_block["zero_ps"],
        "settle_model_updates": model_updates, "settle_transistor_updates": transistor_updates,
        "settle_step_cosim_reversals": settle["reversals"], "settle_step_replay_differ": settle["replay_differ"],
        "settle_step_updates_after": len(settle["joints"]) - settle["step"], "settle_step_held_start": int(held),
        "settle_step_lost_edges_n2_n3": settle["missing"]["n2"] + settle["missing"]["n3"],
        "step_line_moves": len(moves), "step_line_moves_otherwise": wrong,
        "settling_error_pct": settling_error_pct(model_updates, transistor_updates),
        "core_minutes": (used.ru_utime + used.ru_stime) / 60,
        "wall_minutes": (time.time() - started) / 60,
    })
    print(f"# settling_error_pct: model (model/, fitted to this run's block runs) against the settling run settle_step"
          f" (fitted line, TDC and div8 on transistors), {FROM_MHZ} -> {TO_MHZ} MHz at {corner}; the count, sign and"
          f" line moves from the whole core at the step (step)")
    failures = []
    if not ok:
        failures.append("the whole core at the step read a wrong count or moved a word the wrong way")
    if len(moves) < 2:
        failures.append(f"the whole core at the step held {len(moves)} word changes; two are needed")
    if wrong:
        failures.append(f"{wrong} word changes moved the line otherwise than its fit")
    if settle["replay_differ"]:
        failures.append("the settling run's words differ from their replay")
    return figures, failures
