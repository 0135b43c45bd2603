# ------------------------------------------------------------------------------------------------
# line.py  Line delay D(C, F) from a corner's block run
# ------------------------------------------------------------------------------------------------
# The block run measures one segment's rise and fall delay at F = 0, 32 and 63 for every C. The
# fine axis is linear between those codes, because the fine load is 63 equal switched units and a
# stage's delay is close to linear in its load. The four segments of the line are taken as equal.

import pathlib
import sys

import numpy as np

from . import ModelError
from .rules import C_MAX, F_MAX

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import blocks  # noqa: E402

SEGMENTS = 4


class Line:
    """Whole-line rise and fall delays (ps) of every code, and n0's high time."""

    def __init__(self, rise, fall, duty=0.5, drv_rise_ps=0.0, drv_fall_ps=0.0):
        rise, fall = np.asarray(rise, float), np.asarray(fall, float)
        shape = (C_MAX + 1, F_MAX + 1)
        if rise.shape != shape or fall.shape != shape:
            raise ModelError(f"a line table holds {shape[0]} x {shape[1]} codes, not {rise.shape}")
        if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall)) and rise.min() > 0 and fall.min() > 0):
            raise ModelError("a line table holds a delay that is not positive and finite")
        if not 0 < duty < 1:
            raise ModelError(f"rx duty cycle {duty} lies outside 0 ... 1")
        self.segment_rise = rise
        self.segment_fall = fall
        self.duty = duty
        self.drv_skew_ps = drv_fall_ps - drv_rise_ps

    @classmethod
    def from_table(cls, path):
        try:
            grid, figures = blocks.read_table(path)
            full = blocks.full_table(grid)
        except blocks.BlockError as error:
            raise ModelError(str(error)) from None
        return cls(full["rise"], full["fall"], figures["rx_duty_pct"] / 100,
                   figures["drv_rise_ps"], figures["drv_fall_ps"])

    @classmethod
    def linear(cls, d0_ps, coarse_ps, fine_ps, fall_extra_ps=0.0):
        """A segment D = d0 + C coarse + F fine, for known answers."""
        c = np.arange(C_MAX + 1)[:, None]
        f = np.arange(F_MAX + 1)[None, :]
        rise = d0_ps + c * coarse_ps + f * fine_ps
        return cls(rise, rise + fall_extra_ps)

    def rise(self, c, f):
        return SEGMENTS * float(self.segment_rise[c, f])

    def fall(self, c, f):
        return SEGMENTS * float(self.segment_fall[c, f])

    def n0_high_ps(self, period_ps):
        """n0 is rx inverted by drv0: high while rx is low, stretched by drv0's fall less rise delay."""
        return period_ps * (1 - self.duty) + self.drv_skew_ps

    def fine_slope(self, c, f):
        """d(line rise delay)/dF at (C, F) in ps per code, central where both neighbours exist."""
        lo, hi = max(f - 1, 0), min(f + 1, F_MAX)
        return (self.rise(c, hi) - self.rise(c, lo)) / (hi - lo)

    def fine_moves(self):
        """Whole-line move of every one-code fine step (ps), rise and fall, shape (2, 8, 63)."""
        return SEGMENTS * np.abs(np.stack([np.diff(self.segment_rise, axis=1), np.diff(self.segment_fall, axis=1)]))
