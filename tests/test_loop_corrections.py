# ------------------------------------------------------------------------------------------------
# test_loop_corrections.py  Known answers for the loop bench's rerun word and off-lock move
# ------------------------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import blocks   # noqa: E402
import measure  # noqa: E402

PS = 1e-12
ZERO = 6 * PS
STEP = 12 * PS          # n4 - n0 a fine code


def reading(t_sample, diff_ps, e):
    return {"t": t_sample + 5e-9, "t_sample": t_sample, "e": e, "diff": diff_ps * PS}


def word(c, f):
    return c | ((f & 1) << 3) | (((f >> 1) & 1) << 4) | (((1 << (f >> 2)) - 1) << 5)


# ---- chain slope

def test_chain_slope_known_answer_in_any_order():
    chain = {(2, f): {"diff_ps": -30.0 + 12.0 * (f - 40)} for f in range(40, 48)}
    assert measure.chain_slope(chain) == pytest.approx(STEP)
    backwards = dict(sorted(chain.items(), reverse=True))
    assert measure.chain_slope(backwards) == pytest.approx(STEP)


def test_chain_slope_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.chain_slope({(2, 40): {"diff_ps": 1.0}})
    with pytest.raises(measure.MeasureError):
        measure.chain_slope({(2, 40): {"diff_ps": 10.0}, (2, 41): {"diff_ps": 0.0}})     # falls with F
    with pytest.raises(measure.MeasureError):
        measure.chain_slope({(2, 40): {"diff_ps": 0.0}, (3, 41): {"diff_ps": 10.0}})     # two coarse codes
    with pytest.raises(measure.MeasureError):
        measure.chain_slope({(2, 40): {"diff_ps": 0.0}, (2, 41): {"diff_ps": math.nan}})


# ---- the start in lock's rerun word

def test_hold_correction_centres_the_span_read_at_the_start_word():
    # early by two codes: a span of -23.9 to -14.6 ps, middle -19.25, 25.25 ps or 2.1 codes below the centre
    count = [reading(11e-9, -14.6, 0), reading(31e-9, -23.3, -1), reading(51e-9, -23.9, -1)]
    assert measure.hold_correction(count, math.inf, (6, 42), (6, 42), ZERO, STEP) == ((6, 44), "span")
    # late the same way: the move turns round
    late = [reading(11e-9, 2 * 6.0 + 14.6, 0), reading(31e-9, 2 * 6.0 + 23.9, 1)]
    assert measure.hold_correction(late, math.inf, (6, 42), (6, 42), ZERO, STEP) == ((6, 40), "span")


def test_hold_correction_takes_only_readings_before_the_first_register_change():
    # the last reading measured the moved word and is left out: span 13.5 to 24.7, one code down
    count = [reading(10e-9, 24.7, 1), reading(23e-9, 13.5, 0), reading(37e-9, -5.0, 0)]
    assert measure.hold_correction(count, 29e-9, (0, 50), (0, 49), 5.95 * PS, 18.7 * PS) == ((0, 49), "span")
    # read after the change, the same figures move the word less: middle 9.85, no code
    code, basis = measure.hold_correction(count, 40e-9, (0, 50), (0, 49), 5.95 * PS, 18.7 * PS)
    assert (code, basis) == ((0, 49), "logic")


def test_hold_correction_falls_back_on_the_logic_word_then_the_sign():
    near = [reading(10e-9, 8.0, 1)]                      # 2 ps from the centre: no move by the span
    assert measure.hold_correction(near, math.inf, (3, 30), (3, 29), ZERO, STEP) == ((3, 29), "logic")
    assert measure.hold_correction(near, math.inf, (3, 30), (3, 30), ZERO, STEP) == ((3, 29), "sign")
    low = [reading(10e-9, 4.0, -1)]
    assert measure.hold_correction(low, math.inf, (3, 30), (3, 30), ZERO, STEP) == ((3, 31), "sign")


