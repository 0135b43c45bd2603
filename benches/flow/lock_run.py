# ------------------------------------------------------------------------------------------------
# lock_run.py  picoskew_ctrl held in lock for its switching activity
# ------------------------------------------------------------------------------------------------

import os

import cocotb
from cocotb.clock import Clock

import bench
from model.line import Line
from model.tdc import read_spacings

FCLK_MHZ = 600      # ck_upd at 75 MHz
UPDATES = 1500      # in lock, about 20 us


@cocotb.test()
async def lock_activity(dut):
    line = Line.from_table(os.environ["LOGIC_LINE"])
    tdc = read_spacings(os.environ["LOGIC_TDC"])
    Clock(dut.pclk, bench.PCLK_PS, "ps").start()
    h = bench.Harness(dut, line, tdc, FCLK_MHZ)
    notes = []
    await bench.case_lock(h, notes, FCLK_MHZ)
    assert not notes, "; ".join(notes)

    # the dump runs from the locked output's rise to the end
    start = len(h.history)
    await h.run(UPDATES)
    held = h.history[start:]
    assert all(r["locked"] and r["lock_out"] and not r["cal_fail"] for r in held), "lock not held"
    assert not h.mismatches, h.mismatches[0]
    dut._log.info("lock at update %d, %d updates held", start - bench.CDC_UPDATES, len(held))
