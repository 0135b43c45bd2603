# ------------------------------------------------------------------------------------------------
# test_model_loop.py  Known answers for the sampled loop and its sequencer
# ------------------------------------------------------------------------------------------------

import itertools
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError, figures, loop, track  # noqa: E402
from model.line import Line  # noqa: E402
from model.sequencer import CROSS, FAIL, TRACK, Sequencer, design_ncs, restoring_divide, slope_code  # noqa: E402
from model.tdc import Tdc  # noqa: E402

T_TDC = 40.0


# ---- TDC reading

def reading(tdc, rise, period, fall=None):
    fall = rise if fall is None else fall
    return track.error_of(tdc.byte(rise, fall, period / 2, period))


def test_ideal_tdc_reads_the_line_error_in_steps():
    tdc = Tdc.uniform(T_TDC)
    assert [reading(tdc, 2500 + d, 2500) for d in (0, 50, -50, 110, -110, 130, 400, -400)] == [0, 1, -1, 3, -3, 3, 4, -4]


def test_short_line_looks_late_and_a_line_past_half_a_period_early():
    tdc = Tdc.uniform(T_TDC)
    assert reading(tdc, 0.3 * 2500, 2500) == 4
    assert reading(tdc, 0.75 * 2500, 2500) == -4
    assert reading(tdc, 2 * 2500 + 50, 2500) == 1


def test_falling_edge_reads_zero_at_three_half_periods_with_the_wrong_slope():
    tdc = Tdc.uniform(T_TDC)
    assert reading(tdc, 3750, 2500) == 0
    assert reading(tdc, 3750 + 50, 2500) == -1
    assert reading(tdc, 3750 - 50, 2500) == 1


def test_the_rising_edge_decides_not_the_falling_one():
    tdc = Tdc.uniform(T_TDC)
    assert reading(tdc, 2550, 2500, fall=2800) == 1
    assert reading(tdc, 2450, 2500, fall=2200) == -1


def test_unequal_spacings_give_their_own_thresholds():
    tdc = Tdc([10, 20, 30, 40, 50, 60, 70])
    assert list(tdc.thresholds) == [80, 70, 50, 20, -20, -70, -130, -200]
    assert [reading(tdc, 1000 + d, 1000) for d in (25, -25, 60, 75, 0)] == [1, -1, 2, 3, 0]


def test_a_swallowed_pulse_fails():
    with pytest.raises(ModelError):
        Tdc.uniform(T_TDC).byte(2500, 3800, 1250, 2500)


# ---- tracking loop: linear line, ideal TDC, K = 0.125; K^f code 8 at g = 1/8 is g/K^f = 2 codes a
#      step, so G = 1/4 and every step is whole codes

def tracking_run(kf_code, start_error_tdc=3.1, updates=10):
    line = Line.linear(100, 60, 1.25)            # 5 ps of line a code: K = 5 / 40 = 0.125
    period = line.rise(3, 32) - start_error_tdc * T_TDC
    sequencer = Sequencer.tracking(3, 32, kf_code, 16)
    _, history = loop.run(line, Tdc.uniform(T_TDC), period, updates, sequencer=sequencer)
    return [u.e for u in history], [u.f for u in history]


# Each reading is applied at the update after it is taken (the first applies the reset register's
# 0): error 3.1 - F offset / 8 steps, e = round(error), F by 2e codes.
SETTLE_E = [3, 3, 2, 2, 1, 1, 0, 0, 0, 0]
SETTLE_F = [32, 26, 20, 16, 12, 10, 8, 8, 8, 8]


def test_tracking_loop_settles_as_computed_by_hand():
    assert tracking_run(8) == (SETTLE_E, SETTLE_F)


def test_tracking_check_catches_a_gain_of_two_and_a_reading_applied_at_once(monkeypatch):
    e, _ = tracking_run(4)
    assert e != SETTLE_E and e[:4] == [3, 3, 2, 0]
    update = Sequencer.update

    def at_once(self, byte, *args):
        self.reading = track.error_of(byte)
        return update(self, byte, *args)

    monkeypatch.setattr(Sequencer, "update", at_once)
    e, f = tracking_run(8)
    assert f[:3] == [26, 22, 18] and (e, f) != (SETTLE_E, SETTLE_F)


