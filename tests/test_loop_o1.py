# ------------------------------------------------------------------------------------------------
# test_loop_o1.py  Known answers for the O1 starts' verdict
# ------------------------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import loop     # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9
VDD = 1.2
T = np.arange(0, loop.CLOCK_START + 20 * PERIOD, 5e-12)


def square(delay, skip=()):
    """A clock of PERIOD delayed by delay, high for half a period; cycles in skip stay low."""
    phase = (T - loop.CLOCK_START - delay) / PERIOD
    high = (phase >= 0) & (phase % 1 < 0.5)
    for k in skip:
        high &= ~((phase >= k) & (phase < k + 1))
    return VDD * high.astype(float)


def columns(skip=(), words=(0, 0, 0, 0)):
    cols = {f"xdut.n{k}": (T, square(k * 0.2 * PERIOD, skip if k == 3 else ())) for k in range(5)}
    for j, w in enumerate(words, 1):
        # a register word as the bench writes it: the sum of its bits, constant here
        cols[f"reg{j}"] = (T, np.full(T.size, float(w)))
    return cols


def test_o1_verdict_clean_run():
    assert loop.o1_verdict(columns(), PERIOD, VDD, 0, 10) == (0, 0, 0)


def test_o1_verdict_counts_a_lost_pulse():
    wrong, missing, runts = loop.o1_verdict(columns(skip=(15,)), PERIOD, VDD, 0, 10)
    assert wrong == 0 and missing == 1 and runts == 1


def test_o1_verdict_counts_registers_off_the_reset_word():
    # reg2 and reg4 still hold every bit at 1: two samples each
    wrong, missing, runts = loop.o1_verdict(columns(words=(0, (1 << 20) - 1, 0, (1 << 20) - 1)), PERIOD, VDD, 0, 10)
    assert (wrong, missing, runts) == (4, 0, 0)


def test_o1_verdict_needs_a_window():
    with pytest.raises(measure.MeasureError):
        loop.o1_verdict(columns(), PERIOD, VDD, 0, 19)
    with pytest.raises(KeyError):
        cols = columns()
        del cols["reg3"]
        loop.o1_verdict(cols, PERIOD, VDD, 0, 10)
