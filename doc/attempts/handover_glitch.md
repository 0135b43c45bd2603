# handover_glitch (loop.handover_glitch_ps ≤ 5 ps at 400 and 600 MHz): attempts

Each segment's register loads on the falling edge of the segment's input, taken through the first
tap on the input node and the two-inverter clock buffer in the fine cell. The coarse and fine
flops share that clock. The coarse select must settle within the low half period, because the
entry NANDs ignore it only while the input is low. The fine switches can move at any time when no
edge is crossing the exit nodes a and b. At the hand-over codes the fine flops switch while the
falling edge is still crossing b (ss) or before it reaches a (ff), so that edge meets part or all
of the new fine load with the old coarse path.

## 1 Measurement

The glitch bench (benches/glitch.py, `signoff sim benches/glitch.toml glitch --corner CORNER`)
runs drv0 and one segment with the node loads of dll_core, the register clocked from the input
node's first tap and loading on every falling edge. A 17-code line run finds the lock code at 400
and 600 MHz. The word then sits at the sequencer's hand-over code out of the lock row for five
periods, crosses the coarse boundary, stays three periods and crosses back. The figure is the loop
bench's rule applied to n0 and n1: how far the first edge after a load lies outside the interval
between the delay of the edge before the load and that of the second edge after it, for the
rising and the falling edge. A run takes about 6 core-minutes at ss.

At ss both clocks lock in row C = 0 (F = 51 at 400 MHz, F = 22 at 600 MHz, N_cs = 18), so both
hand over between C 0 F 55 and C 1 F 38, where the delay is 645 to 660 ps. The loop bench measures
clk90 through its taper on the off-lock start, whose load and codes differ from these, so its
figures differ from this bench's (tt, 400 MHz: 20.3 ps in CI's loop run, 40.4 ps here).

The times below are taken from the load edge (n0 falling) at vdd/2, in the glitch bench's run at
ss, 600 MHz (build/sim/glitch_ss1).

| event (ps after n0 falls) | C 0 F 55 → C 1 F 38 | C 1 F 38 → C 0 F 55 |
|---|---|---|
| a falls | 223 | 315 |
| b rises | 500 | 525 |
| register clock rises | 397 | 395 |
| first register output moves (q or qb) | 521 | 536 |
| last register output moves (q or qb) | 650 | 615 |
| n1 falls | 645 | 683 |

## 2 Attempts

The glitch figures are from the glitch bench (commit 433a9f4), the worst of the two loads at each
clock. Every run in this record is of the schematic cells of 4e9dac2, before the fine cell's ck to
ckb inverter was doubled. Attempt 3
was also run at tt and ff, with the present design beside it.

| attempt | what changed | corner | glitch rising / falling, 400 MHz (ps) | glitch rising / falling, 600 MHz (ps) | run |
|---|---|---|---|---|---|
| 0 | present design | ss | 1.6 / 29.9 | 2.5 / 27.6 | build/sim/glitch_ss1 |
| 0 | present design | tt | 0.0 / 40.4 | 3.8 / 15.4 | build/sim/glitch_tt0 |
| 0 | present design | ff | 0.0 / 50.1 | 0.2 / 17.1 | build/sim/glitch_ff0 |
| 1 | the whole register on a delayed copy of ckt: sg13g2_dlygate4sd1_1 between ckt and the fine cell's clock input, in the segment | ss | 8.1 / 0.0 | 2.8 / 0.1 | build/sim/glitch_ss_a1 |
| 2 | coarse and fine flops split: the 17 fine flops on their own clock, the register clock through sg13g2_dlygate4sd1_1 and a buffer pair (2/1 µm, 8/4 µm), with an inverter (6/3 µm) for its complement; their enable through the same delay cell and a buffer pair (2/1 µm, 4/2 µm), with an inverter (4/2 µm); coarse and enable flops as before | ss | 12.6 / 0.1 | 17.5 / 0.3 | build/sim/glitch_ss_a2 |
| 3 | as 2, without the two delay cells | ss | 6.1 / 0.0 | 6.5 / 0.1 | build/sim/glitch_ss_a3 |
| 3 | as 2, without the two delay cells | tt | 0.1 / 27.6 | 7.1 / 0.1 | build/sim/glitch_tt_a3 |
| 3 | as 2, without the two delay cells | ff | 0.1 / 44.2 | 0.1 / 16.0 | build/sim/glitch_ff_a3 |

At tt the clocks lock in rows C = 3 (400 MHz, F = 41, N_cs = 17) and C = 0 (600 MHz, F = 51,
N_cs = 20), and the hand-overs are C 3 F 55 ↔ C 4 F 39 and C 0 F 55 ↔ C 1 F 36. At ff they lock
in rows C = 6 (400 MHz, F = 47, N_cs = 19) and C = 2 (600 MHz, F = 51, N_cs = 18), with the
hand-overs C 6 F 55 ↔ C 7 F 37 and C 2 F 55 ↔ C 3 F 38.

