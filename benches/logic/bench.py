# ------------------------------------------------------------------------------------------------
# bench.py  picoskew_ctrl against the loop model, update for update
# ------------------------------------------------------------------------------------------------

import json
import os
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import track  # noqa: E402
from model.line import Line  # noqa: E402
from model.tdc import Tdc, read_spacings  # noqa: E402
from model.sequencer import TRACK, Sequencer  # noqa: E402

SEQUENCER = Sequencer
PCLK_PS = 10_000
WINDOW_PS = 1024 * PCLK_PS
LOCK_LIMIT = 400          # updates from rst_n to lock
PERIOD_TOLERANCE = 0.05   # in lock the line lies within 1 +- 0.05 periods
KF_TOLERANCE = 0.15
SETTLE_LIMIT = 30         # updates after a frequency step
CDC_UPDATES = 8           # updates for a flag to reach the pclk outputs
MISMATCH_LINES = 4
CTRL, OVERRIDE = 0x00, 0x20
MODE_TRACK, MODE_HOLD, MODE_BYPASS, MODE_OVERRIDE = 0, 1, 2, 3
CAUSE_MODE = 7
RELEASE_LIMIT = 6         # updates from a release of hold to |e| <= 1
HOLD_BEFORE_STOP = 3      # updates the hold pin is high before ck_upd stops, the least allowed


# ================================================================================================
# Harness: clocks, reset, one update
# ================================================================================================

def decode(word):
    """(C, F) of a pre-decoded word."""
    therm = bin(word >> 5 & 0x7FFF).count("1")
    return word & 7, (word >> 3 & 1) + 2 * (word >> 4 & 1) + 4 * therm


class Harness:
    def __init__(self, dut, line, tdc, fclk_mhz):
        self.dut = dut
        self.line, self.tdc = line, tdc
        self.seq = dut.u_seq
        self.set_clock(fclk_mhz)
        self.history = []
        self.mismatches = []
        self.model = None
        self.summary = ""

    def set_clock(self, fclk_mhz):
        self.fclk_mhz = fclk_mhz
        self.period_ps = 1e6 / fclk_mhz
        upd = round(8 * self.period_ps)
        self.high_ps, self.low_ps = upd // 2, upd - upd // 2

    async def write(self, address, data):
        """One APB write on pclk."""
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 1, 0
        dut.paddr.value, dut.pwdata.value = address, data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        dut.psel.value, dut.pwrite.value, dut.penable.value = 0, 0, 0

    def write_soon(self, address, data):
        """The write runs beside the updates."""
        cocotb.start_soon(self.write(address, data))

    def reading(self, word):
        c, f = decode(word)
        return self.tdc.byte(self.line.rise(c, f), self.line.fall(c, f), self.line.n0_high_ps(self.period_ps),
                             self.period_ps)

    async def reset(self):
        dut = self.dut
        dut.ck_upd.value = 0
        dut.rst_n.value = 0
        dut.presetn.value = 0
        dut.hold.value = 0
        await Timer(50_000, "ps")
        dut.presetn.value = 1
        await Timer(20_000, "ps")
        dut.rst_n.value = 1
        await Timer(1_000, "ps")
        self.model = SEQUENCER()
        self.history = []
        self.mismatches = []
        self.byte = self.reading(int(dut.word.value))
        dut.tdc.value = self.byte

    async def stop(self, ps):
        """ck_upd held low for this long."""
        await Timer(round(ps), "ps")

    async def update(self, byte=None):
        """One ck_upd edge; the RTL and the model are compared after it. byte replaces the reading."""
        dut, seq, model = self.dut, self.seq, self.model
        if byte is not None:
            # set apart from the edge, so the reading never races it
            self.byte = byte
            dut.tdc.value = byte
            await Timer(1, "ps")
        restart = int(seq.restart.value)
        restart_cause = int(seq.restart_cause.value)
        cfg = int(dut.cfg_u.value)
        freeze, park = int(dut.freeze.value), int(dut.park.value)
        park_code = (int(dut.park_c.value), int(dut.park_f.value))
        hold = int(dut.hold_u.value)
        model.gain_sh = 2 | cfg >> 10 & 1
        model.lock_count = (cfg >> 5 & 31) or 32
        model.loss_count = (cfg & 31) or 32
        reading = self.byte

        dut.ck_upd.value = 1
        await Timer(self.high_ps, "ps")

        if freeze or park:
            held_update(model, reading, restart, restart_cause, park, park_code)
        else:
            model.update(reading, bool(restart), restart_cause)
        rtl = {"word": int(dut.word.value), "state": int(seq.state.value),
               "locked": int(seq.locked.value), "failed": int(seq.failed.value),
               "cause": int(seq.cause.value), "kf": int(seq.kf.value),
               "ncs": int(seq.ncs.value), "ncs_derived": int(seq.ncs_derived.value),
               "gain_kf": int(seq.gain_kf.value)}
        mine = {"word": track.word(*model.word), "state": model.state, "locked": int(model.locked),
                "failed": int(model.failed), "cause": model.cause, "kf": model.kf_code, "ncs": model.ncs,
                "ncs_derived": int(model.ncs_derived), "gain_kf": model.gain_kf}
        n = len(self.history) + 1
        differ = [key for key in rtl if rtl[key] != mine[key]]
        if differ:
            self.mismatches.append(f"update {n}: " + ", ".join(f"{key} RTL {rtl[key]} model {mine[key]}" for key in differ))
        record = {"n": n, "e": track.error_of(reading), "restart": restart, "fclk": self.fclk_mhz,
                  "freeze": freeze, "park": park, "hold": hold,
                  "lock_out": int(dut.locked.value), "cal_fail": int(dut.cal_fail.value),
                  "losses": int(dut.u_regs.losses.value), **rtl}
        self.history.append(record)

        self.byte = self.reading(rtl["word"])
        dut.tdc.value = self.byte
        dut.ck_upd.value = 0
        await Timer(self.low_ps, "ps")
        return record

    async def run(self, updates, until=None):
        for _ in range(updates):
            record = await self.update()
            if until and until(record):
                return record
        return None

    def line_periods(self, word):
        c, f = decode(word)
        return self.line.rise(c, f) / self.period_ps

    def kf_error(self, record):
        c, f = decode(record["word"])
        return record["kf"] / 128 / (self.line.fine_slope(c, f) / self.tdc.step_ps) - 1


