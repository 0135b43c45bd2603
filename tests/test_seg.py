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


def test_sweep_holds_every_required_code_and_the_repeats():
    codes = seg.sweep_codes()
    need = {(c, f) for c in range(8) for f in (0, 63)} | {(0, f) for f in range(64)}
    assert need <= set(codes)
    repeats = [b for a, b in zip(codes, codes[1:]) if a == b]
    assert repeats == [(7, 0), (1, 0), (3, 32)]
