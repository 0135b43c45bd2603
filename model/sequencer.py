# ------------------------------------------------------------------------------------------------
# sequencer.py  Start-up sequencer: reset, coarse search, gain estimate, tracking
# ------------------------------------------------------------------------------------------------

from . import track
from .rules import (C_MAX, COARSE_TDC, EARLY_MAX, F_MAX, GAIN_SH, HOLD_UPDATES, KF_DEFAULT_CODE, KF_ONE,
                    KF_WINDOW, LINEAR_LIMIT, LOCK_COUNT, LOCK_ERROR, LOSS_COUNT, LOSS_ERROR, NCS_WINDOW,
                    PAIR_MARGIN, PROBE_POINTS, PROBE_SPAN, RESET_UPDATES, TRACK_LIMIT)

RESET, SEARCH, GAIN, TRACK = 1, 2, 3, 4


def slope_code(points):
    """Least-squares slope of e over F in K^f codes (1/128), rounded half up, in integers only.

    128 (n Sum F e - Sum F Sum e) / (n Sum F^2 - (Sum F)^2); None where every F is the same."""
    n = len(points)
    sum_f = sum(f for f, _ in points)
    sum_e = sum(e for _, e in points)
    sum_fe = sum(f * e for f, e in points)
    sum_ff = sum(f * f for f, _ in points)
    numerator = n * sum_fe - sum_f * sum_e
    denominator = n * sum_ff - sum_f * sum_f
    if denominator <= 0:
        return None
    return (2 * KF_ONE * numerator + denominator) // (2 * denominator)