def held_update(model, reading, restart, cause, park, code):
    """One edge of hold, bypass or override around the model: the reading is registered and nothing
    else moves but a restart; bypass and override keep step 1 with the word at their code."""
    model.reading = track.error_of(reading)
    model.updates += 1
    if restart or park:
        model.enter_reset(cause if restart else CAUSE_MODE)
        model.c, model.acc = (code[0], track.acc_of(code[1])) if park else (0, 0)


# ================================================================================================
# Case checks
# ================================================================================================

async def lock_at_one_period(h, notes, limit=LOCK_LIMIT, check_kf=True):
    """Runs to lock; notes what is wrong with it. The record at lock, or None."""
    record = await h.run(limit, until=lambda r: r["locked"] or r["failed"])
    if record is None or not record["locked"]:
        last = h.history[-1]
        notes.append(f"no lock within {limit} updates (step state {last['state']}, cause {last['cause']})")
        return None
    periods = h.line_periods(record["word"])
    c, f = decode(record["word"])
    text = f"locked at update {record['n']}: C {c} F {f}, line {periods:.3f} T, K^f {record['kf']}/128"
    if check_kf:
        text += f" ({100 * h.kf_error(record):+.1f} %)"
    h.summary = text + f", N^cs {record['ncs']}{' derived' if record['ncs_derived'] else ''}"
    if abs(periods - 1) > PERIOD_TOLERANCE:
        notes.append(f"locked with the line at {periods:.3f} periods")
    if check_kf and abs(h.kf_error(record)) > KF_TOLERANCE:
        notes.append(f"K^f error {100 * h.kf_error(record):+.1f} % beyond 15 %")
    return record


async def lock_output_follows(h, notes):
    await h.run(CDC_UPDATES)
    last = h.history[-1]
    if not (last["lock_out"] == 1 and last["cal_fail"] == 0):
        notes.append(f"locked output {last['lock_out']}, cal_fail {last['cal_fail']} after lock")


# ================================================================================================
# Cases
# ================================================================================================