def test_tracking_check_catches_a_wrong_sign(monkeypatch):
    real = track.error_of
    monkeypatch.setattr(track, "error_of", lambda byte: -real(byte))
    e, f = tracking_run(8)
    assert e != SETTLE_E
    assert e[:3] == [3, 3, 4] and f[:3] == [32, 38, 44]     # the loop runs away from lock


def test_linearised_gain_and_bandwidth():
    line = Line.linear(100, 60, 1.25)
    assert figures.loop_gain(line, Tdc.uniform(T_TDC), 3, 32, 512) == pytest.approx(0.25)
    assert figures.loop_gain(line, Tdc.uniform(T_TDC), 3, 32, 256) == pytest.approx(0.125)
    # |H| = 1/sqrt(2) for H = G / (z^2 - z + G): 4G c^2 - 2(1 + G) c + 2 - 2G - G^2 = 0, c = cos w
    for g in (0.125, 0.25, 0.5):
        c = (2 * (1 + g) - math.sqrt(4 * (1 + g) ** 2 - 16 * g * (2 - 2 * g - g * g))) / (8 * g)
        assert figures.bandwidth_hz(g, 75e6) == pytest.approx(math.acos(c) / (2 * math.pi) * 75e6, rel=1e-9)
    assert figures.bandwidth_hz(0.25, 75e6) == pytest.approx(5.4802e6, rel=1e-4)
    assert figures.bandwidth_hz(0.125, 75e6) == pytest.approx(1.8846e6, rel=1e-4)
    for g in (0.0, 1.0):
        with pytest.raises(ModelError):
            figures.bandwidth_hz(g, 75e6)


# ---- cold start: every step of the sequencer on a linear line

def cold(line, fclk_mhz, updates=300, period_at=None):
    return loop.run(line, Tdc.uniform(T_TDC), 1e6 / fclk_mhz, updates, until_locked=period_at is None, period_at=period_at)


def test_cold_start_known_answer():
    # segment 206 + 80 C + 5 F ps: K = 0.5, N_cs = 16; L(C, F) = 824 + 320 C + 20 F against T = 2500 ps.
    # C 5 reads -76 ps (e = -2), C 6 +244 ps: stop at C* = 6. At C 5, F 0 -> 4 (2|e|) reads 0: F1 = 4.
    # C 4 from F1 + 16 = 20 reads 0: F2 = 20, the centre (farther from the ends). The probe holds
    # F 12 ... 28; F 12 and 27 read -4 and +4, so d = 1 ... 14 enter the slope. Search and crossing
    # codes are held three updates, probe codes two: the search ends at update 23, the probe at
    # 32 + 34, K^f at + 20, g/K^f at + 11, lock 16 later.
    sequencer, history = cold(Line.linear(206, 80, 5), 400)
    events = [text for _, text in sequencer.events]
    assert "stop at C* = 6" in events
    assert "F1 = 4 at C 5" in events and "F2 = 20 at C 4" in events
    assert "probe at C 4, F 12 ... 28" in events
    assert [d for d, _ in sequencer.points] == list(range(1, 15))
    assert sequencer.kf_code == 63 and sequencer.ncs == 16 and not sequencer.fallback
    assert loop.lock_update(history) == 113
    assert sequencer.word == (4, 20)
    assert figures.lock_time_us(113, 400) == pytest.approx(2.26)


def test_crossing_steps_two_e_then_e_after_a_change_of_sign():
    # fine 8 ps (K = 0.8): at C 4, F 0 reads -200 ps (-4): F + 8 reads +56 (+1), then steps of 1
    line = Line.linear(206, 80, 8)
    _, history = cold(line, 1e6 / (824 + 320 * 4 + 200))
    first = [u.read_f for u in history if u.step == 3 and u.read_c == 4][:9]
    assert first == [0, 0, 0, 8, 8, 8, 7, 7, 7]