Attempt 1 moved the register clock 130 ps later (397 to 526 ps after n0 falls). The fine switches
then move after b has crossed vdd/2 (the register's outputs at 649 to 778 ps) and the falling edge
is clean, but the coarse select
moves as late, so the retime margin at ss, 600 MHz falls by about the same amount, to about
−106 ps (estimated from the clock's shift; the retime bench was not run). It was not kept.

Attempts 2 and 3 change the fine cell, so they were run on a scratch copy of its netlist and are
not part of the design. The coarse and enable flops keep the present clock, which arrives 12 to
14 ps earlier because the fine flops no longer load it. The last fine flop switches 838 to 909 ps
after n0 falls in attempt 2 and 663 to 734 ps in attempt 3. Each clears the falling edge, but the first
rising edge after the load moves instead, by more the later the fine switches move. A unit is a
cap_cmim to its node and an nmos switch to ground. A unit switched off while its node is high
keeps its lower plate at ground, so the node's next fall pulls that plate below ground until the
switch conducts again, and the unit still loads that edge. A unit on b switched on while b is high
takes its charge from b. Because a and b are complementary, one of them is always high, so no
moment of the period switches every unit cleanly. This explanation fits the figures but was not
checked on the units' lower plates, which the runs did not save.

At tt, attempt 3 clears the falling edge at 600 MHz but not at 400 MHz (27.6 ps), where lock lies
in row 3 and a falls 402 to 458 ps after n0. At ff it leaves the falling edge as it was. There the register clock rises 194 ps after
n0 falls and the register's outputs move at 255 to 379 ps, before the falling edge has reached a (445
to 505 ps at 400 MHz in rows 6 and 7), so that edge takes the whole new fine load with the old
coarse path. A fixed delay cannot serve both corners. At ss, 85 ps more than the present clock
gives cleared the falling edge (attempt 3), and the fine switches must move before the next
rising edge reaches a, about 1,056 ps after n0 falls at 600 MHz, which leaves at most about 400 ps
of delay there. At ff, 400 MHz the first fine switch must wait for b (547 to 632 ps), about 300 to
400 ps more than the present clock gives, and a delay cell of that length at ff is far longer at
ss. A fine clock taken from the segment's own falling edge (at b or out) follows the edge at every
corner, but at ss it would reach the fine switches about 1,200 to 1,300 ps after n0 falls at these
codes (the present clock's delays added to n1's fall), after that rising edge; it was not run.

## 3 Costs

The steady delays of the codes are unchanged by every attempt to within 0.2 ps (the delays before
and after each load in the same runs), so rise_fall does not move at these codes. Attempts 2 and 3
add a clock buffer pair and an enable buffer chain to each fine cell (and, in attempt 2, two delay
cells); their power was not measured. The retime margin of attempt 3 is given in section 4.

## 4 Retime bench on attempt 3

The retime bench was run at ss on the present design and on attempt 3's scratch netlist
(`RETIME_WORKERS=1 signoff sim signoff/picoskew.toml retime --corner ss --out FOLDER`, folders
build/sim/retime_ss0 and build/sim/retime_ss_a3, 5.1 and 7.1 minutes of wall time on one core).
Its window counts the fine switch gates as well as the selects. The present design's margin
equals CI's run of 77ca498 (23.25 ps).

| figure (ss) | present design | attempt 3 |
|---|---|---|
| margin_ps, worst of 600 MHz, 400 MHz and the enable run | 23.25 | 56.63 |
| margin at 600 MHz (ps) | 23.69 | 57.37 |
| register clock, n0 falling to ck (ps) | 397.7 | 385.5 |
| clock-to-q, the last q or qb (ps) | 253.7 | 348.3 |
| whole path to the last select (ps) | 784.5 | 758.2 |
| runts, loads missed, spurious loads | 0, 0, 0 | 0, 0, 0 |

The last fine flop now switches after the coarse flops, so clock-to-q grows, but the coarse path
is 26 ps shorter and the margin rises by 33 ps. The enable run (reg1's enable pulsed once in four
periods at 600 MHz) missed no load and made no spurious one, so the fine flops' delayed enable
keeps them on the coarse flops' load edge there.

## 5 Result

The row stays unmet. The best attempt, 3, leaves 6.5 ps at ss, 27.6 ps at tt and 44.2 ps at ff
(glitch bench, the rising edge at ss, the falling edge at 400 MHz at tt and ff), and needs a change
inside the fine cell, which was not made. The loop bench was not run on any attempt. A fix must time the fine
switches from the falling edge's own passage through the segment and switch each unit while its
node is low, or make the unit insensitive to the switching instant.
