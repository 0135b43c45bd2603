# ------------------------------------------------------------------------------------------------
# figures.py  Fine step, lock time and bandwidth of the loop
# ------------------------------------------------------------------------------------------------

import math

import numpy as np
from scipy import optimize, signal

from . import ModelError
from .loop import UPDATE_DIVIDE
from .rules import GAIN_ONE


def fine_step_tdc(line, tdc):
    """Largest whole-line move of one fine code, rise or fall edge, in mean TDC steps, with where."""
    moves = line.fine_moves()
    edge, c, f = np.unravel_index(int(np.argmax(moves)), moves.shape)
    return float(moves[edge, c, f]) / tdc.step_ps, ("rise", "fall")[edge], int(c), int(f)


def lock_time_us(updates, fclk_mhz):
    """Updates from reset to lock, at one ck_upd period each."""
    return updates * UPDATE_DIVIDE / fclk_mhz


def loop_gain(line, tdc, c, f, gain_kf):
    """G = g K / K^f: the fraction of a line error that one applied reading removes, linearised at
    (C, F) with the TDC's mean gain of one reading per t_TDC."""
    if gain_kf <= 0:
        raise ModelError(f"g/K^f code {gain_kf}")
    return line.fine_slope(c, f) / tdc.step_ps * gain_kf / GAIN_ONE


def transfer(gain):
    """Line delay over clock period, one update a sample, the reading applied an update after it is
    taken: G z^-2 / (1 - z^-1 + G z^-2)."""
    return [0.0, 0.0, gain], [1.0, -1.0, gain]


def bandwidth_hz(gain, update_hz):
    """-3 dB frequency of the linearised transfer, the first at which |H| falls below 1/sqrt(2); the
    Nyquist frequency if it never falls that far."""
    if not 0 < gain < 1:
        raise ModelError(f"loop gain {gain:.3f} leaves the loop without a stable pole")
    b, a = transfer(gain)

    def excess(w):
        return abs(signal.freqz(b, a, worN=[w])[1][0]) ** 2 - 0.5

    grid = np.linspace(1e-6, math.pi, 4001)
    below = next((k for k, w in enumerate(grid) if excess(w) < 0), None)
    if below is None:
        return update_hz / 2
    w = optimize.brentq(excess, grid[below - 1], grid[below], xtol=1e-12)
    return w / (2 * math.pi) * update_hz
