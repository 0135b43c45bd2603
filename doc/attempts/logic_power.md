# logic_power (flow.power_mw ≤ 0.5 mW at a 75 MHz update clock): attempts

The flow bench takes picoskew_ctrl through the kit's stock OpenROAD flow and reports its power at
the typical Liberty corner with the switching activity of its own lock run (tt, 600 MHz, ck_upd at
75 MHz, pclk at 100 MHz, about 20 µs in lock), read from a VCD of the RTL onto the routed netlist's
ports and register outputs. In lock the TDC reading stays in the zero bin, so data nets hardly
toggle and the power is set by what is clocked.

## 1 Logic as first built

Design run of 974dc4b (flow bench, build/sim/flow in its worktree): 6.35 mW. The register clock
pins took 2.70 mW, the clock trees 2.62 mW (139 buffers, every one an sg13g2_buf_16 chosen by the
tree builder) and the rest of the logic 1.03 mW. Every one of the 550 registers took ck_upd or
pclk every cycle.

## 2 Clock gates on the registers that idle

The calibration registers, each bus crossing's holding and destination registers, the
configuration registers, COUNTS and the clock watch's judged and stored counts were put behind
the kit's integrated clock gate (sg13g2_lgcp_1, 8 gates), so they take a clock only when they
load. Every counter and sum was checked against its range, and none could be narrowed. In the lock
run the calibration clock has no edge, and each crossing's gated clock 222 or 223 edges against
1,000 of ck_upd.

Design run flow_main on a06f922 (the same bench, 598 of 610 registers annotated): 3.81 mW, with
setup slack 0.031 ns, hold slack 0.058 ns and no routing violation. The row is still missed by a
factor of 7.6.

## 3 Not tried yet

The clock trees are built of the largest buffer. A tree of smaller buffers (CTS_BUF_LIST) and a
gate on the tracking filter's registers, which load only when the reading is not zero, are the
next steps; neither has been run.
