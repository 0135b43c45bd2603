# ------------------------------------------------------------------------------------------------
# test_agree.py  Known answers for the agree bench's settling time and line moves
# ------------------------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "model"))
import agree  # noqa: E402

TAIL = [16] * agree.SETTLE_TAIL


def test_settling_updates_known_answer():
    joints = [10] * 4 + [12, 14, 15, 16, 17, 16] + TAIL
    assert agree.settling_updates(joints, 4) == 2          # 15 is inside the band of one code
    assert agree.settling_updates(joints, 4, band=0) == 5  # 17 leaves it once more
    # a step downwards takes the same count
    down = [32 - j for j in joints]
    assert agree.settling_updates(down, 4) == 2
    # settled at once
    assert agree.settling_updates([16] * 4 + TAIL, 4) == 0


def test_settling_updates_late_excursion_counts():
    joints = [10] * 4 + [16] * 3 + [19] + TAIL
    assert agree.settling_updates(joints, 4) == 4


def test_settling_updates_never_settled_or_short_fails():
    with pytest.raises(agree.AgreeError):
        agree.settling_updates([10] * 4 + list(range(12, 12 + agree.SETTLE_TAIL)), 4)
    with pytest.raises(agree.AgreeError):
        agree.settling_updates([10] * 4, 4)
    with pytest.raises(agree.AgreeError):
        agree.settling_updates([10] * 4 + [float("nan")] + TAIL, 4)


def test_settling_error_both_orders():
    assert agree.settling_error_pct(12, 10) == pytest.approx(20.0)
    assert agree.settling_error_pct(8, 10) == pytest.approx(20.0)
    assert agree.settling_error_pct(10, 8) == pytest.approx(25.0)
    with pytest.raises(agree.AgreeError):
        agree.settling_error_pct(5, 0)


def test_move_ok_tolerance():
    t_tdc = 40e-12
    fitted = 20e-12
    assert agree.move_ok({"measured": 20e-12, "fitted": fitted}, t_tdc)
    assert agree.move_ok({"measured": 32e-12, "fitted": fitted}, t_tdc)        # 12 < 7 + 6 ps
    assert not agree.move_ok({"measured": 40e-12, "fitted": fitted}, t_tdc)    # twice the fit
    assert not agree.move_ok({"measured": -20e-12, "fitted": fitted}, t_tdc)   # the other way
    assert not agree.move_ok({"measured": 110e-12, "fitted": fitted}, t_tdc)   # a coarse step


def word(c, f):
    return c | ((f & 1) << 3) | (((f >> 1) & 1) << 4) | (((1 << (f >> 2)) - 1) << 5)


def test_line_moves_known_answer():
    period, step = 2e-9, 5e-12
    words = [word(2, 30)] * 10 + [word(2, 31)] * 10 + [word(2, 33)] * 10
    diff = {word(2, 30): 40e-12, word(2, 31): 48e-12, word(2, 33): 64e-12}
    t = np.arange(0, 32 * period, step)
    n0 = np.zeros_like(t)
    n4 = np.zeros_like(t)
    regs = {j: np.zeros_like(t) for j in range(1, 5)}
    for k in range(31):
        r = 1e-9 + k * period
        n0 += np.clip((t - r) / 30e-12 + 0.5, 0, 1) - np.clip((t - r - period / 2) / 30e-12 + 0.5, 0, 1)
        w = words[min(k, 29)]
        r4 = r + period + diff[w]
        n4 += np.clip((t - r4) / 30e-12 + 0.5, 0, 1) - np.clip((t - r4 - period / 2) / 30e-12 + 0.5, 0, 1)
        for j in range(1, 5):
            inside = (t >= r - period / 2 + j * 1e-12) & (t < r + period / 2 + j * 1e-12)
            regs[j][inside] = w
    cols = {"xdut.n0": (t, 1.2 * n0), "xdut.n4": (t, 1.2 * n4), **{f"reg{j}": (t, regs[j]) for j in range(1, 5)}}
    fitted = {(2, 30): 100e-12, (2, 31): 102e-12, (2, 33): 106e-12}
    moves = agree.line_moves(cols, 0.6, period, 20, lambda c, f: fitted[(c, f)])
    assert len(moves) == 2
    assert moves[0]["measured"] == pytest.approx(8e-12, abs=0.5e-12)
    assert moves[1]["measured"] == pytest.approx(16e-12, abs=0.5e-12)
    assert moves[0]["fitted"] == pytest.approx(8e-12) and moves[1]["fitted"] == pytest.approx(16e-12)
    assert all(agree.move_ok(m, 40e-12) for m in moves)
