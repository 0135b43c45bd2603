"""Tests of benches/seg_post.py on tables with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import seg_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), 'cases')


def linear(d0=200e-12, dc=70e-12, df=4e-12):
    return [[d0 + c * dc + f * df for f in range(64)] for c in range(8)]


def bench_codes():
    """The codes benches/seg.sp measures: every F at C = 0, every fourth F and 63 at C = 7, and
    C = 1..6 at F = 0 and F = 63."""
    codes = [(0, f) for f in range(64)] + [(7, f) for f in list(range(0, 64, 4)) + [63]]
    return codes + [(c, 0) for c in range(1, 7)] + [(c, 63) for c in range(1, 7)]


def write(tmp_path, d, codes=None):
    codes = codes or [(c, f) for c in range(8) for f in range(64)]
    p = tmp_path / 'seg_delays.txt'
    p.write_text(''.join(f'{c} {f} {d[c][f]:.6e}\n' for c, f in codes))
    return str(p)


def test_linear_known_answer(tmp_path):
    fig = seg_post.figures(seg_post.read_table(write(tmp_path, linear())))
    assert fig['dc_ps'] == pytest.approx(70, rel=1e-4)
    assert fig['df_ps'] == pytest.approx(4, rel=1e-4)
    assert fig['d00_ps'] == pytest.approx(200, rel=1e-4)
    assert fig['span_ps'] == pytest.approx(7 * 70 + 63 * 4, rel=1e-4)
    assert fig['fine_overlap'] == pytest.approx(63 * 4 / 70, rel=1e-4)
    # J(D) = (D - d0) / df on a linear line; J_max = 7 * 17.5 + 63 = 185.5
    assert fig['margin_short_pct'] == pytest.approx(100 * (217 / 4) / 185.5, rel=1e-3)
    assert fig['margin_long_pct'] == pytest.approx(100 * (185.5 - 425 / 4) / 185.5, rel=1e-3)


def test_bench_sweep_known_answer(tmp_path):
    """The bench's own sparse sweep gives the same figures as the full table on a linear line."""
    fig = seg_post.figures(seg_post.read_table(write(tmp_path, linear(), bench_codes())))
    assert fig['dc_ps'] == pytest.approx(70, rel=1e-4)
    assert fig['df_ps'] == pytest.approx(4, rel=1e-4)
    assert fig['fine_overlap'] == pytest.approx(63 * 4 / 70, rel=1e-4)
    assert fig['fine_inl_lsb'] == pytest.approx(0, abs=1e-3)
    assert fig['margin_short_pct'] == pytest.approx(100 * (217 / 4) / 185.5, rel=1e-3)
    assert fig['margin_long_pct'] == pytest.approx(100 * (185.5 - 425 / 4) / 185.5, rel=1e-3)


def test_sparse_row_interpolates_between_measured_codes(tmp_path):
    """Lock point in row 3, measured only at F = 0 and 63: linear between them."""
    d = linear(d0=200e-12, dc=70e-12, df=4e-12)
    fig = seg_post.figures(seg_post.read_table(write(tmp_path, d, bench_codes())))
    # 417 ps lies in row 3 (D(3, 0) = 410 ps): F = 7 / 4 = 1.75 -> J = 3 * 17.5 + 1.75
    assert fig['margin_short_pct'] == pytest.approx(100 * (3 * 17.5 + 1.75) / 185.5, rel=1e-4)


@pytest.mark.parametrize('first,second', [(1.0, 2.5), (2.5, 1.0)])
def test_inl_and_dnl_take_the_worst_either_order(first, second):
    d = linear()
    d[0][20] += first * 4e-12
    d[0][40] += second * 4e-12
    fig = seg_post.figures(d)
    assert fig['fine_inl_lsb'] == pytest.approx(2.5, rel=1e-6)
    assert fig['fine_dnl_lsb'] == pytest.approx(2.5, rel=1e-6)


def test_missing_required_code_fails(tmp_path):
    codes = [cf for cf in bench_codes() if cf != (3, 63)]
    with pytest.raises(ValueError):
        seg_post.read_table(write(tmp_path, linear(), codes))


def test_repeated_code_fails(tmp_path):
    with pytest.raises(ValueError):
        seg_post.read_table(write(tmp_path, linear(), bench_codes() + [(0, 5)]))