def test_search_and_crossing_codes_are_held_three_updates_and_probe_codes_two():
    _, history = cold(Line.linear(206, 80, 5), 400)
    codes = [(u.read_c, u.read_f) for u in history if u.step in (2, 3)]
    runs = [len(list(group)) for _, group in itertools.groupby(codes)]
    # C 1 ... 6 of the search, F 0 and 4 at C 5, F 20 at C 4, the probe's F 12 ... 28, then the
    # arithmetic at the centre F 20
    assert runs[1:10] == [3] * 9 and runs[10:-1] == [2] * 17


def test_least_squares_slope_in_register_codes():
    points = list(zip(range(11), [-2, -1, -1, 0, 0, 1, 1, 2, 2, 3, 3]))
    assert slope_code(points) == 64
    assert slope_code([(f, 2 * e) for f, e in points]) == 128
    assert slope_code([(5, 1), (5, 2)]) is None


def test_restoring_divider_rounds_down_and_saturates():
    assert restoring_divide(100, 7) == 14
    assert restoring_divide(7 * 1023, 7) == 1023
    assert restoring_divide(7 * 1024, 7) == 1023
    assert restoring_divide(6, 7) == 0
    assert design_ncs(64) == 16 and design_ncs(63) == 16 and design_ncs(32) == 32 and design_ncs(127) == 8


def divider(points, f1, f2, have2=True):
    """A sequencer in the arithmetic of step 3 with these probe points and crossings."""
    sequencer = Sequencer()
    sequencer.points, sequencer.f1, sequencer.f2, sequencer.have2 = points, f1, f2, have2
    sequencer.cc, sequencer.fc, sequencer.c, sequencer.acc = 3, f1, 3, track.acc_of(f1)
    sequencer.enter_divide()
    states = [sequencer.update(0x0F) and sequencer.state for _ in range(50)]
    return sequencer, states


HALF = [(2 * k, k - 3) for k in range(7)]      # slope 1/2 exactly


def test_arithmetic_takes_31_updates_and_42_with_a_derived_n_cs():
    sequencer, states = divider(HALF, 4, 44)
    assert states.index(TRACK) == 30 and sequencer.ncs == 40 and sequencer.kf_code == 64 and sequencer.gain_kf == 64
    sequencer, states = divider(HALF, 4, 4, have2=False)
    assert states.index(TRACK) == 41 and sequencer.ncs == 16 and sequencer.ncs_derived


def test_n_cs_window_is_8_to_40():
    for f2, state in ((44, TRACK), (45, FAIL), (12, TRACK), (11, FAIL)):
        sequencer, states = divider(HALF, 4, f2)
        assert states[30] == state, f2
    assert sequencer.cause == 10 and sequencer.ncs == 7


def test_slope_needs_three_readings_and_a_positive_slope():
    sequencer, states = divider([(0, -1), (1, 0)], 4, 20)
    assert states[8] == FAIL and sequencer.cause == 9 and sequencer.kf_code == 64
    assert divider([(0, -1), (1, 0), (2, 0)], 4, 20)[1][30] == TRACK      # K^f 0.5 from three readings
    assert divider([(0, 1), (1, 0), (2, -1)], 4, 20)[1][8] == FAIL