async def case_lock(h, notes, fclk):
    """Cold start: lock at one period, then the locked output."""
    h.set_clock(fclk)
    await h.reset()
    if await lock_at_one_period(h, notes):
        await lock_output_follows(h, notes)


async def case_step(h, notes, f_from, f_to, step_after=800, after=1400):
    """Locked at f_from past its first judged window, then the clock steps to f_to."""
    h.set_clock(f_from)
    await h.reset()
    if not await lock_at_one_period(h, notes):
        return
    await h.run(step_after - len(h.history))
    losses = h.history[-1]["losses"]
    h.set_clock(f_to)
    start = len(h.history)
    await h.run(after)
    after_step = h.history[start:]
    if any(r["state"] != TRACK or not r["locked"] for r in after_step) or h.history[-1]["losses"] != losses:
        first = next(r for r in after_step if r["state"] != TRACK or not r["locked"] or r["losses"] != losses)
        notes.append(f"lock lost or restarted at update {first['n'] - start} after the step")
    unsettled = [i for i, r in enumerate(after_step, 1) if abs(r["e"]) > 1]
    settled = unsettled[-1] + 1 if unsettled else 1
    h.summary = f"settled {settled} updates after the step to {f_to} MHz"
    if settled > SETTLE_LIMIT:
        notes.append(f"|e| <= 1 held only from update {settled} after the step")
    if h.history[-1]["lock_out"] != 1 or h.history[-1]["cal_fail"] != 0:
        notes.append(f"locked output {h.history[-1]['lock_out']}, cal_fail {h.history[-1]['cal_fail']} at the end")


def restart_and_relock(h, notes, start, losses):
    """After update start: one restart at step 1 by loss of lock, then lock at one period; or, with
    no loss at all, lock kept at one period."""
    after = h.history[start:]
    restarts = [r for r in after if r["state"] == 0 and h.history[r["n"] - 2]["state"] != 0]
    last = h.history[-1]
    if not restarts:
        periods = h.line_periods(last["word"])
        h.summary = f"tracked without a loss, line {periods:.3f} T at the end"
        if not all(r["locked"] for r in after) or abs(periods - 1) > PERIOD_TOLERANCE:
            notes.append(f"no restart, and lock not kept at one period ({periods:.3f} T)")
    else:
        if len(restarts) != 1 or restarts[0]["cause"] != 1 or last["losses"] == losses:
            notes.append(f"{len(restarts)} restarts at step 1 (causes {[r['cause'] for r in restarts]}), "
                         f"COUNTS.losses {'changed' if last['losses'] != losses else 'unchanged'}: one loss wanted")
        relock = next((r for r in after if r["n"] > restarts[0]["n"] and r["locked"]), None)
        if relock is None:
            notes.append("no new lock after the restart")
        else:
            periods = h.line_periods(relock["word"])
            h.summary = (f"restart at step 1 {restarts[0]['n'] - start} updates after the event, lock again "
                         f"{relock['n'] - restarts[0]['n']} updates later at {periods:.3f} T")
            if abs(periods - 1) > PERIOD_TOLERANCE:
                notes.append(f"locked again with the line at {periods:.3f} periods")
    if last["lock_out"] != 1:
        notes.append("locked output low at the end")


async def case_big_step(h, notes, f_from=600, f_to=400, after=700):
    """Locked at 600 MHz, the clock falls to 400 MHz before any window is judged. The line ends at
    one period: tracked, or through a loss of lock and step 1."""
    h.set_clock(f_from)
    await h.reset()
    if not await lock_at_one_period(h, notes):
        return
    await h.run(16)
    losses = h.history[-1]["losses"]
    h.set_clock(f_to)
    start = len(h.history)
    await h.run(after)
    restart_and_relock(h, notes, start, losses)


async def case_loss(h, notes, fclk=500, after=400):
    """Locked, then loss_run readings of -4 (tdc = 0x00), as from a reference edge lost to the TDC:
    loss of lock, a restart at step 1 and a new lock at one period."""
    h.set_clock(fclk)
    await h.reset()
    if not await lock_at_one_period(h, notes):
        return
    await h.run(16)
    losses = h.history[-1]["losses"]
    start = len(h.history)
    for _ in range(16):
        await h.update(0x00)
    await h.run(after)
    restart_and_relock(h, notes, start, losses)
    if not any(r["state"] == 0 for r in h.history[start:]):
        notes.append("no loss of lock")


