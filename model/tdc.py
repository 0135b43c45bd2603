# ------------------------------------------------------------------------------------------------
# tdc.py  TDC thresholds from the chain's measured crossings
# ------------------------------------------------------------------------------------------------
# Sampler k compares adjacent chain taps, whose crossing follows the line's edge by p_k. Taken from
# the middle of the chain, x_k = p_k - (p_3 + p_4)/2, sampler k reads 1 when n4, delayed by x_k,
# is still low at ref's edge. For a line edge late by d against ref that is d > -x_k, so the
# thresholds are -x_k and the zero bin is the middle spacing wide. The chain's offset against ref is
# not measured by the block run and is taken as zero: it moves the lock point, not the dynamics.

import math
import pathlib

import numpy as np

from . import ModelError

SAMPLERS = 8
SPACINGS = SAMPLERS - 1


class Tdc:
    def __init__(self, spacings_ps):
        spacings = np.asarray(spacings_ps, float)
        if spacings.shape != (SPACINGS,) or not np.all(np.isfinite(spacings)) or spacings.min() <= 0:
            raise ModelError(f"the chain needs {SPACINGS} positive spacings, not {spacings_ps!r}")
        crossing = np.concatenate([[0.0], np.cumsum(spacings)])
        self.spacings = spacings
        self.offsets = crossing - (crossing[3] + crossing[4]) / 2
        self.thresholds = -self.offsets
        self.step_ps = float(spacings.mean())

    @classmethod
    def uniform(cls, step_ps):
        return cls([step_ps] * SPACINGS)

    def byte(self, rise_ps, fall_ps, high_ps, period_ps):
        """The TDC byte for a line of these rise and fall delays, n0 high for high_ps of each period.

        n0 rises at every multiple of the period, n4 at rise_ps after it and falls at high_ps +
        fall_ps after it; ref's edge is an n0 rising edge."""
        width = high_ps + fall_ps - rise_ps
        if not 0 < width < period_ps:
            raise ModelError(f"n4's high pulse would be {width:.1f} ps in a {period_ps:.1f} ps period")
        bits = 0
        for k, offset in enumerate(self.offsets):
            t = -offset
            last_rise = rise_ps + math.floor((t - rise_ps) / period_ps) * period_ps
            last_fall = high_ps + fall_ps + math.floor((t - high_ps - fall_ps) / period_ps) * period_ps
            if last_fall > last_rise:
                bits |= 1 << k
        return bits


# ---- spacing file

def write_spacings(path, spacings_ps, corner):
    lines = [f"# TDC chain, corner {corner}: spacing of adjacent chain crossings after one line edge (ps)",
             "# k spacing_ps (crossing k less crossing k - 1)"]
    lines += [f"{k} {value:.4f}" for k, value in enumerate(spacings_ps, 1)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_spacings(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"can't read {path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            k, value = int(words[0]), float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: not 'k spacing_ps': {line.strip()!r}") from None
        if not 1 <= k <= SPACINGS or k in values:
            raise ModelError(f"{path}:{number}: spacing {k} is out of 1 ... {SPACINGS} or repeated")
        values[k] = value
    if len(values) != SPACINGS:
        raise ModelError(f"{path}: {len(values)} spacings, {SPACINGS} needed")
    return Tdc([values[k] for k in range(1, SPACINGS + 1)])
