# ------------------------------------------------------------------------------------------------
# sequencer.py  Start-up sequencer, update for update with the logic
# ------------------------------------------------------------------------------------------------

from . import track
from .rules import (C_MAX, CAUSE_KF, CAUSE_LOSS, CAUSE_NCS, CAUSE_NOCROSS, CAUSE_RANGE, COARSE_TDC, CROSS_LIMIT,
                    EARLY_MAX, F_MAX, GAIN_CODE_MAX, GAIN_DEFAULT, GAIN_ONE, GAIN_SH, HOLD_UPDATES, PROBE_HOLD, KF_CODE_MAX, KF_DEFAULT_CODE, KF_ONE, KF_WINDOW,
                    LINEAR_LIMIT, LOCK_COUNT, LOCK_ERROR, LOSS_COUNT, LOSS_ERROR, MULTIPLY_UPDATES, NCS_CODE_MAX,
                    NCS_DEFAULT, NCS_WINDOW, PROBE_CODES, PROBE_HALF, PROBE_POINTS, QUOTIENT_BITS, RESET_UPDATES,
                    SECOND_OFFSET)

# states, numbered as in the logic
RESET, SEARCH, CROSS, PROBE, DIVIDE, TRACK, FAIL = range(7)
STEP = {RESET: 1, SEARCH: 2, CROSS: 3, PROBE: 3, DIVIDE: 3, TRACK: 4, FAIL: 0}


def least_squares(points):
    """(num, den) of the slope of e over d: n Sum de - Sum d Sum e over n Sum d^2 - (Sum d)^2."""
    n = len(points)
    sum_d = sum(d for d, _ in points)
    sum_e = sum(e for _, e in points)
    sum_de = sum(d * e for d, e in points)
    sum_dd = sum(d * d for d, _ in points)
    return n * sum_de - sum_d * sum_e, n * sum_dd - sum_d * sum_d


def restoring_divide(dividend, divisor, bits=QUOTIENT_BITS):
    """Quotient bits MSB first, as the logic's divider takes them: floor(dividend / divisor), and
    every bit set when that does not fit."""
    quotient, remainder = 0, dividend
    for shift in reversed(range(bits)):
        take = remainder >= divisor << shift
        if take:
            remainder -= divisor << shift
        quotient = quotient << 1 | take
    return quotient


