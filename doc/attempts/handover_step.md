# handover_step (model.handover_step_ps ≤ 10 ps at every corner): attempts

A hand-over moves segment 1 by Δc_k − N̂cs·Δf, where Δc_k is the coarse step crossed and N̂cs the
one coarse step in fine codes that the sequencer measured, across a single step, in calibration.
The row needs every coarse step within about 1.4 fine codes (10 ps at tt) of the one that was
measured. The segment's steps at tt are 92.4, 84.0, 73.8, 77.2, 76.1, 76.1 and 77.2 ps (retime
bench's line run, present cells), so a measurement across C 0 to 1 is 2 to 3 codes off elsewhere.

## 1 Attempts

Every attempt is listed below with its figures. Attempts 2 and 3 are studies of N̂cs rules on the
line and TDC tables of the model bench runs named in section 2; neither changes the sequence, the
filter's gain or the logic, so lock_time_us and bandwidth_mhz are those of the same runs.

| attempt | what changed | handover_step_ps tt / ss / ff | lock_time_us tt / ss / ff | bandwidth_mhz tt / ss / ff | run |
|---|---|---|---|---|---|
| 0 | present cells, no change | 21.0 / 39.7 / 17.9 | | | model bench, design runs (schematic block runs) |
| 1 | B2 widened to 3.2 µm and A2 to 2.4 µm, to speed the first stages; first two steps 91.2, 82.7 ps at tt (from 92.1, 84.5) | not run | | | line block deck at C = 0…7, F = 0, tt, design run; not kept |
| 0, again | present cells, no change | 20.8 / 39.7 / 18.1 | 2.32 / 2.20 / 2.58 | 1.90 / 1.96 / 1.95 | model bench, runs A |
| 2 | (b) one N̂cs for every step, the best there is for the line | 11.8 / 16.2 / 9.5 (N̂cs 18 / 16 / 21) | 2.32 / 2.20 / 2.58 | 1.90 / 1.96 / 1.95 | model bench, runs B (handover_one_ncs_floor_ps) |
| 2 | (b) as above, the first coarse step left out | 7.8 / 11.3 / 5.3 | | | study on runs A |
| 2 | (b) as above, the first two coarse steps left out | 4.5 / 4.7 / 2.3 | | | study on runs A |
| 3 | (a) an N̂cs for each coarse step: the step between the calibration's crossings measured at the centres of their zero bins, the others scaled from it by the chain's designed step ratios | 7.8 / 11.7 / 6.1 | 2.32 / 2.20 / 2.58 | 1.90 / 1.96 / 1.95 | study on runs A |
| 3 | (a) as above, the measured step kept in half codes until the scaling | 7.8 / 11.7 / 5.3 | | | study on runs A |
| 3 | (a) as above, both neighbours of C1 measured | 7.8 / 11.7 / 5.3 | | | study on runs A |
| 3 | (a) as above, the measured rising step scaled by the tt run's rising steps and every step given the mean of its rising and falling steps | 7.8 / 11.1 / 6.6 | | | study on runs A |
| 3 | (a) the probe split over both crossings, N̂cs from the least-squares intercepts (4 and 8 codes a side) | 7.3 / 11.7 / 6.6 and 7.3 / 11.7 / 5.0 | | | study on runs A |
| 3 | (a) bound: the rising edge's step at the crossing measured exactly, every unmeasured step given its best whole N̂cs | 5.0 / 9.7 / 3.7 | | | study on runs A |
| 3 | (a) floor: the best whole N̂cs for each coarse step | 4.5 / 4.7 / 3.7 | | | model bench, runs B (handover_floor_ps) |

## 2 Runs

Runs A are the model bench at tt, ss and ff (`signoff sim signoff/picoskew.toml model --corner
CORNER`, schematic block runs, cold starts at 400 to 600 MHz in 2 MHz steps, lock time at 400 MHz),
9.9, 8.5 and 9.4 minutes of wall time on one core. The studies take those runs' line and TDC
tables, the model's TDC readings and the model's cold starts (the sequencer's crossings F1 and F2),
and take each rule's worst hand-over over every coarse code, F < 8 and F > 55, both edges and every
cold start, as handover_step_ps does. Runs B are the model bench again at the three corners, which
prints the two floors (handover_floor_ps, handover_one_ncs_floor_ps), 9.8, 7.6 and 9.7 minutes of
wall time; their other figures equal runs A's. The designed step ratios of
attempt 3 are the tt run's coarse steps at F = 0, rise and fall averaged (91.4, 83.7, 74.6, 77.0,
76.7, 76.5 and 75.0 ps), over 76.0 ps.

## 3 Analysis

Attempt 1 sized the first stages and moved the first step by about 1 ps, far short of the 15 ps
needed.

Attempt 2 (one N̂cs) can't meet the row at tt or ss whatever the measurement, because the best
single N̂cs for the line already leaves 11.8 and 16.2 ps there. Only with the first two steps even
would one N̂cs be enough (4.5, 4.7 and 2.3 ps with the best value). A hand-over split into several
words (c) does not help: C moves by a whole coarse step in one word, and the smallest move of any
word that changes C is |Δc_k − N·Δf| at the best whole N for that step, which is the floor of
attempt 3. Splitting only orders the remaining fine moves and needs the step's N to be known.

Attempt 3 (an N̂cs for each step) meets the row at tt and ff in the study but not at ss, where a
fine code is 7.1 ps a segment and the floor is 4.7 ps, so every step's N̂cs must be the best whole
code exactly. The TDC reads only the rising edge, and at ss the coarse steps' rise and fall differ
by up to a code (C 2 to 3: 14.4 codes rising, 15.0 falling; C 6 to 7: 15.4 and 14.5). At 400 MHz the
crossings lie at C 2 and 3, the rising step reads 14.0 codes, and the designed ratios carry it to C
5 to 6, whose best is 15: 11.7 ps. The steps at ss are also uneven beyond the first two (102 to 111
ps rising for C 2 to 7), which the tt ratios don't follow; ratios that also carry the tt run's
difference between rise and fall still leave 11.1 ps at ss, at C 6 to 7. A better measurement does
not close it: the least-squares intercepts at both crossings give the same 11.7 ps, and even an
exact rising-edge step with the best value at every unmeasured step leaves 9.7 ps at ss, 0.3 ps
inside the row with values that the logic can't know. The zero-bin search at the second crossing
would cost no lock time (both edges of the bin take at most 13 updates at tt and ff and 11 at ss,
within the arithmetic's 31), but was not built.

An N̂cs learnt at each step's first crossing in tracking does not change the figure: the row counts
that first crossing, whose move is the error of the estimate it was made with.

A mend of the circuit (d), with the entry NAND of C = 0 driving the exit pair directly, would even
out the first step, but attempt 2's bound shows that the first two steps and the rise and fall of
each step must both match: one N̂cs then needs the coarse steps within a few tenths of a fine code
(about 2 ps at ss) of each other on both edges. It was analysed only, and the cells are unchanged.

The row stays in the pending list with the present design's figures (runs A).
