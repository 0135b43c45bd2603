# ------------------------------------------------------------------------------------------------
# test_loop_measure.py  Known answers for the loop bench's measurements
# ------------------------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
T = 2.0e-9  # 500 MHz


def square(delay, n=40, period=T, edge=50e-12, jitter=None, step=5e-12):
    """A 0..1.2 V clock with linear edges, rising at delay + k·period (+ jitter[k])."""
    t = np.arange(0, n * period, step)
    v = np.zeros_like(t)
    for k in range(n):
        shift = 0.0 if jitter is None else jitter[k]
        r = delay + k * period + shift
        f = r + period / 2
        v += np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - f) / edge + 0.5, 0, 1)
    return t, 1.2 * v


def test_crossing_time_and_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 1.2, 0.0])
    assert measure.crossings(t, v, 0.6, True) == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.6, False) == pytest.approx([2.5])


def test_static_error_known_offset_both_signs():
    for offset in (+6e-12, -6e-12):
        t, v0 = square(0.3e-9)
        _, v90 = square(0.3e-9 + T / 4 + offset)
        e0 = measure.crossings(t, v0, 0.6, True)
        e90 = measure.crossings(t, v90, 0.6, True)
        fig = measure.phase_figures(e0, e90, T, (10 * T, 38 * T))
        assert fig["error"] == pytest.approx(6e-12, abs=0.2e-12)
        assert fig["mean"] == pytest.approx(T / 4 + offset, abs=0.2e-12)
        assert fig["pp"] < 0.5e-12


def test_falling_edges_measured_apart_from_rising():
    t, v0 = square(0.3e-9)
    _, v90 = square(0.3e-9 + T / 4)
    # shorten only the 90 degree clock's high time: its falling edges come 10 ps early
    _, v90f = square(0.3e-9 + T / 4, period=T)
    f0 = measure.crossings(t, v0, 0.6, False)
    f90 = measure.crossings(t, v90f, 0.6, False) - 10e-12
    fig = measure.phase_figures(f0, f90, T, (10 * T, 38 * T))
    assert fig["error"] == pytest.approx(10e-12, abs=0.3e-12)


def test_peak_to_peak_of_a_known_dither():
    jitter = np.array([(+3e-12 if k % 2 else -3e-12) for k in range(40)])
    t, v0 = square(0.3e-9)
    _, v90 = square(0.3e-9 + T / 4, jitter=jitter)
    fig = measure.phase_figures(measure.crossings(t, v0, 0.6, True), measure.crossings(t, v90, 0.6, True), T, (10 * T, 38 * T))
    assert fig["pp"] == pytest.approx(6e-12, abs=0.3e-12)
    assert fig["error"] < 0.3e-12


def test_pairing_takes_the_latest_earlier_edge():
    d = measure.pair_delays([0.0, 2.0, 4.0], [0.6, 2.6, 4.6], 2.0)
    assert d == pytest.approx([0.6, 0.6, 0.6])
    d = measure.pair_delays([0.0, 2.0, 4.0], [1.4, 3.4], 2.0)
    assert d == pytest.approx([1.4, 1.4])


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_figures([0.0, 2.0], [0.5, 2.5], 2.0, (0.0, 3.0))


def test_code_of_and_joint_code():
    assert measure.code_of(5 | (1 << 3) | (0b111 << 5)) == (5, 13)
    assert measure.code_of(7 | (1 << 3) | (1 << 4) | (0x7FFF << 5)) == (7, 63)
    word = 5 | (1 << 3) | (0 << 4) | (0b111 << 5)   # C = 5, F = 1 + 4·3 = 13
    assert measure.joint_code(word, 16) == 5 * 16 + 13
    assert measure.joint_code((1 << 4) | (0x7FFF << 5), 16) == 2 + 60
    assert measure.joint_code(0, 16) == 0


def test_lock_state_judges_the_last_updates_in_both_orders():
    e_ok = [4, 3, 2, 1] + [0, 1, -1, 0] * 4
    assert measure.lock_state(e_ok, [100 - k for k in range(20)][:4] + [90] * 16) == 1
    e_bad = list(e_ok)
    e_bad[-1] = 2
    assert measure.lock_state(e_bad, [90] * 20) == 0
    e_bad2 = list(e_ok)
    e_bad2[-16] = -2
    assert measure.lock_state(e_bad2, [90] * 20) == 0
    # the word still walking: spread over 2 codes in either direction
    assert measure.lock_state([0] * 20, list(range(80, 100))) == 0
    assert measure.lock_state([0] * 20, list(range(100, 80, -1))) == 0
    with pytest.raises(measure.MeasureError):
        measure.lock_state([0] * 10, [1] * 10)


