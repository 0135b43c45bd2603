"""Tests of the seg bench's code schedule (benches/seg.py)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import seg  # noqa: E402


def test_a_drop_of_more_than_four_codes_runs_twice():
    assert seg.with_repeats([(0, 63), (7, 0), (7, 4)]) == [(0, 63), (7, 0), (7, 0), (7, 4)]


def test_small_drops_and_rises_run_once():
    codes = [(0, 10), (0, 6), (0, 30), (3, 30), (2, 26)]
    assert seg.with_repeats(codes) == codes


def test_full_sweep_holds_every_row_end_row_zero_and_the_repeats():
    codes = seg.sweep_codes()
    need = {(c, f) for c in range(8) for f in (0, 63)} | {(0, f) for f in range(64)}
    assert need <= set(codes)
    repeats = [b for a, b in zip(codes, codes[1:]) if a == b]
    assert repeats == [(7, 0), (1, 0), (3, 32)]


def test_corner_codes_hold_the_required_codes_and_never_drop_f():
    codes = seg.corner_codes()
    assert set(codes) == {(c, f) for c in range(8) for f in (0, 63)} | {seg.blocks.SLEW_CODE}
    assert seg.with_repeats(codes) == codes


def test_rising_order_adds_the_slew_code_and_sorts_by_f():
    assert seg.rising_order({(5, 7), (2, 12), (0, 40), (0, 39)}) == [
        (5, 7), (2, 12), (3, 32), (0, 39), (0, 40)]


def test_grid_is_the_full_sweep_without_repeats():
    grid = list(dict.fromkeys(seg.sweep_codes()))
    assert len(grid) == len(set(grid)) == 64 + 17 + 12 + 1


def fake_measure(runs):
    """A line of D = 200 + 70 C + 4 F ps, fall 2 ps later, that records each run's codes."""
    def measure(folder, codes):
        runs.append(list(codes))
        return {(c, f): ((200 + 70 * c + 4 * f) * 1e-12, (202 + 70 * c + 4 * f) * 1e-12) for c, f in codes}, 60.0
    return measure


def test_bench_reduced_and_full_give_the_same_rows(tmp_path, monkeypatch, capsys):
    figures = {}
    for mode, argv in (('reduced', ['seg.py']), ('full', ['seg.py', '--full'])):
        runs = []
        monkeypatch.setattr(seg, 'measure', fake_measure(runs))
        monkeypatch.setattr(sys, 'argv', argv)
        monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path / mode))
        (tmp_path / mode).mkdir()
        assert seg.main() == 0
        lines = [ln.split(' = ') for ln in capsys.readouterr().out.splitlines() if not ln.startswith('#')]
        figures[mode] = {name: float(value) for name, value in lines}
        assert len(runs) == 2
    assert figures['reduced']['swept_codes'] == 17
    for name in ('margin_short_pct', 'margin_long_pct', 'fine_overlap', 'd00_ps', 'span_ps',
                 'lock400_c', 'lock400_f', 'lock600_c', 'lock600_f', 'rise_fall_lock_ps'):
        assert figures['reduced'][name] == figures['full'][name]
    assert figures['reduced']['rise_fall_ps'] == figures['full']['rise_fall_ps'] == 2