async def case_loss_before_lock(h, notes, fclk=500, after=400):
    """Step 4 entered, then loss_run readings of -4 before lock: a restart at step 1 with cause 1,
    no loss counted, and a lock at one period."""
    h.set_clock(fclk)
    await h.reset()
    record = await h.run(LOCK_LIMIT, until=lambda r: r["state"] == TRACK or r["failed"])
    if record is None or record["state"] != TRACK or record["locked"]:
        notes.append("step 4 not entered unlocked")
        return
    losses = record["losses"]
    start = len(h.history)
    for _ in range(16):
        await h.update(0x00)
    await h.run(after)
    after_loss = h.history[start:]
    restarts = [r for r in after_loss if r["state"] == 0 and h.history[r["n"] - 2]["state"] != 0]
    relock = next((r for r in after_loss if r["locked"]), None)
    if len(restarts) != 1 or restarts[0]["cause"] != 1:
        notes.append(f"{len(restarts)} restarts at step 1 (causes {[r['cause'] for r in restarts]}): one with cause 1 wanted")
    if h.history[-1]["losses"] != losses:
        notes.append("COUNTS.losses changed by a loss before lock")
    if relock is None or abs(h.line_periods(relock["word"]) - 1) > PERIOD_TOLERANCE:
        notes.append("no lock at one period after the restart")
    elif restarts:
        h.summary = (f"restart at step 1 {restarts[0]['n'] - start} updates after the readings began, lock "
                     f"{relock['n'] - restarts[0]['n']} updates later at {h.line_periods(relock['word']):.3f} T")


async def case_clock(h, notes, f_upd_mhz, expect_fail, windows=2.2):
    """ck_upd at f_upd_mhz (0: stopped) for about two windows of the clock watch."""
    if f_upd_mhz == 0:
        h.set_clock(500)
        await h.reset()
        await h.stop(windows * WINDOW_PS)
        cal_fail = int(h.dut.cal_fail.value)
        stopped = int(h.dut.u_clkwatch.clk_stopped.value)
        h.summary = f"cal_fail {cal_fail}, clk_stopped {stopped}, word {int(h.dut.word.value)}"
        if not (cal_fail and stopped):
            notes.append(f"no ck_upd edge: cal_fail {cal_fail}, clk_stopped {stopped}")
        return
    h.set_clock(8 * f_upd_mhz)
    await h.reset()
    await h.run(round(windows * WINDOW_PS / (h.high_ps + h.low_ps)))
    ever = any(r["cal_fail"] for r in h.history)
    last = h.history[-1]
    h.summary = f"cal_fail {last['cal_fail']}, locked output {last['lock_out']}, step state {last['state']}, cause {last['cause']}"
    if expect_fail and not (ever and last["cal_fail"] and not last["lock_out"]):
        notes.append(f"cal_fail {last['cal_fail']} (ever {int(ever)}), locked output {last['lock_out']}: cal_fail wanted")
    if not expect_fail and (ever or not last["lock_out"]):
        notes.append(f"cal_fail {int(ever)}, locked output {last['lock_out']}: lock without cal_fail wanted")


async def case_stop_in_window(h, notes, fclk=500, stop_us=2.0):
    """Locked, ck_upd stops inside the second window and starts again inside it."""
    h.set_clock(fclk)
    await h.reset()
    if not await lock_at_one_period(h, notes):
        return
    update_ps = h.high_ps + h.low_ps
    await h.run(round(1.5 * WINDOW_PS / update_ps) - len(h.history))
    await h.stop(stop_us * 1e6)
    during = int(h.dut.locked.value)
    after = round(1.3 * WINDOW_PS / update_ps)
    await h.run(after)
    tail = h.history[-after:]
    low_after = next((i for i, r in enumerate(tail, 1) if r["lock_out"]), None)
    h.summary = f"locked output {during} while stopped, high again {low_after} updates after the return"
    if during:
        notes.append("locked output stayed high with ck_upd stopped")
    if any(r["cal_fail"] for r in h.history):
        notes.append("cal_fail set by a stop inside one window")
    if any(r["restart"] for r in h.history) or not all(r["locked"] for r in tail):
        notes.append("the sequencer restarted or lost lock")
    if not tail[-1]["lock_out"]:
        notes.append("locked output still low a window after the return")