def test_mean_power_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    v = np.full_like(t, 1.2)
    i = np.where(t < 5e-9, 1e-3, 3e-3)
    assert measure.mean_power(t, v, i, (0.0, 10e-9)) == pytest.approx(2.4e-3, rel=0.01)
    assert measure.mean_power(t, v, i, (6e-9, 10e-9)) == pytest.approx(3.6e-3, rel=0.01)


def test_wrdata_missing_and_garbled_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(bad, ["a", "b"])
    good = CASES / "wrdata_two.txt"
    cols = measure.read_wrdata(good, ["a", "b"])
    assert cols["b"][1][0] == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(good, ["a", "b", "c"])


# ---- checks of the transistor starts

def test_code_samples_whole_numbers_only():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([5.0, 5.0, 9.0, 9.0])
    assert list(measure.code_samples(t, v, [0.5, 2.5], 8)) == [5, 9]
    with pytest.raises(measure.MeasureError):
        measure.code_samples(t, v, [1.3], 8)       # sampled while the group changed
    with pytest.raises(measure.MeasureError):
        measure.code_samples(t, np.full(4, 300.0), [0.5], 8)


def wave(rises, high, step=2e-12, edge=40e-12):
    """A 0..1.2 V pulse train rising at rises (each high for high) with linear edges."""
    rises = np.asarray(rises, float)
    t = np.arange(0, rises[-1] + 2 * high + 1e-9, step)
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - r - high) / edge + 0.5, 0, 1)
    return t, 1.2 * v


def count_case(diff_steps, t_tdc=40e-12, period=2e-9, cycles=12, fall_steps=None):
    """n0 every period; n4 rising diff_steps TDC steps after it and falling fall_steps steps after
    n0's falling edge; ckr 250 ps after n0; an update after ckr 11."""
    n0 = np.arange(cycles) * period + 1e-9
    n4 = n0 + diff_steps * t_tdc
    fall = diff_steps if fall_steps is None else fall_steps
    high4 = period / 2 + (fall - diff_steps) * t_tdc
    ckr = n0 + 250e-12
    update = ckr[10] + 300e-12
    return update, ckr, wave(n0, period / 2), wave(n4, high4), period, t_tdc


def check(e, case, zero=0.0):
    update, ckr, n0, n4, period, t_tdc = case
    return measure.count_check([e], [update], ckr, n0, n4, 0.6, period, t_tdc, zero)[0]


def test_count_check_right_and_wrong_counts():
    case = count_case(+2.0)
    assert check(2, case)["ok"]
    assert check(2, case)["diff"] == pytest.approx(80e-12, abs=0.5e-12)
    # a swapped sign and a factor of 2 are wrong counts
    assert not check(-2, case)["ok"]
    assert not check(4, case)["ok"]
    case = count_case(-3.7)
    assert check(-4, case)["ok"]
    assert not check(4, case)["ok"]
    case = count_case(+1.5)
    assert not check(4, case)["ok"]


def test_count_check_holds_a_reading_to_half_a_step():
    # a reading of 2 at one step is wrong, and so is 1 at two steps, either sign
    for sign in (+1, -1):
        one, two = count_case(sign * 1.0), count_case(sign * 2.0)
        assert check(sign * 1, one)["ok"] and check(sign * 2, two)["ok"]
        assert not check(sign * 2, one)["ok"]
        assert not check(sign * 1, two)["ok"]
        assert check(sign * 1, one)["expected"] == sign * 1
    # 1.1 steps read as 2 was passed by a one-step tolerance; half a step and the bin edge's quarter fail it
    assert not check(2, count_case(1.1))["ok"]
    assert check(2, count_case(1.3))["ok"] and check(1, count_case(1.7))["ok"]
    assert not check(3, count_case(3.0 - 0.8))["ok"]
    assert check(4, count_case(3.3))["ok"] and not check(4, count_case(3.1))["ok"]


def test_count_check_counts_from_the_zero_bin_centre():
    zero = 20e-12
    case = count_case(+1.5)                    # 60 ps: 40 ps or one step above the centre
    assert check(1, case, zero)["ok"] and not check(2, case, zero)["ok"]
    assert check(1, case, zero)["expected"] == 1
    case = count_case(-0.5)                    # -20 ps: one step below it
    assert check(-1, case, zero)["ok"] and not check(0, case, zero)["ok"]
    assert check(0, count_case(-0.5), -zero)["ok"]