def design_ncs(kf_code):
    """N^cs from K^f and the chain's designed ratio: round(COARSE_TDC / K^f)."""
    return (COARSE_TDC * KF_ONE + kf_code // 2) // kf_code


class Sequencer:
    """The logic's steps, one call a ck_upd edge; the word it returns is read back one update later."""

    def __init__(self, gain_sh=GAIN_SH):
        self.gain_sh = gain_sh
        self.updates = 0
        self.locks = 0
        self.losses = 0
        self.restarts = 0
        self.cal_fail = ""
        self.events = []
        self.restart()

    @classmethod
    def tracking(cls, c, f, kf_code, ncs, gain_sh=GAIN_SH):
        """A sequencer already in step 4 at (C, F) with these gains, as the tracking filter's preset."""
        sequencer = cls(gain_sh)
        sequencer.kf_code, sequencer.ncs = kf_code, ncs
        sequencer.enter_track(c, f)
        return sequencer

    @property
    def word(self):
        return self.c, track.fine(self.acc)

    def note(self, text):
        self.events.append((self.updates, text))

    def fail(self, cause):
        self.cal_fail = cause
        self.locked = False
        self.note(f"cal_fail: {cause}")

    # ---- step 1
    def restart(self):
        self.step = RESET
        self.count = 0
        self.c, self.acc = 0, 0
        self.kf_code, self.ncs = KF_DEFAULT_CODE, 0
        self.locked = False
        self.fallback = False

    def reset(self, e, byte):
        self.count += 1
        if self.count >= RESET_UPDATES:
            self.step = SEARCH
            self.seen_early = False
            self.held = 0
            self.note("step 2: coarse search from C 0")

    # ---- step 2
    def search(self, e, byte):
        self.held += 1
        if self.held < HOLD_UPDATES:
            return
        self.held = 0
        if e <= EARLY_MAX:
            self.seen_early = True
        elif self.seen_early:
            self.note(f"stop at C* = {self.c}")
            self.enter_gain(self.c - 1)
            return
        if self.c == C_MAX:
            self.note("no stop up to C 7")
            self.enter_gain(C_MAX)
            return
        self.c += 1

    # ---- step 3
    def enter_gain(self, c):
        self.step = GAIN
        self.phase = "first"
        self.c_cal = c
        self.c, self.acc = c, 0
        self.held = 0
        self.tracks = 0
        self.note(f"step 3: crossing at C {c} with the default K^f")

    def gain(self, e, byte):
        self.held += 1
        if self.held < HOLD_UPDATES:
            return
        self.held = 0
        if self.phase == "probe":
            self.probe(e)
        else:
            self.crossing(e, byte)

    def crossing(self, e, byte):
        f = track.fine(self.acc)
        if e == 0:
            self.found(f)
        elif e <= -1 and f == F_MAX:
            self.fail(f"still early at C {self.c}, F {F_MAX}")
        elif e >= 1 and f == 0:
            self.fail(f"still late at C {self.c}, F 0")
        elif self.tracks >= TRACK_LIMIT:
            self.fail(f"no zero reading after {TRACK_LIMIT} steps at C {self.c}")
        else:
            self.tracks += 1
            self.c, self.acc = track.update(self.c, self.acc, byte, self.kf_code, 0, self.gain_sh, handover=False)

    def found(self, f):
        if self.phase == "first":
            self.f1 = f
            # a window clipped by one end of the range is shifted, not shortened
            low = min(max(f - PROBE_SPAN, 0), F_MAX - 2 * PROBE_SPAN)
            self.probes = list(range(low, low + 2 * PROBE_SPAN + 1))
            self.points = []
            self.phase = "probe"
            self.acc = track.acc_of(self.probes[0])
            self.note(f"F1 = {f}; slope probed over F {self.probes[0]} ... {self.probes[-1]}")
            return
        ncs = (f - self.f1) * -self.side
        self.note(f"F2 = {f} at C {self.c}: N^cs = {ncs}")
        if not NCS_WINDOW[0] <= ncs <= NCS_WINDOW[1]:
            self.fail(f"N^cs = {ncs} outside {NCS_WINDOW[0]} ... {NCS_WINDOW[1]}")
            return
        self.ncs = ncs
        self.enter_track(self.c, f)

    def probe(self, e):
        self.points.append((self.probes[len(self.points)], e))
        if len(self.points) < len(self.probes):
            self.acc = track.acc_of(self.probes[len(self.points)])
            return

        # slope over the linear range
        used = [(f, reading) for f, reading in self.points if abs(reading) <= LINEAR_LIMIT]
        code = slope_code(used) if len(used) >= PROBE_POINTS else None
        if code is None:
            self.fail(f"{len(used)} readings inside +-{LINEAR_LIMIT} beside F1 = {self.f1}")
            return
        self.note(f"K^f = {code}/128 from {len(used)} readings")
        if not KF_WINDOW[0] <= code <= KF_WINDOW[1]:
            self.fail(f"K^f code {code} outside {KF_WINDOW[0]} ... {KF_WINDOW[1]}")
            return
        self.kf_code = code

        # second crossing one coarse step away, on the side that fits
        predicted = design_ncs(code)
        if self.c_cal >= 1 and self.f1 + predicted <= F_MAX - PAIR_MARGIN:
            self.side, start = -1, self.f1 + predicted
        elif self.c_cal < C_MAX and self.f1 - predicted >= PAIR_MARGIN:
            self.side, start = 1, self.f1 - predicted
        else:
            self.fallback = True
            self.note(f"no pair fits: N^cs = {predicted} from K^f")
            if not NCS_WINDOW[0] <= predicted <= NCS_WINDOW[1]:
                self.fail(f"N^cs = {predicted} outside {NCS_WINDOW[0]} ... {NCS_WINDOW[1]}")
                return
            self.ncs = predicted
            self.enter_track(self.c_cal, self.f1)
            return
        self.phase = "second"
        self.c, self.acc = self.c_cal + self.side, track.acc_of(start)
        self.tracks = 0
        self.note(f"second crossing at C {self.c} from F {start}")

    # ---- step 4
    def enter_track(self, c, f):
        self.step = TRACK
        self.c, self.acc = c, track.acc_of(f)
        self.lock_run = 0
        self.loss_run = 0
        self.note(f"step 4: tracking from C {c}, F {f}, K^f {self.kf_code}/128, N^cs {self.ncs}")

    def follow(self, e, byte):
        self.c, self.acc = track.update(self.c, self.acc, byte, self.kf_code, self.ncs, self.gain_sh)
        self.lock_run = self.lock_run + 1 if abs(e) <= LOCK_ERROR else 0
        self.loss_run = self.loss_run + 1 if abs(e) == LOSS_ERROR else 0
        if not self.locked and self.lock_run >= LOCK_COUNT:
            self.locked = True
            self.locks += 1
            self.note("locked")
        if self.loss_run >= LOSS_COUNT:
            if self.locked:
                self.losses += 1
            self.restarts += 1
            self.note("loss of lock: restart at step 1")
            self.restart()

    # ---- one ck_upd edge
    def update(self, byte):
        e = track.error_of(byte)
        self.updates += 1
        if not self.cal_fail:
            (self.reset, self.search, self.gain, self.follow)[self.step - 1](e, byte)
        return self.word