def test_crossing_gives_up_after_24_readings():
    # readings -1, +1 in turn never reach zero: one reading every third update
    sequencer = Sequencer()
    sequencer.state, sequencer.c1, sequencer.c, sequencer.acc = CROSS, 3, 3, track.acc_of(30)
    sequencer.reading = -1
    failed_at = next(n for n in range(1, 80) if sequencer.update((0x07, 0x1F)[(n // 3) % 2]) and sequencer.failed)
    assert failed_at == 1 + 23 * 3 and sequencer.cause == 11


def test_probe_ends_at_the_first_saturated_reading_after_the_linear_range():
    # 600 MHz, n4 high 440 ps over half a period: past F 14 the falling edge reads +3, +2 ...
    line = Line.linear(410, 80, 5, fall_extra_ps=110)
    sequencer, history = cold(line, 600)
    assert sequencer.fallback and "probe at C 0, F 0 ... 16" in [text for _, text in sequencer.events]
    probe = [reading(Tdc.uniform(T_TDC), line.rise(0, f), 1e6 / 600, fall=line.fall(0, f)) for f in range(17)]
    assert probe[-2:] != [4, 4] and 4 in probe
    assert [d for d, _ in sequencer.points] == list(range(probe.index(4)))
    assert abs(sequencer.kf_code / 128 / 0.5 - 1) <= 0.15
    everything = [(d, e) for d, e in enumerate(probe) if abs(e) <= 3]
    assert slope_code(everything) < 0.85 * 64


def test_zero_reading_in_the_search_counts_as_late():
    # L(5, 0) = T exactly: the search stops there and tracks at C 4, one period
    sequencer, history = cold(Line.linear(225, 80, 5), 400)
    assert "stop at C* = 5" in [text for _, text in sequencer.events]
    c, f = sequencer.word
    assert loop.lock_update(history) is not None
    assert abs(Line.linear(225, 80, 5).rise(c, f) - 2500) <= T_TDC / 2


def test_short_end_takes_n_cs_from_k_f():
    # 600 MHz, L(C, 0) = 1000 + 320 C: early at C 0 and late at C 3 is not reached, stop at C 2
    line = Line.linear(250, 80, 5)
    sequencer, history = cold(line, 600)
    assert loop.lock_update(history) is not None
    c, f = sequencer.word
    assert abs(line.rise(c, f) / (1e6 / 600) - 1) < 0.02
    if sequencer.fallback:
        assert sequencer.ncs == 16


def test_fallback_when_no_pair_fits():
    # L(C, F) = 2300 + 320 C + 20 F at 400 MHz: stop at C* = 1, F1 = 10 at C 0. C 1 from F 0 reads
    # late at F 0, and C -1 does not exist: N^cs = round(8 / K^f) = 16, derived
    sequencer, history = cold(Line.linear(575, 80, 5), 400)
    assert sequencer.fallback and sequencer.ncs == 16 and sequencer.kf_code == 63
    assert "probe at C 0, F 2 ... 18" in [text for _, text in sequencer.events]
    assert loop.lock_update(history) == 112


def test_derived_n_cs_is_measured_at_the_first_upward_hand_over():
    # L(C, F) = 2300 + 400 C + 20 F at 400 MHz: lock at C 0, F 10 with N^cs = 8 / K^f = 16 derived,
    # against a coarse step of 20 codes. The period then grows by 2.5 ps an update to L(0, 60). The
    # hand-over leaves C 0 at F 56 for C 1, F 40; the first zero of C 1 is read at F 38, the upper
    # edge of its zero bin, approached from above: N^cs = 56 - 38 = 18.
    line = Line.linear(575, 100, 5)
    sequencer, history = cold(line, 400)
    assert sequencer.fallback and sequencer.ncs == 16 and sequencer.word == (0, 10)
    start = sequencer.updates
    ramp = 400
    sequencer, history = loop.run(line, Tdc.uniform(T_TDC), 2500.0, 600, sequencer,
                                  period_at=lambda n: 2500.0 + 1000.0 * min(n, ramp) / ramp)
    hand = next(u for u in history if u.c == 1)
    assert (hand.read_c, hand.read_f, hand.f) == (0, 55, 40)
    assert not sequencer.fallback and sequencer.ncs == 18
    assert [text for n, text in sequencer.events if n > start] == ["N^cs = 18 across the hand-over to C 1"]
    assert sequencer.locked and sequencer.restarts == 0 and sequencer.word[0] == 1


def ones(e):
    """A TDC byte that reads e."""
    return (1 << (e + 4)) - 1


def derived_at_c0_f55(ncs=12):
    """Step 4 at C 0, F 55 + 15/16 with N^cs derived (K^f 0.5, g 1/8: a reading of 1 moves F 1/4)."""
    sequencer = Sequencer.tracking(0, 55, 64, ncs)
    sequencer.acc += 15
    sequencer.ncs_derived = True
    return sequencer


def test_the_reading_after_a_hand_over_belongs_to_the_old_code():
    # Each byte is applied one update after it is sent. -1 hands over to C 1, F 56 - 12 = 44 (3/16);
    # the zero applied next still belongs to C 0 and only arms the measurement; +2 then moves F to
    # 43 (11/16), and the zero after it measures 56 - 43 = 13
    sequencer = derived_at_c0_f55()
    words = [sequencer.update(ones(e)) for e in (-1, 0, 2, 0)]
    assert words == [(0, 55), (1, 44), (1, 44), (1, 43)]
    assert sequencer.fallback and sequencer.ncs == 12
    assert sequencer.update(ones(0)) == (1, 43)
    assert not sequencer.fallback and sequencer.ncs == 13


def test_a_measurement_outside_the_window_is_dropped_and_the_next_hand_over_measures():
    # after the hand-over to C 1, F 44, five readings of -4 move F to 49: 56 - 49 = 7 is dropped
    sequencer = derived_at_c0_f55()
    for e in (-1, 0, -4, -4, -4, -4, -4, 0, 0):
        sequencer.update(ones(e))
    assert sequencer.word == (1, 49) and sequencer.fallback and sequencer.ncs == 12
    # -4s on to F 56 hand over to C 2, F 44; a zero two updates later measures 12
    for e in (-4,) * 7 + (0, 0, 0):
        sequencer.update(ones(e))
    assert sequencer.word == (2, 44) and not sequencer.fallback and sequencer.ncs == 12


def test_a_downward_hand_over_before_the_zero_disarms_the_measurement():
    # readings of +3 take C 1 back below F 8 and hand down to C 0; a zero there measures nothing
    sequencer = derived_at_c0_f55()
    sequencer.update(ones(-1))
    sequencer.update(ones(3))
    while sequencer.word[0] == 1:
        sequencer.update(ones(3))
    for e in (0, 0, 0):
        sequencer.update(ones(e))
    assert sequencer.word[0] == 0 and sequencer.fallback and sequencer.ncs == 12
    assert not any("N^cs" in text for _, text in sequencer.events)


def test_line_too_short_is_cal_fail():
    # L(7, 63) = 2144 ps against T = 2500 ps
    sequencer, _ = cold(Line.linear(200, 30, 2), 400)
    assert sequencer.cal_fail == "still early at C 7, F 63"


def test_gain_outside_its_window_is_cal_fail():
    # K = 4 x 12 / 40 = 1.2 TDC steps a code: the zero bin can't hold a code
    sequencer, _ = cold(Line.linear(206, 80, 12), 400)
    assert sequencer.cal_fail


def test_big_frequency_step_loses_lock_and_relocks_at_one_period():
    # 600 to 400 MHz: the line is 833 ps early, 17 readings of -4 in a row
    line = Line.linear(206, 80, 5)
    sequencer, history = cold(line, 600, 400, period_at=lambda n: 1e6 / 600 if n <= 150 else 2500.0)
    assert sequencer.losses == 1 and sequencer.restarts == 1
    assert sequencer.locked
    c, f = sequencer.word
    assert abs(line.rise(c, f) / 2500 - 1) < 0.02


def test_500_to_550_step_is_tracked_without_loss():
    line = Line.linear(206, 80, 5)
    sequencer, history = cold(line, 500, 250, period_at=lambda n: 2000.0 if n <= 150 else 1e6 / 550)
    assert loop.lock_update(history) < 150
    assert sequencer.losses == 0 and sequencer.locked
    settled = next(u.n for u in history if u.n > 150 and abs(u.e) <= 1)
    assert settled - 150 <= 30