async def case_short_line(h, notes, fclk=400):
    """The corner's line scaled so its longest code is 0.8 T: it reaches one period nowhere, so cal_fail."""
    scale = 0.8 * 1e6 / fclk / (4 * float(h.line.segment_rise.max()))
    short = Line(h.line.segment_rise * scale, h.line.segment_fall * scale, h.line.duty)
    short.drv_skew_ps = h.line.drv_skew_ps
    h.line = short
    h.set_clock(fclk)
    await h.reset()
    record = await h.run(LOCK_LIMIT, until=lambda r: r["failed"] or r["locked"])
    if record is None or not record["failed"]:
        notes.append("no failed calibration")
        return
    await h.run(CDC_UPDATES)
    last = h.history[-1]
    h.summary = f"failed at update {record['n']} with cause {record['cause']}, cal_fail {last['cal_fail']}"
    if not last["cal_fail"] or last["lock_out"]:
        notes.append(f"cal_fail {last['cal_fail']}, locked output {last['lock_out']} after the failure")


def relock_after(h, notes, start, cause=None):
    """After update start: step 1 visited (with this cause), then lock with the line at one period,
    kept to the end."""
    after = h.history[start:]
    entry = next((r for r in after if r["state"] == 0 and not r["park"] and (cause is None or r["cause"] == cause)), None)
    if entry is None:
        notes.append(f"step 1 not visited{'' if cause is None else f' with cause {cause}'}")
        return None
    relock = next((r for r in after if r["n"] > entry["n"] and r["locked"]), None)
    if relock is None:
        notes.append("no lock after step 1")
        return None
    periods, end = h.line_periods(relock["word"]), h.line_periods(h.history[-1]["word"])
    h.summary = (f"step 1 {entry['n'] - start} updates after the change (cause {entry['cause']}), lock "
                 f"{relock['n'] - entry['n']} updates later at {periods:.3f} T, {end:.3f} T at the end")
    if abs(periods - 1) > PERIOD_TOLERANCE or abs(end - 1) > PERIOD_TOLERANCE:
        notes.append(f"line at {periods:.3f} T at lock and {end:.3f} T at the end")
    if not h.history[-1]["locked"]:
        notes.append("lock not kept to the end")
    return relock


def updates_in(h, windows):
    return round(windows * WINDOW_PS / (h.high_ps + h.low_ps))


async def case_hold_new_clock(h, notes, f_from=400, f_to=600):
    """Locked past a judged window, hold by CTRL.mode, the clock moves to f_to in hold and hold is
    released after the next judged windows: step 1 (cause 4), then lock at one period."""
    h.set_clock(f_from)
    await h.reset()
    if not await lock_at_one_period(h, notes):
        return
    await h.run(updates_in(h, 2.2))
    h.write_soon(CTRL, MODE_HOLD << 4)
    await h.run(CDC_UPDATES)
    start = len(h.history)
    h.set_clock(f_to)
    await h.run(updates_in(h, 2.5))
    h.write_soon(CTRL, MODE_TRACK << 4)
    await h.run(LOCK_LIMIT)
    frozen = [r for r in h.history[start:] if r["freeze"] and r["state"] == TRACK]
    if not frozen or any(r["word"] != frozen[0]["word"] for r in frozen):
        notes.append("hold never reached the sequencer, or the word moved in it")
    relock_after(h, notes, start, cause=4)