def slope_code(points):
    """K^f code of the least-squares slope, round(128 num / den); None where den <= 0."""
    num, den = least_squares(points)
    if den <= 0:
        return None
    return min(restoring_divide(KF_ONE * num + den // 2, den), KF_CODE_MAX)


def design_ncs(kf_code):
    """N^cs from K^f and the chain's designed ratio: round(COARSE_TDC / K^f)."""
    return min(restoring_divide(COARSE_TDC * KF_ONE + kf_code // 2, kf_code), NCS_CODE_MAX)


def gain_code(kf_code, gain_sh):
    """g/K^f in Q2.8 from the divider: round(2^-gain_sh 256 / K^f)."""
    return min(restoring_divide((GAIN_ONE * KF_ONE >> gain_sh) + kf_code // 2, kf_code), GAIN_CODE_MAX)


def edge_distance(f):
    return f if f < 32 else F_MAX - f


def probe_start(f):
    return min(max(f - PROBE_HALF, 0), F_MAX + 1 - PROBE_CODES)


class Sequencer:
    """The logic's sequencer and tracking filter, one call a ck_upd edge with the reading taken there.
    That reading is registered; the sequencer and the filter act on the one registered at the edge
    before."""

    def __init__(self, gain_sh=GAIN_SH, lock_count=LOCK_COUNT, loss_count=LOSS_COUNT):
        self.gain_sh = gain_sh
        self.lock_count = lock_count
        self.loss_count = loss_count
        self.updates = 0
        self.locks = 0
        self.losses = 0
        self.restarts = 0
        self.events = []
        self.c, self.acc = 0, 0
        self.reading = 0
        self.cause = 0
        self.hold = 0
        self.last_early = False
        self.c1 = self.f1 = self.f2 = self.cc = self.fc = self.s = 0
        self.side_up = False
        self.c_last = self.mark = 0
        self.enter_reset(0)

    @classmethod
    def tracking(cls, c, f, kf_code, ncs, gain_sh=GAIN_SH):
        """A sequencer already in step 4 at (C, F) with these gains, as the tracking filter's preset."""
        sequencer = cls(gain_sh)
        sequencer.kf_code, sequencer.ncs = kf_code, ncs
        sequencer.gain_kf = gain_code(kf_code, gain_sh)
        sequencer.state = TRACK
        sequencer.c, sequencer.acc = c, track.acc_of(f)
        sequencer.c_last = c
        return sequencer

    # ---- outputs
    @property
    def word(self):
        return self.c, track.fine(self.acc)

    @property
    def f(self):
        return track.fine(self.acc)

    @property
    def step(self):
        return STEP[self.state]

    @property
    def failed(self):
        return self.state == FAIL

    @property
    def fallback(self):
        return self.ncs_derived

    def note(self, text):
        self.events.append((self.updates, text))

    def fail(self, cause, text):
        self.state = FAIL
        self.cause = cause
        self.cal_fail = text
        self.note(f"cal_fail (cause {cause}): {text}")

    def new_code(self, c, f, hold=HOLD_UPDATES):
        """A code of steps 2 and 3: held, and only the last reading after it is used."""
        self.code = (c, f)
        self.hold = hold - 1

    # ---- step 1, entered by rst_n and every restart
    def enter_reset(self, cause):
        self.state = RESET
        self.cause = cause
        self.code = (0, 0)
        self.hold = 0
        self.count = 0
        self.seen_early = False
        self.second = False
        self.tried = False
        self.have2 = False
        self.armed = False
        self.coarse = True
        self.kf_code, self.ncs, self.ncs_derived = KF_DEFAULT_CODE, NCS_DEFAULT, False
        self.gain_kf = GAIN_DEFAULT
        self.locked = False
        self.lock_run = self.loss_run = 0
        self.cal_fail = ""

    def reset(self, e, held):
        self.code = (0, 0)
        self.count += 1
        if self.count == RESET_UPDATES:
            self.state = SEARCH
            self.count = 0
            self.note("step 2: coarse search from C 0")

    # ---- step 2
    def search(self, e, held):
        if not held:
            return
        early = e <= EARLY_MAX
        if not early and self.seen_early:
            self.c1 = self.c - 1
            self.note(f"stop at C* = {self.c}")
            self.enter_cross(self.c1, 0)
        elif self.c == C_MAX:
            self.c1 = C_MAX
            self.note("no stop up to C 7")
            self.state = CROSS
        else:
            self.seen_early |= early
            self.new_code(self.c + 1, 0)

    # ---- step 3: crossings, F by 2|e| (K^f = 0.5 at g = 1), by |e| from the first change of sign
    def enter_cross(self, c, f):
        self.state = CROSS
        self.new_code(c, f)
        self.note(f"step 3: crossing at C {c} from F {f}")

    def cross(self, e, held):
        if not held:
            return
        f = self.f
        early = e <= EARLY_MAX
        reads = self.count
        self.count += 1
        if reads and early != self.last_early:
            self.coarse = False
        self.last_early = early

        if e == 0:
            self.count, self.coarse = 0, True
            if not self.second:
                self.f1 = f
                self.second = True
                self.side_up = self.c1 == 0
                self.note(f"F1 = {f} at C {self.c1}")
                self.enter_second(f)
            else:
                self.f2 = f
                self.have2 = True
                self.note(f"F2 = {f} at C {self.c}")
                self.enter_probe()
        elif (early and f == F_MAX) or (not early and f == 0):
            self.count, self.coarse = 0, True
            if not self.second:
                self.fail(CAUSE_RANGE, f"still {'early' if early else 'late'} at C {self.c}, F {f}")
            elif not self.tried and (self.c1 != 0 if self.side_up else self.c1 != C_MAX):
                self.tried = True
                self.side_up = not self.side_up
                self.note(f"no second crossing at C {self.c}")
                self.enter_second(self.f1)
            else:
                self.have2 = False
                self.note("no pair of crossings fits")
                self.enter_probe()
        elif reads == CROSS_LIMIT - 1:
            self.fail(CAUSE_NOCROSS, f"no zero reading in {CROSS_LIMIT} readings at C {self.c}")
        else:
            stride = (2 if self.coarse else 1) * abs(e)
            self.new_code(self.c, min(f + stride, F_MAX) if early else max(f - stride, 0))

    def enter_second(self, f1):
        if self.side_up:
            self.enter_cross(self.c1 + 1, max(f1 - SECOND_OFFSET, 0))
        else:
            self.enter_cross(self.c1 - 1, min(f1 + SECOND_OFFSET, F_MAX))

    # ---- step 3: slope beside the crossing farther from the ends of the fine range
    def enter_probe(self):
        if self.have2 and edge_distance(self.f2) > edge_distance(self.f1):
            self.cc, self.fc = self.c, self.f2
        else:
            self.cc, self.fc = self.c1, self.f1
        self.s = probe_start(self.fc)
        self.state = PROBE
        self.count = 0
        self.points = []
        self.beyond = False
        self.note(f"probe at C {self.cc}, F {self.s} ... {self.s + PROBE_CODES - 1}")
        self.new_code(self.cc, self.s, PROBE_HOLD)

    def probe(self, e, held):
        if not held:
            return
        # the points end at the first saturated reading after one: the falling edge may follow
        if abs(e) > LINEAR_LIMIT and self.points:
            self.beyond = True
        if abs(e) <= LINEAR_LIMIT and not self.beyond:
            self.points.append((self.count, e))
        if self.count == PROBE_CODES - 1:
            self.enter_divide()
        else:
            self.count += 1
            self.new_code(self.c, self.s + self.count, PROBE_HOLD)

    # ---- step 3: num and den in 8 updates, K^f in 10 + 1, a derived N^cs in 10 + 1 more, g/K^f in
    #      10 + 1 last
    def enter_divide(self):
        self.state = DIVIDE
        self.phase = "multiply"
        self.wait = MULTIPLY_UPDATES
        self.code = (self.cc, self.fc)

    def divide(self, e, held):
        if self.phase == "multiply":
            self.wait -= 1
            if self.wait == 0:
                self.phase = "load"
        elif self.phase == "load":
            num, den = least_squares(self.points)
            if len(self.points) < PROBE_POINTS or num <= 0 or den <= 0:
                self.fail(CAUSE_KF, f"no slope from {len(self.points)} readings inside +-{LINEAR_LIMIT}")
                return
            self.dividend, self.divisor = KF_ONE * num + den // 2, den
            self.phase, self.wait = "kf", QUOTIENT_BITS
        elif self.wait:
            self.wait -= 1
        elif self.phase == "kf":
            self.kf_code = min(restoring_divide(self.dividend, self.divisor), KF_CODE_MAX)
            self.note(f"K^f = {self.kf_code}/128 from {len(self.points)} readings")
            if not KF_WINDOW[0] <= self.kf_code <= KF_WINDOW[1]:
                self.fail(CAUSE_KF, f"K^f code {self.kf_code} outside {KF_WINDOW[0]} ... {KF_WINDOW[1]}")
            elif self.have2:
                self.ncs, self.ncs_derived = abs(self.f2 - self.f1), False
                self.phase, self.wait, self.shift = "gain", QUOTIENT_BITS, self.gain_sh
            else:
                self.dividend, self.divisor = COARSE_TDC * KF_ONE + self.kf_code // 2, self.kf_code
                self.phase, self.wait = "ncs", QUOTIENT_BITS
        elif self.phase == "ncs":
            self.ncs, self.ncs_derived = min(restoring_divide(self.dividend, self.divisor), NCS_CODE_MAX), True
            self.note(f"no pair fits: N^cs = {self.ncs} from K^f")
            self.phase, self.wait, self.shift = "gain", QUOTIENT_BITS, self.gain_sh
        else:
            self.gain_kf = gain_code(self.kf_code, self.shift)
            self.finish()

    def finish(self):
        if not NCS_WINDOW[0] <= self.ncs <= NCS_WINDOW[1]:
            self.fail(CAUSE_NCS, f"N^cs = {self.ncs} outside {NCS_WINDOW[0]} ... {NCS_WINDOW[1]}")
            return
        self.state = TRACK
        self.lock_run = self.loss_run = 0
        self.c_last = self.c
        self.note(f"step 4: tracking from C {self.cc}, F {self.fc}, K^f {self.kf_code}/128, N^cs {self.ncs},"
                  f" g/K^f {self.gain_kf}/256")

    # ---- step 4
    def follow(self, e, held):
        self.code = None
        if self.ncs_derived:
            self.measure_ncs(e)
        if not self.locked:
            self.lock_run = self.lock_run + 1 if abs(e) <= LOCK_ERROR else 0
            if self.lock_run == self.lock_count:
                self.locked = True
                self.locks += 1
                self.note("locked")
        self.loss_run = self.loss_run + 1 if abs(e) == LOSS_ERROR else 0
        if self.loss_run == self.loss_count:
            if self.locked:
                self.losses += 1
            self.restarts += 1
            self.note("loss of lock: restart at step 1")
            self.enter_reset(CAUSE_LOSS)

    def measure_ncs(self, e):
        """A derived N^cs measured at the first upward hand-over: F before it less F at the first zero
        reading of the new coarse code. The reading one update after the hand-over still belongs to
        the old code, so the measurement is armed only then."""
        c, self.c_last = self.c_last, self.c
        if self.c > c:
            self.armed, self.mark = True, self.f + self.ncs
        elif self.c != c:
            self.armed = False
        elif self.armed and e == 0:
            self.armed = False
            ncs = self.mark - self.f
            if NCS_WINDOW[0] <= ncs <= NCS_WINDOW[1]:
                self.ncs, self.ncs_derived = ncs, False
                self.note(f"N^cs = {ncs} across the hand-over to C {self.c}")
            else:
                self.note(f"N^cs = {ncs} across the hand-over to C {self.c} outside the window, not taken")

    def stopped(self, e, held):
        pass

    # ---- one ck_upd edge
    def update(self, byte, restart=False, restart_cause=0):
        """The word after this edge, with the reading present at it; restart is the logic's restart
        request with its cause, acted on at this edge."""
        e, self.reading = self.reading, track.error_of(byte)
        self.updates += 1
        held = self.hold == 0
        self.hold = max(self.hold - 1, 0)
        self.code = self.word
        if restart:
            self.restarts += 1
            self.note(f"restart (cause {restart_cause})")
            self.enter_reset(restart_cause)
        else:
            (self.reset, self.search, self.cross, self.probe, self.divide, self.follow, self.stopped)[self.state](e, held)

        # the filter runs in step 4; every other update presets the word to the code
        if self.code is None:
            self.c, self.acc = track.update(self.c, self.acc, e, self.gain_kf, self.ncs)
        else:
            self.c, self.acc = self.code[0], track.acc_of(self.code[1])
        return self.word
