# ------------------------------------------------------------------------------------------------
# test_glitch.py  Known answers for the hand-over glitch bench
# ------------------------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import glitch  # noqa: E402
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2
T = 2e-9
EDGE = 20e-12
OLD, NEW = (2, 55), (3, 37)


def square(rises, falls, stop):
    """A rail-to-rail wave with linear EDGE-long edges at the given times (s)."""
    points = [(0.0, 0.0)]
    for t, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(t - EDGE / 2, low), (t + EDGE / 2, high)]
    points.append((stop, points[-1][1]))
    t, v = zip(*points)
    return np.array(t), np.array(v)


def waves(codes, rise_ps, fall_ps):
    """n0 rising at T0 + p T + 100 ps, falling T/2 later; n1 each edge later by its period's delay
    (rise_ps[p], fall_ps[p])."""
    periods = np.arange(len(codes))
    r0 = glitch.T0 + periods * T + 100e-12
    f0 = r0 + T / 2
    r1 = r0 + np.array(rise_ps) * 1e-12
    f1 = f0 + np.array(fall_ps) * 1e-12
    stop = glitch.T0 + (len(codes) + 0.5) * T
    return {"n0": square(r0, f0, stop), "n1": square(r1, f1, stop)}


def case(first_fall_ps, rise_in=(400.0, 402.0), fall_in=(390.0, 394.0)):
    """Codes OLD, NEW, OLD; every edge at its code's delay but the falling edge in flight at each load."""
    codes = glitch.schedule(OLD, NEW)
    rise = [rise_in[0] if c == OLD else rise_in[1] for c in codes]
    fall = [fall_in[0] if c == OLD else fall_in[1] for c in codes]
    for p in range(1, len(codes)):
        if codes[p] != codes[p - 1]:
            fall[p] = first_fall_ps
    return codes, waves(codes, rise, fall)


def test_schedule_crosses_the_boundary_both_ways():
    codes = glitch.schedule(OLD, NEW)
    changes = [(a, b) for a, b in zip(codes, codes[1:]) if a != b]
    assert changes == [(OLD, NEW), (NEW, OLD)]
    assert codes.count(NEW) == glitch.HOLD


def test_hand_over_codes():
    assert glitch.hand_over((2, 30), 18) == ((2, 55), (3, 38))
    assert glitch.hand_over((7, 30), 18) == ((7, 8), (6, 25))


def test_known_answer_falling_edge_short():
    # in flight at 360 ps, 30 ps short of the interval 390 ... 394
    codes, cols = case(360.0)
    result = glitch.judge(cols, VDD, T, codes)
    assert result["fall_ps"] == pytest.approx(30.0, abs=0.05)
    assert result["rise_ps"] == pytest.approx(0.0, abs=0.05)
    assert len(result["events"]) == 2


def test_known_answer_falling_edge_long_and_inside():
    codes, cols = case(414.0)
    assert glitch.judge(cols, VDD, T, codes)["fall_ps"] == pytest.approx(20.0, abs=0.05)
    codes, cols = case(392.0)
    assert glitch.judge(cols, VDD, T, codes)["fall_ps"] == pytest.approx(0.0, abs=0.05)


def test_both_orders_give_the_worst_load():
    # the first load's edge is 12 ps short, the second's 25 ps long, then the other way round
    codes = glitch.schedule(OLD, NEW)
    loads = [p for p in range(1, len(codes)) if codes[p] != codes[p - 1]]
    for first, second, worst in ((378.0, 419.0, 25.0), (419.0, 378.0, 25.0), (365.0, 400.0, 25.0)):
        fall = [390.0 if c == OLD else 394.0 for c in codes]
        fall[loads[0]], fall[loads[1]] = first, second
        rise = [400.0] * len(codes)
        result = glitch.judge(waves(codes, rise, fall), VDD, T, codes)
        assert result["fall_ps"] == pytest.approx(worst, abs=0.05)
        by_load = [e["fall_ps"] for e in result["events"]]
        assert by_load[0] != by_load[1]


def test_rising_glitch_is_its_own_figure():
    codes = glitch.schedule(OLD, NEW)
    rise = [400.0] * len(codes)
    p = next(p for p in range(1, len(codes)) if codes[p] != codes[p - 1])
    rise[p + 1] = 440.0       # the first rising edge after the load
    result = glitch.judge(waves(codes, rise, [390.0] * len(codes)), VDD, T, codes)
    assert result["rise_ps"] == pytest.approx(40.0, abs=0.05)
    assert result["fall_ps"] == pytest.approx(0.0, abs=0.05)


def test_no_change_fails():
    codes = [OLD] * 10
    with pytest.raises(glitch.GlitchError):
        glitch.judge(waves(codes, [400.0] * 10, [390.0] * 10), VDD, T, codes)


def test_missing_wave_fails():
    codes, cols = case(360.0)
    del cols["n1"]
    with pytest.raises(glitch.GlitchError):
        glitch.judge(cols, VDD, T, codes)


def test_lost_edge_fails():
    # n0 stuck low after the warm-up: no falling edge in the load's period
    codes, cols = case(360.0)
    t, v = cols["n0"]
    cols["n0"] = (t, np.where(t > glitch.T0 + 3 * T, 0.0, v))
    with pytest.raises((glitch.GlitchError, measure.MeasureError)):
        glitch.judge(cols, VDD, T, codes)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "glitch_garbled.txt", glitch.COLUMNS)