async def case_parked(h, notes, mode, fclk=400):
    """Locked, then bypass or override at the lock code with C + 4 (past 7 where the lock code is
    long), then track again: the word and the locked output in the mode, then step 1 and lock at one
    period."""
    h.set_clock(fclk)
    await h.reset()
    record = await lock_at_one_period(h, notes)
    if not record:
        return
    c, f = decode(record["word"])
    want = (min(c + 4, 7), f) if mode == MODE_OVERRIDE else (0, 0)
    if mode == MODE_OVERRIDE:
        h.write_soon(OVERRIDE, (c + 4) | f << 8)
        await h.run(CDC_UPDATES)
    h.write_soon(CTRL, mode << 4)
    await h.run(2 * CDC_UPDATES)
    last = h.history[-1]
    if decode(last["word"]) != want or last["lock_out"] or last["cause"] != CAUSE_MODE:
        notes.append(f"in the mode: C, F {decode(last['word'])} (wanted {want}), locked output "
                     f"{last['lock_out']}, cause {last['cause']}")
    start = len(h.history)
    h.write_soon(CTRL, MODE_TRACK << 4)
    await h.run(LOCK_LIMIT)
    relock_after(h, notes, start)
    h.summary = f"C {want[0]} F {want[1]} in the mode; {h.summary}"


async def case_idle_in_hold(h, notes, f_to, expect_fail=False, fclk=500, park_us=50.0):
    """Locked past a judged window, the hold pin high, the clock parked, then back at f_to with the
    pin low at once. At fclk: the word kept bit for bit, cal_fail 0, |e| <= 1 soon after the release;
    15 % away: step 1 and lock at one period; outside CLKWIN: cal_fail."""
    h.set_clock(fclk)
    await h.reset()
    if not await lock_at_one_period(h, notes):
        return
    await h.run(updates_in(h, 2.2))
    h.dut.hold.value = 1
    await h.run(HOLD_BEFORE_STOP)
    held = h.history[-1]["word"]
    start = len(h.history)
    await h.stop(park_us * 1e6)
    h.set_clock(f_to)
    h.dut.hold.value = 0
    await h.run(updates_in(h, 3.0))
    after = h.history[start:]
    ever_fail = any(r["cal_fail"] for r in after)
    if f_to == fclk:
        release = next((i for i, r in enumerate(after) if not r["hold"]), None)
        if release is None:
            notes.append("the release was never honoured")
            return
        frozen = after[:release + 4]
        unsettled = [i for i, r in enumerate(after[release:], 1) if abs(r["e"]) > 1]
        settled = unsettled[-1] + 1 if unsettled else 1
        h.summary = (f"release honoured {release} updates after the return, |e| <= 1 from update {settled} "
                     f"after it, cal_fail {int(ever_fail)}")
        if any(r["word"] != held or r["state"] != TRACK for r in frozen):
            notes.append("the word or the step moved in hold")
        if ever_fail or any(r["restart"] for r in after):
            notes.append(f"cal_fail {int(ever_fail)}, restarts {sum(r['restart'] for r in after)} after the park")
        if settled > RELEASE_LIMIT:
            notes.append(f"|e| <= 1 held only from update {settled} after the release")
        if release < updates_in(h, 1.0) - CDC_UPDATES:
            notes.append(f"release honoured {release} updates after the return, before a window was judged")
    elif expect_fail:
        last = h.history[-1]
        h.summary = f"cal_fail {last['cal_fail']}, cause {last['cause']}, locked output {last['lock_out']}"
        if not last["cal_fail"] or last["lock_out"]:
            notes.append(f"cal_fail {last['cal_fail']}, locked output {last['lock_out']}: cal_fail wanted")
    else:
        await h.run(LOCK_LIMIT)
        relock_after(h, notes, start, cause=4)


async def case_stop_in_window_hold(h, notes, fclk=500, stop_us=2.0):
    """Locked past a judged window, the hold pin high, ck_upd stops inside a window for stop_us and
    the pin falls at the return: the word kept, no cal_fail, no restart, lock output high again."""
    h.set_clock(fclk)
    await h.reset()
    if not await lock_at_one_period(h, notes):
        return
    await h.run(updates_in(h, 1.5) - len(h.history))
    h.dut.hold.value = 1
    await h.run(HOLD_BEFORE_STOP)
    held = h.history[-1]["word"]
    start = len(h.history)
    await h.stop(stop_us * 1e6)
    h.dut.hold.value = 0
    await h.run(updates_in(h, 2.5))
    after = h.history[start:]
    release = next((i for i, r in enumerate(after) if not r["hold"]), None)
    h.summary = f"release honoured {release} updates after the return, locked output {after[-1]['lock_out']} at the end"
    if release is None or any(r["word"] != held for r in after[:release + 4]):
        notes.append("the word moved in hold, or the release was never honoured")
    elif release < updates_in(h, 1.0) - CDC_UPDATES:
        notes.append(f"release honoured {release} updates after the return, before a window was judged")
    if any(r["cal_fail"] or r["restart"] for r in h.history) or not all(r["locked"] for r in after):
        notes.append("cal_fail, a restart or a loss of lock")
    if not after[-1]["lock_out"]:
        notes.append("locked output low at the end")