def test_count_check_takes_rising_edges():
    # n4 rises two steps late and falls two steps early: the TDC reads the rising edge, +2
    case = count_case(+2.0, fall_steps=-2.0)
    assert check(2, case)["ok"]
    assert not check(-2, case)["ok"]
    assert check(2, case)["diff"] == pytest.approx(80e-12, abs=0.5e-12)


def test_count_check_uses_the_third_ckr_edge_before_the_update():
    # n4's delay walks by one step a cycle: only the edge sampled at ckr 8 (of 0...10) reads +8 - 6 = 2
    t_tdc, period = 40e-12, 2e-9
    n0 = np.arange(12) * period + 1e-9
    n4 = n0 + (np.arange(12) - 6) * t_tdc
    ckr = n0 + 250e-12
    update = ckr[10] + 300e-12
    args = ([update], ckr, wave(n0, period / 2), wave(n4, period / 2), 0.6, period, t_tdc, 0.0)
    assert measure.count_check([2], *args)[0]["ok"]
    assert not measure.count_check([3], *args)[0]["ok"]
    assert measure.count_check([2], *args)[0]["t_sample"] == pytest.approx(ckr[8])


def test_count_check_fails_without_edges_or_with_a_bad_step():
    flat = (np.linspace(0, 4e-9, 100), np.zeros(100))
    with pytest.raises(measure.MeasureError):
        measure.count_check([0], [1e-9], [0.5e-9], flat, flat, 0.6, 2e-9, 40e-12, 0.0)
    update, ckr, n0, n4, period, t_tdc = count_case(1.0)
    for step, zero in ((0.0, 0.0), (-40e-12, 0.0), (40e-12, float("nan"))):
        with pytest.raises(measure.MeasureError):
            measure.count_check([1], [update], ckr, n0, n4, 0.6, period, step, zero)


# ---- the start in lock's window and figures

def hold_cols(rise_offset, fall_offset, change_at=None, period=T, cycles=40):
    """Waveforms of a start in lock: clk0 at period, clk90 T/4 later on its rising edge plus
    rise_offset and on its falling edge plus fall_offset; n0..n4 a quarter period apart; reg1 to
    reg4 at one word, reg3 moving to another at change_at; 2 mA from 1.2 V."""
    r0 = 1e-9 + np.arange(cycles) * period
    high90 = period / 2 + fall_offset - rise_offset
    cols = {"clk0": wave(r0, period / 2), "clk90": wave(r0 + period / 4 + rise_offset, high90)}
    for k in range(5):
        cols[f"xdut.n{k}"] = wave(r0 + k * period / 4, period / 2)
    t = cols["clk0"][0]
    for k in range(5):
        tk, vk = cols[f"xdut.n{k}"]
        cols[f"xdut.n{k}"] = (t, np.interp(t, tk, vk))
    tt, vt = cols["clk90"]
    cols["clk90"] = (t, np.interp(t, tt, vt))
    for j in range(1, 5):
        value = np.full_like(t, 300.0)
        if j == 3 and change_at is not None:
            value[t >= change_at] = 301.0
        cols[f"reg{j}"] = (t, value)
    cols["isup"] = (t, np.full_like(t, 2e-3))
    cols["vdds"] = (t, np.full_like(t, 1.2))
    edges = 1.5e-9 + np.arange(0, cycles - 2, 8) * period
    return cols, edges


def test_hold_figures_rise_and_fall_offsets_apart():
    cols, edges = hold_cols(+3e-12, -7e-12)
    e = np.zeros(edges.size, int)
    figures, verdict = measure.hold_figures(cols, edges, e, T, 0.6, 2)
    assert verdict["ok"]
    assert figures["static_error_ps"] == pytest.approx(3.0, abs=0.3)
    assert figures["static_error_fall_ps"] == pytest.approx(7.0, abs=0.3)
    assert figures["dj_pp_ps"] < 0.5 and figures["dj_fall_pp_ps"] < 0.5
    assert figures["power_mw"] == pytest.approx(2.4, rel=0.01)
    assert figures["hold_seg1_ps"] == pytest.approx(T / 4 * 1e12, abs=0.5)
    assert figures["hold_window_ns"] == pytest.approx(32 * T * 1e9)     # no change: from the first edge
    # the other way round
    figures, _ = measure.hold_figures(*hold_cols(-7e-12, +3e-12)[:1], edges, e, T, 0.6, 2)
    assert figures["static_error_ps"] == pytest.approx(7.0, abs=0.3)
    assert figures["static_error_fall_ps"] == pytest.approx(3.0, abs=0.3)


