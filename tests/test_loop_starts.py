# ------------------------------------------------------------------------------------------------
# test_loop_starts.py  Known answers for the loop bench's start codes and counts
# ------------------------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import loop     # noqa: E402
import measure  # noqa: E402

T_TDC = 40e-12


def table(d0, dc=80.0, df=1.25):
    """Full table of a linear segment: D = d0 + C dc + F df (ps), fall 5 ps slower."""
    rise = [[d0 + c * dc + f * df for f in range(64)] for c in range(8)]
    return {"rise": rise, "fall": [[d + 5 for d in row] for row in rise]}


def test_off_start_early_at_f56_by_the_nearest_code_past_the_distance():
    period = 4 * 400e-12
    full = table(250.0)                     # 4 D(C, 56): 1280 + 320 C ps
    code, error, direction = loop.off_start({}, full, period, T_TDC, 0.0)
    # C = 0: -320 ps = -8 steps, C = 1: 0; only C = 0 is early by 3.5 steps or more
    assert code == (0, 56) and direction == +1
    assert error == pytest.approx(-8.0)
    full = table(200.0, dc=20.0)            # 4 D(C, 56): 1080 + 80 C ps
    code, error, _ = loop.off_start({}, full, period, T_TDC, 0.0)
    assert code == (4, 56) and error == pytest.approx(-5.0)   # C = 5 is -3 steps, C = 4 -5
    # the zero-bin centre counts: half a step either way
    code, error, _ = loop.off_start({}, full, period, T_TDC, -20e-12)
    assert code == (4, 56) and error == pytest.approx(-4.5)
    code, error, _ = loop.off_start({}, full, period, T_TDC, 20e-12)
    assert code == (4, 56) and error == pytest.approx(-5.5)    # C = 5 at -3.5 is short of 4 steps
    # the chain's offset moves the estimate: 40 ps longer than the fit
    code, error, _ = loop.off_start({}, full, period, T_TDC, 0.0, 40e-12)
    assert code == (4, 56) and error == pytest.approx(-4.0)


def test_off_start_mirror_near_c0():
    period = 4 * 300e-12
    full = table(290.0, dc=80.0, df=0.2)    # every C = 0 code is late or near lock: hand down from C = 1
    code, error, direction = loop.off_start({}, full, period, T_TDC, 0.0)
    assert code == (1, 7) and direction == -1
    assert error == pytest.approx((4 * (290 + 80 + 1.4) - 1200) / 40)
    with pytest.raises(measure.MeasureError):
        loop.off_start({}, table(300.0, dc=0.1, df=0.01), period, T_TDC, 0.0)


def test_settle_updates_grow_with_the_offset_and_shrink_with_the_gain():
    fit = {"kf_code": 57, "k": 0.445}
    base = loop.settle_updates(4, fit, 3)
    assert base >= loop.LOCK_UPDATES + 3
    assert loop.settle_updates(12, fit, 3) > base
    assert loop.settle_updates(12, fit, 2) < loop.settle_updates(12, fit, 3)
    # 12 codes less 1.5 steps (3.4 codes) at 2 g / K^f = 0.56 codes an update: 16 updates to close
    assert loop.settle_updates(12, fit, 3) == 1 + 16 + loop.LOOP_DELAY + 2 + loop.LOCK_UPDATES
