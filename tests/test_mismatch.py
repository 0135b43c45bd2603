"""Tests of the mismatch bench's lock rule and line measurement (benches/mismatch.py)."""
import os
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import mismatch  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
T = 1 / 600e6
PS = 1e-12


def test_search_codes_never_drop_f():
    codes = mismatch.search_codes(3)
    assert codes == [(0, 8), (1, 8), (2, 8), (2, 55), (1, 55), (0, 55)]
    assert all(b[1] >= a[1] for a, b in zip(codes, codes[1:]))


def test_lock_code_interpolates_in_the_first_bracketing_row():
    delays = {(0, 8): 300 * PS, (0, 55): 440 * PS, (1, 8): 380 * PS, (1, 55): 520 * PS}
    # T/4 = 416.7 ps: F = 8 + 47 * 116.7 / 140 = 47.2
    assert mismatch.lock_code(delays, T) == (0, 47)


def test_lock_code_moves_to_the_next_row_and_with_the_period():
    delays = {(0, 8): 200 * PS, (0, 55): 300 * PS, (1, 8): 380 * PS, (1, 55): 520 * PS}
    assert mismatch.lock_code(delays, T) == (1, 20)
    # twice the delays: row 0 now spans 400 to 600 ps, F = 8 + 47 * 16.7 / 200 = 11.9
    doubled = {code: 2 * d for code, d in delays.items()}
    assert mismatch.lock_code(doubled, T) == (0, 12)


def test_lock_code_fails_outside_the_rows_and_on_a_missing_end():
    delays = {(0, 8): 100 * PS, (0, 55): 200 * PS}
    with pytest.raises(mismatch.MismatchError):
        mismatch.lock_code(delays, T)
    with pytest.raises(mismatch.MismatchError):
        mismatch.lock_code({(0, 8): 300 * PS}, T)


def test_lock_code_fails_where_delay_falls_with_f():
    with pytest.raises(mismatch.MismatchError):
        mismatch.lock_code({(0, 8): 440 * PS, (0, 55): 300 * PS}, T)


def test_segment_figures_sign():
    fast = mismatch.segment_figures([0, 400 * PS, 820 * PS, 1230 * PS, 1660 * PS])
    assert fast["seg1_error"] == pytest.approx(-15 * PS, abs=1e-15)
    slow = mismatch.segment_figures([0, 430 * PS, 840 * PS, 1260 * PS, 1660 * PS])
    assert slow["seg1_error"] == pytest.approx(15 * PS, abs=1e-15)
    assert slow["line"] == pytest.approx(1660 * PS)


def test_segment_figures_rejects_garbled_times():
    with pytest.raises(mismatch.MismatchError):
        mismatch.segment_figures([0, 400 * PS, 820 * PS, 1230 * PS])
    with pytest.raises(mismatch.MismatchError):
        mismatch.segment_figures([0, 400 * PS, 300 * PS, 1230 * PS, 1660 * PS])
    with pytest.raises(mismatch.MismatchError):
        mismatch.segment_figures([0, float("nan"), 820 * PS, 1230 * PS, 1660 * PS])


def test_line_figures_known_edges():
    # rising segments 400 420 410 430 ps, falling 430 410 420 400 ps
    out = mismatch.line_figures(CASES / "mismatch_line.txt", 1.2, T)
    assert out["rise"]["seg1_error"] == pytest.approx(-15 * PS, abs=0.01 * PS)
    assert out["fall"]["seg1_error"] == pytest.approx(15 * PS, abs=0.01 * PS)
    assert [s / PS for s in out["rise"]["segments"]] == pytest.approx([400, 420, 410, 430], abs=0.01)
    assert out["rise"]["line"] == pytest.approx(1660 * PS, abs=0.01 * PS)


def test_line_figures_stuck_output_fails():
    with pytest.raises(mismatch.blocks.BlockError):
        mismatch.line_figures(CASES / "mismatch_line_stuck.txt", 1.2, T)


def test_line_figures_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.measure.MeasureError):
        mismatch.line_figures(CASES / "mismatch_line_garbled.txt", 1.2, T)
    with pytest.raises(mismatch.measure.MeasureError):
        mismatch.line_figures(tmp_path / "absent.txt", 1.2, T)


def test_search_delays_and_lock_from_a_run():
    codes = mismatch.search_codes(3)
    delays = mismatch.search_delays(CASES / "mismatch_search.txt", 1.2, codes, T)
    expected = {(0, 8): 300, (1, 8): 380, (2, 8): 460, (2, 55): 600, (1, 55): 520, (0, 55): 440}
    assert {code: d / PS for code, d in delays.items()} == pytest.approx(expected, abs=0.01)
    assert mismatch.lock_code(delays, T) == (0, 47)


def test_search_delays_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.measure.MeasureError):
        mismatch.search_delays(tmp_path / "absent.txt", 1.2, mismatch.search_codes(3), T)


def write_line(path, n0_edges, segments_by_edge, stop=4e-9, vdd=1.2, edge=20 * PS):
    """A wrdata file of n0 ... n4: n0 high at the start, toggling at n0_edges, each edge reaching
    n(k) after the sum of the first k delays in its entry of segments_by_edge."""
    nodes = []
    for k in range(5):
        times = [t + sum(segs[:k]) for t, segs in zip(n0_edges, segments_by_edge)]
        points, level = [(0.0, vdd)], vdd
        for t in times:
            points += [(t - edge / 2, level), (t + edge / 2, vdd - level)]
            level = vdd - level
        points.append((stop, level))
        nodes.append(points)
    grid = sorted({t for points in nodes for t, _ in points})
    rows = []
    for t in grid:
        row = []
        for points in nodes:
            ts, vs = zip(*points)
            row += [t, float(np.interp(t, ts, vs))]
        rows.append(" ".join(f"{x:.6e}" for x in row))
    path.write_text("# synthetic line run, n0 falling first\n" + "\n".join(rows) + "\n")


def test_line_figures_skip_the_first_fall(tmp_path):
    # first fall slow (start-up), first rise 400 420 410 430 ps, the fall after it 430 410 420 400
    path = tmp_path / "line.txt"
    write_line(path, [0.45e-9, 1.28e-9, 2.11e-9],
               [[450 * PS] * 4, [400 * PS, 420 * PS, 410 * PS, 430 * PS], [430 * PS, 410 * PS, 420 * PS, 400 * PS]])
    out = mismatch.line_figures(path, 1.2, T)
    assert out["rise"]["seg1_error"] == pytest.approx(-15 * PS, abs=0.05 * PS)
    assert out["fall"]["seg1_error"] == pytest.approx(15 * PS, abs=0.05 * PS)
    assert out["rise"]["line"] == pytest.approx(1660 * PS, abs=0.05 * PS)
    assert set(mismatch.line_figures(path, 1.2, T, fall=False)) == {"rise"}


def test_line_figures_without_a_rise_fails(tmp_path):
    path = tmp_path / "line.txt"
    write_line(path, [0.45e-9], [[450 * PS] * 4])
    with pytest.raises(mismatch.blocks.BlockError):
        mismatch.line_figures(path, 1.2, T, fall=False)


def test_check_lock_window_both_signs():
    mismatch.check_lock(T + 100 * PS, T)
    mismatch.check_lock(T - 100 * PS, T)
    for line in (T + 200 * PS, T - 200 * PS):
        with pytest.raises(mismatch.MismatchError):
            mismatch.check_lock(line, T)