async def case_short_end_handover(h, notes, fclk=600, ramp=500, after=100):
    """The corner's line scaled to one period at fclk at C 0 and half its first coarse step in F, and
    its TDC chain by as much, so K^f stays the corner's: lock at the short end with N^cs derived. The clock then falls over ramp updates until C 0, F 60 is one
    period, and the first upward hand-over must measure N^cs: within a zero bin and a code of the
    line's own step there, with lock kept. The fall ends before the clock watch judges its second
    window."""
    first_step = next((k for k in range(64) if h.line.rise(0, k) >= h.line.rise(1, 0)), 63)
    scale = 1e6 / fclk / h.line.rise(0, first_step // 2)
    longer = Line(h.line.segment_rise * scale, h.line.segment_fall * scale, h.line.duty)
    longer.drv_skew_ps = h.line.drv_skew_ps
    h.line = longer
    # an unscaled chain put K^f above 0.99 at ff (cause 9)
    h.tdc = Tdc(h.tdc.spacings * scale)
    h.set_clock(fclk)
    await h.reset()
    record = await lock_at_one_period(h, notes)
    if record is None:
        return
    c, f = decode(record["word"])
    derived = record["ncs"]
    if c != 0 or not record["ncs_derived"]:
        notes.append(f"locked at C {c}, F {f} with N^cs {derived}{' derived' if record['ncs_derived'] else ''}: "
                     "the short end with a derived N^cs wanted")
        return

    # slow fall of the clock
    first, last = h.period_ps, longer.rise(0, 60)
    start = len(h.history)
    for n in range(1, ramp + after + 1):
        h.set_clock(1e6 / (first + (last - first) * min(n, ramp) / ramp))
        await h.update()
    moved = h.history[start:]

    # the hand-over and the measurement
    hand = next((i for i, r in enumerate(moved) if decode(r["word"])[0] != 0), None)
    if hand is None or decode(moved[hand]["word"])[0] != 1:
        notes.append("no hand-over from C 0 to C 1 in the fall")
        return
    measured = next((i for i, r in enumerate(moved) if not r["ncs_derived"]), None)
    if measured is None or measured <= hand:
        notes.append(f"N^cs {'never measured' if measured is None else 'measured before the hand-over'}")
        return
    mark = decode(moved[hand]["word"])[1] + derived
    delay = longer.rise(0, mark)
    above = next(k for k in range(64) if longer.rise(1, k) >= delay or k == 63)
    below = max(above - 1, 0)
    slope = longer.rise(1, above) - longer.rise(1, below) or 1.0
    step = mark - (below + (delay - longer.rise(1, below)) / slope)
    ncs = moved[measured]["ncs"]
    bin_codes = h.tdc.step_ps / slope
    h.summary = (f"N^cs {derived} derived at lock (C 0, F {f}); hand-over to C 1 at update {hand + 1} of the fall, "
                 f"N^cs {ncs} measured {measured - hand} updates later against a step of {step:.1f} codes")
    if abs(ncs - step) > bin_codes + 1:
        notes.append(f"N^cs {ncs} against a step of {step:.1f} codes, beyond a zero bin ({bin_codes:.1f} codes) and one")
    if any(r["state"] != TRACK or not r["locked"] for r in moved) or moved[-1]["ncs_derived"]:
        notes.append("lock lost, a restart, or N^cs derived again in the fall")


async def case_activity(h, notes, fclk=600, updates=1000):
    """Lock, then the stretch that activity.sv dumps from 32 updates after lock."""
    h.set_clock(fclk)
    await h.reset()
    if await lock_at_one_period(h, notes):
        await h.run(32 + updates)


def directed_clocks(line):
    """Clocks at which the line at some C, F = 0 is one period exactly, inside 400 ... 600 MHz."""
    return [(c, 1e6 / line.rise(c, 0)) for c in range(8) if 400 <= 1e6 / line.rise(c, 0) <= 600]


def plan(line, corner):
    """(name, case coroutine, arguments) of every case at this corner's line and TDC."""
    if os.environ.get("LOGIC_ACTIVITY"):
        return [(f"activity_{corner}_600", case_activity, ())]
    cases = [(f"cold_start_{corner}_{fclk}", case_lock, (fclk,)) for fclk in (400, 500, 600)]
    cases += [(f"sweep_{corner}_{fclk}", case_lock, (fclk,)) for fclk in range(400, 601, 2)]
    cases += [(f"directed_{corner}_c{c}_{fclk:.2f}", case_lock, (fclk,)) for c, fclk in directed_clocks(line)]
    cases += [(f"step_{corner}_500_550", case_step, (500, 550)),
              (f"step_{corner}_550_500", case_step, (550, 500)),
              (f"loss_{corner}_600_400", case_big_step, ()),
              (f"loss_{corner}_forced", case_loss, ()),
              (f"loss_{corner}_before_lock", case_loss_before_lock, ())]
    for f_upd, expect_fail in ((50, False), (62.5, False), (75, False), (0, True), (45, True), (80, True), (125, True)):
        cases.append((f"clock_{corner}_{f_upd}", case_clock, (f_upd, expect_fail)))
    cases += [(f"stop_in_window_{corner}", case_stop_in_window, ()),
              (f"short_line_{corner}", case_short_line, ())]
    cases += [(f"hold_{corner}_400_600", case_hold_new_clock, ()),
              (f"override_{corner}", case_parked, (MODE_OVERRIDE,)),
              (f"bypass_{corner}", case_parked, (MODE_BYPASS,)),
              (f"idle_in_hold_{corner}_500", case_idle_in_hold, (500,)),
              (f"idle_in_hold_{corner}_600", case_idle_in_hold, (600,)),
              (f"idle_in_hold_{corner}_700", case_idle_in_hold, (700, True)),
              (f"stop_in_window_hold_{corner}", case_stop_in_window_hold, ())]
    cases += [(f"short_end_handover_{corner}", case_short_end_handover, ())]
    return cases


# ================================================================================================
# Reset test and the run
# ================================================================================================

def unknown_bits(handle):
    return sum(1 for bit in str(handle.value) if bit not in "01")


async def reset_unknowns(dut):
    dut.ck_upd.value = 0
    dut.rst_n.value = 0
    dut.presetn.value = 0
    dut.tdc.value = 0x0F
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "hold"):
        getattr(dut, name).value = 0
    await Timer(20_000, "ps")
    return sum(unknown_bits(getattr(dut, name)) for name in ("word", "locked", "cal_fail", "prdata", "pready"))


