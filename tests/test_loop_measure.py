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


def count_case(diff_steps, t_tdc=40e-12, period=2e-9, cycles=12):
    """n0 every period, n4 late by diff_steps TDC steps, ckr 250 ps after n0, an update after ckr 11."""
    n0 = np.arange(cycles) * period + 1e-9
    n4 = n0 + diff_steps * t_tdc
    ckr = n0 + 250e-12
    update = ckr[10] + 300e-12
    return update, ckr, n0, n4, period, t_tdc


def test_count_check_right_and_wrong_counts():
    update, ckr, n0, n4, period, t_tdc = count_case(+2.0)
    assert [c["ok"] for c in measure.count_check([2], [update], ckr, n0, n4, period, t_tdc)] == [True]
    assert measure.count_check([2], [update], ckr, n0, n4, period, t_tdc)[0]["diff"] == pytest.approx(80e-12)
    # a swapped sign and a factor of 2 are wrong counts
    assert [c["ok"] for c in measure.count_check([-2], [update], ckr, n0, n4, period, t_tdc)] == [False]
    assert [c["ok"] for c in measure.count_check([4], [update], ckr, n0, n4, period, t_tdc)] == [False]
    update, ckr, n0, n4, period, t_tdc = count_case(-3.4)
    assert [c["ok"] for c in measure.count_check([-4], [update], ckr, n0, n4, period, t_tdc)] == [True]
    assert [c["ok"] for c in measure.count_check([4], [update], ckr, n0, n4, period, t_tdc)] == [False]
    update, ckr, n0, n4, period, t_tdc = count_case(+1.5)
    assert [c["ok"] for c in measure.count_check([4], [update], ckr, n0, n4, period, t_tdc)] == [False]


def test_count_check_uses_the_third_ckr_edge_before_the_update():
    # n4's delay walks by one step a cycle: only the edge sampled at ckr 8 (of 0...10) reads +8 - 6 = 2
    t_tdc, period = 40e-12, 2e-9
    n0 = np.arange(12) * period + 1e-9
    n4 = n0 + (np.arange(12) - 6) * t_tdc
    ckr = n0 + 250e-12
    update = ckr[10] + 300e-12
    assert measure.count_check([2], [update], ckr, n0, n4, period, t_tdc)[0]["ok"]
    assert not measure.count_check([4], [update], ckr, n0, n4, period, t_tdc)[0]["ok"]


def test_count_check_fails_without_edges():
    with pytest.raises(measure.MeasureError):
        measure.count_check([0], [1e-9], [0.5e-9], [0.1e-9], [0.1e-9], 2e-9, 40e-12)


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