def test_hold_window_word_change_inside_and_outside():
    cols, edges = hold_cols(0.0, 0.0, change_at=1.5e-9 + 4 * T)       # before the second edge
    e = np.zeros(edges.size, int)
    figures, verdict = measure.hold_figures(cols, edges, e, T, 0.6, 2)
    assert verdict["ok"] and verdict["changes"] == []
    assert verdict["window"] == (edges[1], edges[-1]) and figures["hold_window_ns"] == pytest.approx(24 * T * 1e9)
    cols, _ = hold_cols(0.0, 0.0, change_at=edges[-2] + 3 * T)        # inside the last two periods
    figures, verdict = measure.hold_figures(cols, edges, e, T, 0.6, 2)
    assert not verdict["ok"] and len(verdict["changes"]) == 1
    assert figures["hold_window_register_changes"] == 1
    cols, _ = hold_cols(0.0, 0.0, change_at=edges[-1] + 2 * T)        # after the last edge: no window
    assert not measure.hold_figures(cols, edges, e, T, 0.6, 2)[1]["ok"]


def test_hold_window_readings():
    edges = np.arange(5) * 8 * T
    # no change: the window runs from the first edge, and every reading after it counts
    verdict = measure.hold_window(edges, [0, 0, 0, 0, 0], [], 2)
    assert verdict["ok"] and verdict["window"] == (edges[0], edges[4])
    for bad in ([0, 0, 0, 1, 0], [0, 1, 0, 0, 0], [0, 0, 0, 0, -1]):
        verdict = measure.hold_window(edges, bad, [], 2)
        assert not verdict["ok"] and verdict["nonzero"] == 1
    # a correction before the window: readings up to its first edge are not judged
    verdict = measure.hold_window(edges, [4, 2, 0, 0, 0], [edges[1] + T, edges[1] + 3 * T], 2)
    assert verdict["ok"] and verdict["window"] == (edges[2], edges[4]) and verdict["readings"] == [0, 0]
    # a change too late for two whole periods after it
    verdict = measure.hold_window(edges, [0, 0, 0, 0, 0], [edges[2] + T], 2)
    assert not verdict["ok"] and verdict["changes"] == [edges[2] + T]
    with pytest.raises(measure.MeasureError):
        measure.hold_window(edges[:2], [0, 0], [], 2)
    with pytest.raises(measure.MeasureError):
        measure.hold_window(edges, [0, 0, 0], [], 2)


def test_register_changes():
    t = np.arange(6.0)
    assert list(measure.changes(t, [5, 5, 5, 9, 9, 9])) == [3.0]
    assert list(measure.changes(t, [5.0] * 6)) == []
    with pytest.raises(measure.MeasureError):
        measure.changes(t, [5, 5, float("nan"), 5, 5, 5])


# ---- the hand-over's clk90 glitch

def glitch_case(old, first, new, period=T, cycles=12, load_cycle=5):
    """clk0 edges every period; clk90 edges at delay old before the load, first on the edge after
    it, new from then on (seconds)."""
    t0 = 1e-9 + np.arange(cycles) * period
    delays = np.array([old] * load_cycle + [first] + [new] * (cycles - load_cycle - 1))
    t_load = t0[load_cycle] - period / 2
    return t0, t0 + delays, t_load


def test_handover_glitch_known_answer_and_inside():
    q = T / 4
    assert measure.handover_glitch(*glitch_case(q, q + 30e-12, q + 10e-12), T) == pytest.approx(20e-12)
    assert measure.handover_glitch(*glitch_case(q, q + 5e-12, q + 10e-12), T) == 0.0
    assert measure.handover_glitch(*glitch_case(q + 10e-12, q + 10e-12, q), T) == 0.0


def test_handover_glitch_both_sides_both_orders():
    q = T / 4
    # below the interval on an upward step, above it on a downward one
    assert measure.handover_glitch(*glitch_case(q, q - 8e-12, q + 10e-12), T) == pytest.approx(8e-12)
    assert measure.handover_glitch(*glitch_case(q + 10e-12, q - 8e-12, q), T) == pytest.approx(8e-12)
    assert measure.handover_glitch(*glitch_case(q + 10e-12, q + 14e-12, q), T) == pytest.approx(4e-12)
    assert measure.handover_glitch(*glitch_case(q, q + 14e-12, q + 10e-12), T) == pytest.approx(4e-12)


