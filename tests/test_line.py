"""Tests of the line bench's pulse check (benches/line.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import line  # noqa: E402

T = 1.6667e-9


def train(n, high=T / 2, start=0.1e-9):
    rises = [start + k * T for k in range(n)]
    falls = [r + high for r in rises]
    return rises, falls


def test_clean_train_has_no_runt():
    rises, falls = train(12)
    assert line.line_runts(rises, falls, T, (0, 10 * T)) == 0


def test_narrow_high_pulse_counts():
    rises, falls = train(12)
    falls[4] = rises[4] + T / 2 - 60e-12
    assert line.line_runts(rises, falls, T, (0, 10 * T)) == 1


def test_pulse_at_the_limit_passes_and_just_under_fails():
    rises, falls = train(12, high=T / 2 - 39e-12)
    assert line.line_runts(rises, falls, T, (0, 10 * T)) == 0
    rises, falls = train(12, high=T / 2 - 41e-12)
    # every high pulse is narrow now (10 in the window)
    assert line.line_runts(rises, falls, T, (0, 10 * T)) == 10


def test_narrow_low_pulse_counts():
    rises, falls = train(12, high=T / 2 + 60e-12)
    # ten high pulses start in the window, nine low pulses lie whole inside it
    assert line.line_runts(rises, falls, T, (0, 10 * T)) == 9


def test_missing_pulse_counts():
    rises, falls = train(12)
    del rises[5], falls[5]
    assert line.line_runts(rises, falls, T, (0, 10 * T)) == 1


def test_half_rate_is_caught():
    """A line that passes every other edge: a factor of 2 in the count."""
    rises, falls = train(12)
    rises2 = rises[::2]
    falls2 = [r + T for r in rises2]
    assert line.line_runts(rises2, falls2, T, (0, 10 * T)) >= 5


@pytest.mark.parametrize('first', [2, 7])
def test_two_faults_in_either_order(first):
    rises, falls = train(12)
    falls[first] = rises[first] + 100e-12
    other = 9 - first
    falls[other] = rises[other] + 200e-12
    assert line.line_runts(rises, falls, T, (0, 10 * T)) == 2


def test_no_edges_fail():
    with pytest.raises(line.LineError):
        line.line_runts([], [], T, (0, 10 * T))


def test_windows_fit_the_schedule():
    """Each window lies whole inside the run and on one code, the long one six periods after the
    move (the first edge through four long segments is 4.6 periods after it at ss)."""
    short, long = line.WINDOWS['short'], line.WINDOWS['long']
    assert 0 < short[0] < short[1] <= line.SWITCH_CYCLE
    assert long[0] - line.SWITCH_CYCLE >= 6
    assert long[0] < long[1] <= line.CYCLES
    assert short[1] - short[0] >= 2 and long[1] - long[0] >= 2
