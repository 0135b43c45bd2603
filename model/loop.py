# ------------------------------------------------------------------------------------------------
# loop.py  Sampled closed loop: line, TDC and logic, one step an update
# ------------------------------------------------------------------------------------------------
# The reading that the logic takes at update n belongs to the word it set at update n - 1: the word
# reaches the line within the update and the TDC's register is read at the next ck_upd edge.

from dataclasses import dataclass

from . import ModelError
from .sequencer import Sequencer

UPDATE_DIVIDE = 8


@dataclass
class Update:
    n: int
    read_c: int
    read_f: int
    byte: int
    e: int
    step: int
    c: int
    f: int
    locked: bool


def run(line, tdc, period_ps, updates, sequencer=None, until_locked=False, period_at=None):
    """Runs the loop for up to `updates` ck_upd edges after reset; returns (sequencer, history).

    period_at(n), where given, is the clock period during update n (a frequency step)."""
    if period_ps <= 0:
        raise ModelError(f"period {period_ps} ps")
    sequencer = sequencer or Sequencer()
    word = sequencer.word
    history = []
    for n in range(1, updates + 1):
        period = period_at(n) if period_at else period_ps
        c, f = word
        byte = tdc.byte(line.rise(c, f), line.fall(c, f), line.n0_high_ps(period), period)
        step = sequencer.step
        word = sequencer.update(byte)
        history.append(Update(n, c, f, byte, bin(byte).count("1") - 4, step, *word, sequencer.locked))
        if sequencer.cal_fail or (until_locked and sequencer.locked):
            break
    return sequencer, history


def lock_update(history):
    """The first update at which locked is asserted, or None."""
    return next((u.n for u in history if u.locked), None)