@cocotb.test()
async def logic_bench(dut):
    results = pathlib.Path(os.environ["LOGIC_RESULTS"])
    corner = os.environ["LOGIC_CORNER"]
    chosen = [name for name in os.environ.get("LOGIC_CASES", "").split(",") if name]
    line = Line.from_table(os.environ["LOGIC_LINE"])
    tdc = read_spacings(os.environ["LOGIC_TDC"])
    cases = plan(line, corner)
    if chosen:
        unknown = set(chosen) - {name for name, *_ in cases}
        if unknown:
            raise ValueError(f"no case named {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case[0] in chosen]

    with results.open("w") as out:
        def write(entry):
            out.write(json.dumps(entry) + "\n")
            out.flush()

        Clock(dut.pclk, PCLK_PS, "ps").start()
        write({"reset_unknown_outputs": await reset_unknowns(dut)})
        write({"plan": [name for name, *_ in cases]})
        for name, case, arguments in cases:
            h = Harness(dut, line, tdc, 500)
            notes = []
            await case(h, notes, *arguments)
            if h.mismatches:
                notes.insert(0, f"{len(h.mismatches)} updates differ from the model, first: "
                             + "; ".join(h.mismatches[:MISMATCH_LINES]))
            write({"case": name, "passed": not notes, "updates": len(h.history), "summary": h.summary,
                   "notes": notes})