def test_factor_two_in_fine_step_is_seen(tmp_path):
    a = seg_post.figures(linear(df=4e-12))
    b = seg_post.figures(linear(df=8e-12))
    assert b['df_ps'] == pytest.approx(2 * a['df_ps'], rel=1e-6)
    assert b['fine_overlap'] == pytest.approx(2 * a['fine_overlap'], rel=1e-6)


def test_short_lock_below_range_gives_negative_margin():
    fig = seg_post.figures(linear(d0=450e-12))
    assert fig['margin_short_pct'] < 0


def test_long_lock_above_range_gives_negative_margin():
    fig = seg_post.figures(linear(d0=100e-12, dc=40e-12, df=2e-12))
    assert fig['margin_long_pct'] < 0


@pytest.mark.parametrize('weak', [1, 5])
def test_overlap_takes_the_worst_row_either_order(weak):
    d = linear()
    # row `weak` gets a larger coarse step to the next row: its overlap is the smallest
    for c in range(weak + 1, 8):
        for f in range(64):
            d[c][f] += 30e-12
    fig = seg_post.figures(d)
    assert fig['fine_overlap'] == pytest.approx(63 * 4 / 100, rel=1e-4)


def test_fine_sign_swapped_fails():
    d = [[200e-12 + c * 70e-12 - f * 1e-12 for f in range(64)] for c in range(8)]
    with pytest.raises(ValueError):
        seg_post.figures(d)


def test_missing_code_fails(tmp_path):
    p = write(tmp_path, linear())
    lines = open(p).read().splitlines()[:-1]
    open(p, 'w').write('\n'.join(lines) + '\n')
    with pytest.raises(ValueError):
        seg_post.read_table(p)


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        seg_post.read_table(os.path.join(CASES, 'seg_delays_garbled.txt'))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        seg_post.read_table(str(tmp_path / 'none.txt'))
    assert True


def test_lock_code_known_answer():
    d = {(c, f): 200e-12 + c * 70e-12 + f * 4e-12 for c in range(8) for f in range(64)}
    # 417 ps: row 3 (410 ps at F = 0), F = 7 / 4 = 1.75 -> 2
    assert seg_post.lock_code(d, 417e-12) == (3, 2)
    # 625 ps: row 6 (620 ps), F = 1.25 -> 1
    assert seg_post.lock_code(d, 625e-12) == (6, 1)


def test_lock_code_below_range_clamps_to_zero():
    d = {(c, f): 450e-12 + c * 70e-12 + f * 4e-12 for c in range(8) for f in range(64)}
    assert seg_post.lock_code(d, 417e-12) == (0, 0)


@pytest.mark.parametrize('order', [0, 1])
def test_rise_fall_takes_the_worst_either_order(order):
    rise = {(0, 0): 200e-12, (7, 63): 1000e-12}
    fall = {(0, 0): 203e-12, (7, 63): 992e-12}
    if order:
        rise = dict(reversed(list(rise.items())))
    assert seg_post.rise_fall(rise, fall) == pytest.approx(8e-12)


def test_rise_fall_sign_and_factor():
    rise = {(0, 0): 200e-12}
    assert seg_post.rise_fall(rise, {(0, 0): 210e-12}) == pytest.approx(10e-12)
    assert seg_post.rise_fall(rise, {(0, 0): 190e-12}) == pytest.approx(10e-12)
    assert seg_post.rise_fall(rise, {(0, 0): 220e-12}) == pytest.approx(20e-12)


def test_rise_fall_different_codes_fail():
    with pytest.raises(ValueError):
        seg_post.rise_fall({(0, 0): 1e-10}, {(0, 1): 1e-10})
    with pytest.raises(ValueError):
        seg_post.rise_fall({}, {})


# ---- choice of the codes to run after the first run

def grid_codes():
    return list(dict.fromkeys(bench_codes() + [(3, 32)]))


def corner_table(d, extra=()):
    codes = {(c, f) for c in range(8) for f in (0, 63)} | {(3, 32)} | set(extra)
    return {(c, f): d[c][f] for c, f in codes}