def test_handover_glitch_garbled_input_fails():
    t0, t90, t_load = glitch_case(T / 4, T / 4, T / 4)
    with pytest.raises(measure.MeasureError):
        measure.handover_glitch(t0, t90, float("nan"), T)
    with pytest.raises(measure.MeasureError):
        measure.handover_glitch(t0, t90, t90[-1] - 1e-12, T)           # one edge after the load
    with pytest.raises(measure.MeasureError):
        measure.handover_glitch(t0, [], t_load, T)
    with pytest.raises(measure.MeasureError):
        measure.handover_glitch(t0[:2], t90, t_load, T)                 # no clk0 edge for the edges around it


def word(c, f):
    return c | ((f & 1) << 3) | (((f >> 1) & 1) << 4) | (((1 << (f >> 2)) - 1) << 5)


def test_sign_check_right_and_wrong_moves_in_both_directions():
    words = [word(3, 30), word(3, 27), word(3, 25)]
    regs = [[w] * 4 for w in words]
    assert measure.sign_check([0, 3, 2], words, regs, 17)["errors"] == 0
    assert measure.sign_check([0, -3, 2], words, regs, 17)["errors"] == 1
    up = [word(3, 25), word(3, 27), word(3, 30)]
    assert measure.sign_check([0, -2, -3], up, [[w] * 4 for w in up], 17)["errors"] == 0
    assert measure.sign_check([0, 2, -3], up, [[w] * 4 for w in up], 17)["errors"] == 1
    # a reading of 2 steps that moves nothing, and a zero reading that moves the word
    still = [word(3, 30)] * 3
    assert measure.sign_check([0, 2, 0], still, [[w] * 4 for w in still], 17)["errors"] == 1
    assert measure.sign_check([0, 0, 0], words, regs, 17)["errors"] == 2


def test_sign_check_registers_and_hand_over():
    words = [word(2, 56), word(3, 40)]          # J 90 -> 91 with N_cs 17: the hand-over upwards
    regs = [[words[0]] * 4, [words[1]] * 4]
    result = measure.sign_check([0, -2], words, regs, 17, +1)
    assert result["errors"] == 0 and result["coarse_loads"] == 1 and result["register_errors"] == 0
    assert measure.sign_check([0, -2], words, regs, 17, -1)["coarse_loads"] == 0
    down = [word(3, 7), word(2, 14)]            # J 58 -> 48: the hand-over downwards on a late reading
    result = measure.sign_check([0, 4], down, [[w] * 4 for w in down], 17, -1)
    assert result["errors"] == 0 and result["coarse_loads"] == 1
    stale = [[words[0]] * 4, [words[0]] + [words[1]] * 3]   # reg1 ignored its enable
    assert measure.sign_check([0, -2], words, stale, 17)["register_errors"] == 1


def test_sign_check_pairs_a_reading_with_the_word_two_updates_on():
    # reading k sets the word of update k + 1: a late reading at update 1 moves the word at update 2
    words = [word(3, 30), word(3, 30), word(3, 27), word(3, 27)]
    regs = [[w] * 4 for w in words]
    result = measure.sign_check([0, 3, 0, 0], words, regs, 17, delay=1)
    assert result["errors"] == 0 and result["checked"] == 3
    assert measure.sign_check([0, -3, 0, 0], words, regs, 17, delay=1)["errors"] == 1
    # read at once (delay 0), the same words are wrong twice
    assert measure.sign_check([0, 3, 0, 0], words, regs, 17)["errors"] == 2


def test_pulse_widths_and_runts():
    period = 2e-9
    rises = np.arange(10) * period
    falls = rises + period / 2
    assert measure.pulse_widths(rises, falls, (0, 20e-9)) == pytest.approx([1e-9] * 10)
    assert measure.runts(rises, falls, period, (0, 19e-9)) == 0
    narrow = falls.copy()
    narrow[4] = rises[4] + 0.3e-9
    assert measure.runts(rises, narrow, period, (0, 19e-9)) == 1
    # two cycles swallowed
    keep = np.r_[0:3, 5:10]
    assert measure.runts(rises[keep], falls[keep], period, (0, 19e-9)) >= 1
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths([], [], (0, 1))


def test_missing_rises_counts_gaps_and_both_ends():
    period = 2e-9
    rises = np.arange(20) * period + 0.5e-9
    window = (-1e-9, 20 * period)
    assert measure.missing_rises(rises, period, window) == 0
    assert measure.missing_rises(np.delete(rises, [5, 6, 12]), period, window) == 3
    # a lost first or last edge counts as well as one inside
    assert measure.missing_rises(rises[1:], period, window) == 1
    assert measure.missing_rises(rises[:-2], period, window) == 2
    # half a period late is not a lost edge
    assert measure.missing_rises(rises + period / 2, period, window) == 0
