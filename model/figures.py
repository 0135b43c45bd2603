# ------------------------------------------------------------------------------------------------
# figures.py  Fine step, lock time and bandwidth of the loop
# ------------------------------------------------------------------------------------------------

import math

import numpy as np
from scipy import optimize, signal

from . import ModelError
from .loop import UPDATE_DIVIDE
from .rules import C_MAX, F_HIGH, F_LOW, F_MAX, GAIN_ONE, NCS_WINDOW


def fine_step_tdc(line, tdc):
    """Largest whole-line move of one fine code, rise or fall edge, in mean TDC steps, with where."""
    moves = line.fine_moves()
    edge, c, f = np.unravel_index(int(np.argmax(moves)), moves.shape)
    return float(moves[edge, c, f]) / tdc.step_ps, ("rise", "fall")[edge], int(c), int(f)


def handover_step_ps(line, ncs):
    """Largest move of one segment's delay (clk90 follows segment 1) at a hand-over with this N^cs:
    the word's C by one and F by N^cs the other way, against the code the step reached, over every
    coarse code, F1 < F_LOW or F1 > F_HIGH, rise and fall. Returns (ps, edge, C, F1, C after)."""
    if not isinstance(ncs, int) or not 0 < ncs <= F_MAX:
        raise ModelError(f"N^cs {ncs!r}")
    worst = (-1.0, "", 0, 0, 0)
    for edge, table in (("rise", line.segment_rise), ("fall", line.segment_fall)):
        for c in range(C_MAX + 1):
            moves = [(c - 1, f, min(f + ncs, F_MAX)) for f in range(F_LOW) if c > 0]
            moves += [(c + 1, f, max(f - ncs, 0)) for f in range(F_HIGH + 1, F_MAX + 1) if c < C_MAX]
            for c_after, f, f_after in moves:
                step = abs(float(table[c_after, f_after]) - float(table[c, f]))
                if step > worst[0]:
                    worst = (step, edge, c, f, c_after)
    return worst


def crossing_step_ps(line, k, ncs):
    """Largest move of one segment's delay at a hand-over across coarse step k (C k to k + 1) with
    this N^cs, both ways and both edges."""
    if not isinstance(ncs, int) or not 0 < ncs <= F_MAX or not 0 <= k < C_MAX:
        raise ModelError(f"N^cs {ncs!r} at coarse step {k!r}")
    worst = 0.0
    for table in (line.segment_rise, line.segment_fall):
        for f in range(F_LOW):
            worst = max(worst, abs(float(table[k, min(f + ncs, F_MAX)]) - float(table[k + 1, f])))
        for f in range(F_HIGH + 1, F_MAX + 1):
            worst = max(worst, abs(float(table[k + 1, max(f - ncs, 0)]) - float(table[k, f])))
    return worst


def handover_floor_ps(line):
    """The lowest handover_step_ps that an N^cs rule can reach on this line: (ps with the best whole
    N^cs for each coarse step, those N^cs, ps with the best single N^cs for every step, that N^cs),
    N^cs inside the sequencer's window."""
    choices = range(NCS_WINDOW[0], NCS_WINDOW[1] + 1)
    moves = [[crossing_step_ps(line, k, n) for n in choices] for k in range(C_MAX)]
    best = [min(range(len(choices)), key=row.__getitem__) for row in moves]
    single = min(range(len(choices)), key=lambda i: max(row[i] for row in moves))
    return (max(row[i] for row, i in zip(moves, best)), [choices[i] for i in best],
            max(row[single] for row in moves), choices[single])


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