def test_hold_correction_garbled_fails():
    quiet = [reading(10e-9, 6.0, 0)]
    with pytest.raises(measure.MeasureError):
        measure.hold_correction(quiet, math.inf, (3, 30), (3, 30), ZERO, STEP)      # nothing to correct from
    with pytest.raises(measure.MeasureError):
        measure.hold_correction(quiet, 5e-9, (3, 30), (3, 30), ZERO, STEP)          # no reading at the start word
    with pytest.raises(measure.MeasureError):
        measure.hold_correction(quiet, math.inf, (3, 30), (3, 30), ZERO, -STEP)
    with pytest.raises(measure.MeasureError):
        measure.hold_correction([reading(10e-9, math.nan, 0)], math.inf, (3, 30), (3, 30), ZERO, STEP)
    with pytest.raises(measure.MeasureError):
        measure.hold_correction([reading(10e-9, -40.0, -1)], math.inf, (3, 62), (3, 62), ZERO, STEP)   # past F = 63


# ---- the off-lock start's move

def test_saturated_move_up_and_down():
    # early at F = 56: two saturated readings, a hand-over up with N_cs 17, then 2 more codes
    up = [word(2, 56), word(3, 41), word(3, 43)]            # J 90 -> 92 -> 94
    readings, saturated, move = measure.saturated_move([-4, -4, -2], up, 2, 17, +1, 2)
    assert readings == [-4, -4] and saturated and move == 4
    down = [word(3, 7), word(2, 21), word(2, 18)]           # J 58 -> 55 -> 52, late
    readings, saturated, move = measure.saturated_move([4, 4, 1], down, 2, 17, -1, 2)
    assert saturated and move == 6
    # the other way round the move is negative, and a reading short of 4 is not saturated
    assert measure.saturated_move([-4, -4], up, 2, 17, -1, 2)[1:] == (False, -4)
    assert measure.saturated_move([-4, -3], up, 2, 17, +1, 2)[1] is False


def test_saturated_move_counts_only_the_stale_readings_words():
    words = [word(2, 56), word(3, 41), word(3, 43), word(3, 50)]
    assert measure.saturated_move([-4, -4, -4], words, 3, 17, +1, 2)[2] == 4
    assert measure.saturated_move([-4, -4, -4], words, 3, 17, +1, 3)[2] == 11


def test_saturated_move_garbled_fails():
    up = [word(2, 56), word(3, 41), word(3, 43)]
    with pytest.raises(measure.MeasureError):
        measure.saturated_move([-4, -4], up, 1, 17, +1, 2)       # the second word not checked in the registers
    with pytest.raises(measure.MeasureError):
        measure.saturated_move([-4], up, 2, 17, +1, 2)
    with pytest.raises(measure.MeasureError):
        measure.saturated_move([-4, -4], up[:2], 2, 17, +1, 2)
    with pytest.raises(measure.MeasureError):
        measure.saturated_move([-4, -4], up, 2, 17, 0, 2)


# ---- shorter block runs

def test_line_end_codes_cover_every_coarse_code_and_the_slew_code():
    codes = blocks.line_end_codes()
    assert len(codes) == len(set(codes)) == 2 * blocks.NC + 1
    assert all((c, 0) in codes and (c, blocks.NF - 1) in codes for c in range(blocks.NC))
    assert blocks.SLEW_CODE in codes
    grid = {code: (100.0 + 80 * code[0] + 2 * code[1], 101.0 + 80 * code[0] + 2 * code[1]) for code in codes}
    full = blocks.full_table(grid)
    assert full["rise"][5][40] == pytest.approx(100.0 + 400 + 80)
    assert full["fall"][3][17] == pytest.approx(101.0 + 240 + 34)


def test_loop_tdc_sweep_holds_zero_and_bad_sweeps_fail(tmp_path):
    assert 0 in blocks.LOOP_TDC_SWEEP_PS and len(blocks.LOOP_TDC_SWEEP_PS) == 16
    with pytest.raises(blocks.BlockError):
        blocks.tdc_step_sweep(tmp_path, 1.2, [-6, 6, 12])          # no zero
    with pytest.raises(blocks.BlockError):
        blocks.tdc_step_sweep(tmp_path, 1.2, [0, 6])
