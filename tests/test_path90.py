# ------------------------------------------------------------------------------------------------
# test_path90.py  Tests of the ripple bench's measurement
# ------------------------------------------------------------------------------------------------
import math
import os
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE.parent / "benches" / "loop"))
import measure  # noqa: E402
import path90  # noqa: E402

T = 2.5e-9
VDD = 1.2
EDGE = 20e-12


# ---- synthetic edges

def train(count=40, d0=300e-12, d90=717e-12, swing=0.0):
    ref = 1e-9 + T * np.arange(count)
    zero = ref + d0
    ninety = ref + d90 + swing * np.sin(2 * math.pi * np.arange(count) / count)
    return ref, zero, ninety


def test_difference_known_answer():
    ref, zero, ninety = train(swing=5e-12)
    diff = path90.difference(ref, zero, ninety, T, (0, 1))
    assert diff.size == 40
    assert diff.mean() == pytest.approx(417e-12, abs=0.01e-12)
    assert np.ptp(diff) == pytest.approx(10e-12, abs=0.01e-12)


def test_ripple_less_its_no_ripple_value():
    ref, zero, ninety = train(swing=5e-12)
    ripple = path90.difference(ref, zero, ninety, T, (0, 1))
    flat = np.full(8, 417e-12) + np.array([0, 1, 0, 0, 0, 0, 0, 0]) * 0.5e-12
    assert path90.ripple_pp(ripple, flat) == pytest.approx(9.5e-12, abs=0.01e-12)


def test_swapped_paths_fail():
    ref, zero, ninety = train()
    with pytest.raises(path90.PathError, match="does not follow"):
        path90.difference(ref, ninety, zero, T, (0, 1))


def test_lost_edge_fails():
    ref, zero, ninety = train()
    with pytest.raises(path90.PathError, match="one each"):
        path90.difference(ref, zero, np.delete(ninety, 7), T, (0, 1))


def test_doubled_edge_fails():
    ref, zero, ninety = train()
    with pytest.raises(path90.PathError, match="one each"):
        path90.difference(ref, np.append(zero, zero[3] + 100e-12), ninety, T, (0, 1))


def test_empty_window_fails():
    ref, zero, ninety = train()
    with pytest.raises(path90.PathError):
        path90.difference(ref, zero, ninety, T, (1.0, 2.0))


def test_sensitivity_sign_and_size():
    up, down = np.full(6, 420e-12), np.full(6, 410e-12)
    assert path90.sensitivity(up, down, 10.0) == pytest.approx(0.5e-12)
    assert path90.sensitivity(down, up, 10.0) == pytest.approx(-0.5e-12)
    with pytest.raises(path90.PathError):
        path90.sensitivity(up[:1], down, 10.0)


@pytest.mark.parametrize("rise, fall", [(8.0, 12.0), (12.0, 8.0)])
def test_worst_in_both_orders(rise, fall):
    value, edge = path90.worst({"rise": rise, "fall": fall})
    assert value == 12.0
    assert edge == ("fall" if fall > rise else "rise")


def test_worst_of_nothing_fails():
    with pytest.raises(path90.PathError):
        path90.worst({})


# ---- a whole synthetic run through the file reader

def square(t, rises, falls):
    """0 to VDD square wave with linear edges of EDGE at the given crossing times."""
    v = np.zeros_like(t)
    events = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    level = 0.0 if events[0][1] == 1 else VDD
    v[:] = level
    for time, up in events:
        lo, hi = time - EDGE / 2, time + EDGE / 2
        ramp = np.clip((t - lo) / EDGE, 0, 1)
        k = t >= lo
        v[k] = (ramp[k] * VDD) if up else ((1 - ramp[k]) * VDD)
    return v


def write_run(path, rise_amp, fall_amp, step_shift):
    """rx falls at each period's start and clk0/clk90 rise after it; clk90's delay swings by the
    given amplitudes over the ripple period and moves by step_shift at +10 mV (-step_shift at -10)."""
    times = path90.schedule(T)
    n = int((times["stop"] - 0.2e-9) / T)
    starts = path90.T0 + T * np.arange(n)
    t = np.arange(0, times["stop"], 5e-12)

    def swing(edge, amp):
        lo, hi = times["ripple"]
        out = amp * np.sin(2 * math.pi * (edge - lo) / (hi - lo)) if lo <= edge < hi else 0.0
        if times["up"][0] - 2e-9 <= edge < times["up"][1]:
            out += step_shift
        if times["down"][0] - 3e-9 <= edge < times["down"][1]:
            out -= step_shift
        return out

    rx = square(t, starts + T / 2, starts)
    clk0 = square(t, starts + 300e-12, starts + T / 2 + 310e-12)
    clk90 = square(t, [s + 717e-12 + swing(s, rise_amp) for s in starts],
                   [s + T / 2 + 727e-12 + swing(s + T / 2, fall_amp) for s in starts])
    supply = VDD + 0.01 * np.sin(2 * math.pi * 10e6 * t)
    cols = [t, rx, t, clk0, t, clk90, t, supply, t, supply]
    np.savetxt(path, np.column_stack(cols))


@pytest.mark.parametrize("rise_amp, fall_amp", [(4e-12, 6e-12), (6e-12, 4e-12)])
def test_run_known_answer_both_orders(tmp_path, rise_amp, fall_amp):
    path = tmp_path / "path90.txt"
    write_run(path, rise_amp, fall_amp, 2e-12)
    figures = path90.path_figures(path, VDD, T)
    assert figures["ripple_pp_rise_ps"] == pytest.approx(2 * rise_amp * 1e12, abs=0.3)
    assert figures["ripple_pp_fall_ps"] == pytest.approx(2 * fall_amp * 1e12, abs=0.3)
    assert figures["ripple_pp_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["ripple_worst_edge_falling"] == int(fall_amp > rise_amp)
    assert figures["dc_sensitivity_ps_per_mv"] == pytest.approx(0.2, abs=0.02)
    assert figures["delay_90_0_ps"] == pytest.approx(417.0, abs=0.1)
    assert figures["delay_90_0_fall_ps"] == pytest.approx(417.0, abs=0.1)
    assert figures["supply_pp_mv"] == pytest.approx(20.0, abs=0.5)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        path90.path_figures(HERE / "cases" / "path90_garbled.txt", VDD, T)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        path90.path_figures(tmp_path / "absent.txt", VDD, T)


def test_core_without_a_path_instance_fails():
    text = (HERE.parent / "cells" / "dll_core.sp").read_text()
    assert len(path90.path_lines(text)) == len(path90.PATH_INSTANCES)
    with pytest.raises(path90.PathError, match="xtp1"):
        path90.path_lines("\n".join(line for line in text.splitlines() if not line.startswith("xtp1")))
