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


def step_columns(period, words, diff, load_at, step=5e-12):
    """n0, n4 and reg1 to reg4 for 31 periods; reg(j) takes period k's word load_at + j ps after
    that period's n0 edge."""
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
            inside = (t >= r + load_at + j * 1e-12) & (t < r + period + load_at + j * 1e-12)
            regs[j][inside] = w
    return {"xdut.n0": (t, 1.2 * n0), "xdut.n4": (t, 1.2 * n4), **{f"reg{j}": (t, regs[j]) for j in range(1, 5)}}


def test_line_moves_known_answer():
    period = 2e-9
    words = [word(2, 30)] * 10 + [word(2, 31)] * 10 + [word(2, 33)] * 10
    diff = {word(2, 30): 40e-12, word(2, 31): 48e-12, word(2, 33): 64e-12}
    cols = step_columns(period, words, diff, -period / 2)
    fitted = {(2, 30): 100e-12, (2, 31): 102e-12, (2, 33): 106e-12}
    moves = agree.line_moves(cols, 0.6, period, 20, lambda c, f: fitted[(c, f)])
    assert len(moves) == 2
    assert moves[0]["measured"] == pytest.approx(8e-12, abs=0.5e-12)
    assert moves[1]["measured"] == pytest.approx(16e-12, abs=0.5e-12)
    assert moves[0]["fitted"] == pytest.approx(8e-12) and moves[1]["fitted"] == pytest.approx(16e-12)
    assert all(agree.move_ok(m, 40e-12) for m in moves)


def test_settling_pair_cuts_the_model_to_the_settling_window():
    # the model ran on to a new final value that the settling run's window never reaches
    model = [20] * 2 + [18, 16] + [15] * 12 + [12] * 20
    transistors = [20] * 3 + [19, 17, 16] + [15] * 8
    assert agree.settling_pair(model, 2, transistors, 3) == (1, 2)
    # unequal values in both orders
    assert agree.settling_pair(transistors, 3, model[:13], 2) == (2, 1)
    # uncut, the model's final value would be 12
    assert agree.settling_updates(model, 2) == 14


def test_settling_pair_model_shorter_than_the_window_fails():
    with pytest.raises(agree.AgreeError):
        agree.settling_pair([20] * 2 + [15] * 6, 2, [20] * 3 + [15] * 10, 3)


def test_n0_edges_step_after_the_named_cycles():
    rises, falls = agree.n0_edges(1e-9, 1e-9, 2e-9, 3, 0.9e-9, 1.8e-9, 12e-9)
    assert rises == pytest.approx([1e-9, 3e-9, 5e-9, 7e-9, 8.8e-9, 10.6e-9])
    assert falls == pytest.approx([2e-9, 4e-9, 6e-9, 7.9e-9, 9.7e-9, 11.5e-9])


def test_n0_source_ramps_after_the_bridge_delay():
    line = agree.n0_source(np.array([1e-9]), np.array([2e-9]), 100e-12, 1.2)
    assert line.startswith("vn0 n0 0 pwl(0 0 ")
    values = [float(x) for x in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    delay = agree.loop.BRIDGE_DELAY
    assert times == pytest.approx([0, 1e-9 + delay, 1.1e-9 + delay, 2e-9 + delay, 2.1e-9 + delay], abs=1e-18)
    assert levels == [0, 0, 1.2, 1.2, 0]


def clock(period, count, lost=(), start=1e-9, step=10e-12):
    """A square wave of `count` periods with the named pulses left out."""
    t = np.arange(0, start + (count + 1) * period, step)
    v = np.zeros_like(t)
    for k in range(count):
        if k not in lost:
            r = start + k * period
            v[(t >= r) & (t < r + period / 2)] = 1.2
    return t, v


def test_missing_edges_counts_lost_pulses():
    period = 2e-9
    cols = {"a": clock(period, 20), "b": clock(period, 20, lost=(5, 6, 12))}
    window = (1e-9, 1e-9 + 19 * period)
    assert agree.missing_edges(cols, ["a", "b"], period, window, 0.6) == {"a": 0, "b": 3}
    cols = {"a": clock(period, 20, lost=(3,)), "b": clock(period, 20)}
    assert agree.missing_edges(cols, ["a", "b"], period, window, 0.6) == {"a": 1, "b": 0}


def fake_settle_deck(text):
    def settle_deck(folder, period, vdd, vvp, core, edge, updates, stop=None):
        path = folder / "loop.sp"
        path.write_text(text)
        return path, ["ck_upd", "n0", "n1", "tdcb"]
    return settle_deck


def test_step_deck_moves_n0_off_the_cosimulation(tmp_path, monkeypatch):
    text = ("adacn [d_n0 d_n1 d_n2 d_n3 d_n4] [n0 n1 n2 n3 n4] dacn\n"
            "wrdata loop.txt v(ck_upd) v(n0) v(n1) tdcb\n")
    monkeypatch.setattr(agree.loop, "settle_deck", fake_settle_deck(text))
    deck, names = agree.step_deck(tmp_path, 2e-9, 1.2, None, None, 100e-12, 1e-7, "vn0 n0 0 pwl(0 0)")
    written = deck.read_text()
    assert "[n0_cosim n1 n2 n3 n4] dacn\nvn0 n0 0 pwl(0 0)\n" in written
    assert "v(n0) v(n0_cosim) v(n1)" in written
    assert names == ["ck_upd", "n0", "n0_cosim", "n1", "tdcb"]


def test_step_deck_unexpected_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(agree.loop, "settle_deck", fake_settle_deck("wrdata loop.txt v(n0) v(n1)\n"))
    with pytest.raises(agree.AgreeError):
        agree.step_deck(tmp_path, 2e-9, 1.2, None, None, 100e-12, 1e-7, "vn0 n0 0 pwl(0 0)")


def test_first_reading_after_the_step():
    t_from, t_to = 2e-9, 1.8e-9
    n0 = np.r_[1e-9 + t_from * np.arange(6), 11e-9 + t_to * np.arange(1, 12)]
    ckr = n0 + 0.3e-9
    updates = ckr[[3, 5, 6, 9]] + 2.5 * t_to    # each third ckr edge after the one it reads
    # the reading sampled at the step's n0 edge (11 ns) measured the last long period
    assert agree.first_reading_after(n0, ckr, updates, t_from, t_to) == 2
    # one update whose reading closes the first short period
    later = ckr[[4, 6, 10]] + 2.5 * t_to
    assert agree.first_reading_after(n0, ckr, later, t_from, t_to) == 1


def test_first_reading_after_no_step_or_two_steps_fails():
    t = 1e-9 + 2e-9 * np.arange(10)
    with pytest.raises(agree.AgreeError):
        agree.first_reading_after(t, t + 0.3e-9, t[5:] + 4e-9, 2e-9, 1.8e-9)
    back = np.r_[t[:5], t[4] + 1.8e-9 * np.arange(1, 4), t[4] + 5.4e-9 + 2e-9 * np.arange(1, 3)]
    with pytest.raises(agree.AgreeError):
        agree.first_reading_after(back, back + 0.3e-9, back[5:] + 4e-9, 2e-9, 1.8e-9)


def test_line_moves_skip_passages_with_a_register_change():
    period = 2e-9
    words = [word(2, 30), word(2, 31)] * 15
    diff = {word(2, 30): 40e-12, word(2, 31): 48e-12}
    # the word alternates each period and loads while each edge passes the line: no passage counts
    assert agree.line_moves(step_columns(period, words, diff, period / 2), 0.6, period, 20, lambda c, f: 0.0) == []
