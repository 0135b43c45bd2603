"""Known-answer tests of the loop bench's measurements (benches/loop/measure.py)."""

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


def test_joint_code():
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


def test_update_readings_sample_before_the_edge():
    t = np.linspace(0, 100e-9, 10001)
    t_upd = [20e-9, 40e-9, 60e-9]
    # five tdc bits high before 30 ns, then three (e = +1, then -1)
    bits = [(t, np.where(t < 30e-9, 1.2, 1.2 * (k < 3))) if k < 5 else (t, np.zeros_like(t)) for k in range(8)]
    word = [(t, np.full_like(t, 1.2 if k in (0, 3) else 0.0)) for k in range(20)]
    e, words = measure.update_readings(t_upd, bits, word, 0.6, 0.1e-9)
    assert list(e) == [1, -1, -1]
    assert words == [0b1001] * 3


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
