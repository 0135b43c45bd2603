# retime_margin (retime.margin_ps ≥ 0 at tt, ss and ff): attempts

The margin is the time from the last select or fine switch gate settling to the next rising edge
entering the segment, worst over each corner's lock codes and the longest tracking codes near them
at 400 and 600 MHz, and over reg1's enabled loads.

| attempt | what changed | margin_ps tt / ss / ff | run |
|---|---|---|---|
| 0 | register on drv's clock branch, NOR3 decode with three series pmos, copy latches | −141.6 / −394.0 / +25.9 (600 MHz) | retime bench, design runs, copy-latch cells |
| 1 | one word bus with a walking enable; register clocked from the output node's second tap through a buffer; NAND3 and inverter decode from the flops' own q and qb | −140.3 / −292.3 / +28.6 | retime bench, design runs retime_a1 (commit a9bf473) |
| 2 | as 1, but the register loads on the segment's falling input edge, clocked from the input node's first tap | +232.9 / +23.3 / +399.9 | retime bench, design runs (commit e37aab1) |

Analysis: at ss, 600 MHz attempt 1 took 683 ps from the output's fall (register clock 329 ps,
clock-to-q 253 ps, select 168 ps) against T/4 = 417 ps. The plan's split of 80, 160 and 60 ps is
not reached behind a tap in this kit. Attempt 2 meets the row with 23 ps to spare at ss, because
the entry NANDs ignore the select while the input is low, which gives the path the whole low half
period. It departs from the specification's statement that each register is clocked by its own
segment's output edge.

## With the extracted fine cell

On the drawn fine cell the retime bench stops at tt in its enable run: en rises only part way at
the enabled load ("en or enb does not switch around the enabled load"), so neither retime_margin
nor retime_runts is measured. In the enable flop xre, m1 was written only to about 0.8 V while ck
was low (the drawn m1 carries 3.9 fF to m2, which I1's gain multiplies), and ckb, on 125 fF of
drawn route, fell about 120 ps after ck rose, as the flop's input fell: the master's nmos pass gate
was still open and pulled m1 back to 0.66 V, and the slave left en near mid-supply.

| attempt | what changed | margin_ps tt / ss / ff | run |
|---|---|---|---|
| 1 | the fine cell as drawn (395238f) | not measured (en reaches 0.58 V) / not run / 112.3 | retime bench, extracted, build/sim/retime_tt_ext_v1, retime_ff_ext |
| 2 | ck to ckb inverter Ick1 doubled (m = 2, e406180) | not measured (en reaches 0.73 V) / not run / not run | retime bench, extracted, build/sim/retime_tt_ext |

At ff (attempt 1) the bench ran: margin 112.3 ps, clock 316.5 ps, clock to q 333.6 ps, select 102.6
ps, no runt, every load right. At ss the register does not load either, in runs of 7165f71 with
segment 1 and dll_core's enable flop on the layout of e406180 (design failures, item 93). Not yet
out of reach: the enable flop needs its master written faster (m1 and m2 drawn apart, or a stronger
pass gate) and its input held past ckb's fall; the rows stay pending.
