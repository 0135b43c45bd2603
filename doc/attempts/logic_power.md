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

## 3 Clock trees of small buffers

The tree builder was given sg13g2_buf_2 and sg13g2_buf_4 alone (CTS_BUF_LIST), and it took
sg13g2_buf_4 for the root, the sinks and every buffer between. Two design runs of the flow bench
followed, each in its own folder under build/sim in its worktree (598 of 610 registers annotated
in both).

Run flow_cts on c534a73 also put the tracking filter's accumulator, C and word behind a gate of
their own, which opens at a preset or a step. Run flow_cts2 on 60279f1 has the smaller trees alone,
with the filter as before. The table gives their figures (typical Liberty and the lock run's
activity for power, slow and fast Liberty for slack).

| Figure                         | flow_cts | flow_cts2 |
|--------------------------------|----------|-----------|
| Power, registers (mW)          | 1.27     | 1.39      |
| Power, combinational (mW)      | 0.95     | 0.86      |
| Power, clock network (mW)      | 0.55     | 0.58      |
| Power, total (mW)              | 2.77     | 2.83      |
| Tree buffers (sg13g2_buf_4)    | 68       | 71        |
| Setup slack (ns)               | −0.124   | −0.203    |
| Hold slack (ns)                | 0.042    | 0.052     |
| Routing violations             | 0        | 0         |

The clock network fell from 2.62 mW of sg13g2_buf_16 in the first logic to 0.58 mW, but the
deeper trees brought the word's clock 1.29 and 1.35 ns after ck_upd, and the word missed its
output delay in both runs (failure 68). Timing did not close, so the small trees were not kept and
the row's figure stays that of the logic with its 8 gates, 3.81 mW. Gating the filter's state
alone, with the word left on ck_upd, stops 13 of the 190 registers that take every edge (103 on
ck_upd, 87 on pclk); it was not run through the flow.

A report of every instance's power on flow_cts's routed logic, with the same activity, shows where
the rest goes. The clock watch's registers draw 0.41 mW, and its window arithmetic (the
running sum, the window compares and the 15 % test, which change at every pclk edge while ck_upd
runs) most of the 0.95 mW of combinational cells. The status and configuration crossings draw
0.31 and 0.17 mW: OpenSTA takes the activity of their gated clocks from the gates' enables, not
from the lock run, in which they load at 222 of 1,000 updates. The tree buffers draw 0.41 mW. A
register that takes every edge of its clock draws 3.9 to 5.3 µW there (tdc_last 3.9 µW at 75 MHz,
the clock watch's sum 5.3 µW at 100 MHz), and 162 do in that run (synchronisers, the clock
watch's counters and flags, the sequencer's state and run counts, e, the word, tdc_last), which is
about 0.7 mW before any tree or logic. The synchronisers and the two counters that any clock watch
needs are about 55 of them, about 0.25 mW on their own.

## 4 Not tried yet

These steps were not run through the flow. The delay buffers that put the word late come from the
tree builder's balancing of the registers' trees against the gated branches. A trial of the tree
builder alone on flow_cts2's placed database (slow Liberty, parasitics estimated from placement,
before timing repair) put the word's clock 1.44 ns after ck_upd with sg13g2_buf_2 and buf_4,
1.28 ns with an sg13g2_buf_16 root, 1.16 ns with the builder's own choice and 0.86 ns with small
buffers and no balancing (-no_insertion_delay, through CTS_ARGS). That last tree must still be
timed and repaired for hold between the gated and the free-running registers. The clock watch can count ck_upd edges in its own domain and take the difference of
two Gray samples at each window's end, so that no sum changes at every pclk edge and the window is
judged from a register. The crossings can send only when their word changes, which needs a way to
refresh a destination whose reset came alone. The flow bench can take the gated clocks' activity
from the lock run's VCD. tdc_last and the restart crossing's source registers can sit behind gates.