def run_until_done(d, targets, rounds=5):
    """Runs codes_to_run on a known line until it asks for nothing; the table and the runs."""
    table, runs = corner_table(d), []
    for _ in range(rounds):
        need = seg_post.codes_to_run(table, grid_codes(), targets)
        if not need:
            return table, runs
        runs.append(need)
        table.update({(c, f): d[c][f] for c, f in need})
    raise AssertionError('codes_to_run did not settle')


def test_sparse_row_needs_only_the_lock_code():
    # 417 ps in row 3 (410 ps at F = 0, grid F 0, 32, 63): lock F = 1.75 -> 2
    d = linear()
    need = seg_post.codes_to_run(corner_table(d), grid_codes(), [417e-12])
    assert need == {(3, 2)}


def test_row_zero_brackets_by_neighbouring_codes():
    # 417 ps in row 0 when D(0, 0) = 300 ps, D(1, 0) = 440 ps: F = 117 / 4 = 29.25
    d = linear(d0=300e-12, dc=140e-12)
    table, runs = run_until_done(d, [417e-12])
    assert runs == [{(0, 28), (0, 29), (0, 30), (0, 31)}]
    assert seg_post.lock_code(table, 417e-12) == (0, 29)


def test_row_seven_brackets_by_every_fourth_code():
    # 625 ps in row 7 when D(7, 0) = 200 + 7 * 50 = 550 ps: F = 75 / 4 = 18.75 -> 19, grid 16 and 20
    d = linear(d0=200e-12, dc=50e-12)
    table, runs = run_until_done(d, [625e-12])
    assert runs == [{(7, 16), (7, 18), (7, 19), (7, 20)}]
    assert seg_post.lock_code(table, 625e-12) == (7, 19)


def test_a_lock_point_outside_the_first_bracket_takes_another_run():
    # row 7 bowed 10 ps low in the middle: the line through F = 0 and 63 misses the grid's bracket
    d = linear(d0=200e-12, dc=50e-12)
    for f in range(1, 63):
        d[7][f] -= 10e-12 * (1 - abs(f - 31.5) / 31.5)
    table, runs = run_until_done(d, [625e-12])
    full = {(c, f): d[c][f] for c, f in grid_codes()}
    assert len(runs) == 2
    assert seg_post.lock_code(table, 625e-12) == seg_post.lock_code(full, 625e-12)
    assert seg_post.lock_code(table, 625e-12) in table
    assert seg_post.figures(table)['margin_long_pct'] == pytest.approx(
        seg_post.figures(full)['margin_long_pct'], rel=1e-12)


@pytest.mark.parametrize('bump', [0.0, 0.45, -0.45])
def test_reduced_table_gives_the_full_sweep_figures(bump):
    # a bowed row 0 (INL up to 0.45 step) and a lock point there; the margins and lock codes of
    # the chosen codes must equal those of the whole grid
    d = linear(d0=300e-12, dc=140e-12)
    for f in range(64):
        d[0][f] += bump * 4e-12 * (1 - ((f - 31.5) / 31.5) ** 2)
    targets = [417e-12, 625e-12]
    table, _ = run_until_done(d, targets)
    full = {(c, f): d[c][f] for c, f in grid_codes()}
    for name in ('margin_short_pct', 'margin_long_pct', 'fine_overlap', 'dc_ps', 'df_ps', 'd00_ps', 'span_ps'):
        assert seg_post.figures(table)[name] == pytest.approx(seg_post.figures(full)[name], rel=1e-12)
    for target in targets:
        assert seg_post.lock_code(table, target) == seg_post.lock_code(full, target)


def test_a_lock_code_off_the_grid_does_not_move_the_bracket():
    d = linear()
    table = corner_table(d, extra=[(3, 2)])
    assert seg_post.codes_to_run(table, grid_codes(), [417e-12]) == set()


def test_codes_to_run_without_a_required_code_fails():
    table = corner_table(linear())
    del table[(5, 63)]
    with pytest.raises(ValueError):
        seg_post.codes_to_run(table, grid_codes(), [417e-12])


def test_row_zero_figures_only_with_the_whole_row(tmp_path):
    fig = seg_post.figures(seg_post.read_table(write(tmp_path, linear(), list(corner_table(linear())))))
    assert 'fine_inl_lsb' not in fig and 'fine_dnl_lsb' not in fig
    assert fig['fine_overlap'] == pytest.approx(63 * 4 / 70, rel=1e-4)
