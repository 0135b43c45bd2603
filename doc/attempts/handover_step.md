# handover_step (model.handover_step_ps ≤ 10 ps at every corner): attempts

A hand-over moves segment 1 by Δc_k − N̂cs·Δf, where Δc_k is the coarse step crossed and N̂cs the
one coarse step in fine codes that the sequencer measured, across a single step, in calibration.
The row needs every coarse step within about 1.4 fine codes (10 ps at tt) of the one that was
measured. The segment's steps at tt are 92.4, 84.0, 73.8, 77.2, 76.1, 76.1 and 77.2 ps (retime
bench's line run, present cells), so a measurement across C 0 to 1 is 2 to 3 codes off elsewhere.

| attempt | what changed | first two coarse steps at tt (ps) | handover_step_ps tt / ss / ff | run |
|---|---|---|---|---|
| 0 | present cells, no change | 92.4, 84.0 | 21.0 / 39.7 / 17.9 | model bench, design runs (schematic block runs) |
| 1 | B2 widened to 3.2 µm and A2 to 2.4 µm, to speed the first stages | 91.2, 82.7 (from 92.1, 84.5) | not run | line block deck at C = 0…7, F = 0, tt, design run; not kept |

Analysis: the worst case is ss at 526 MHz, where N̂cs = 20 was measured across C 0 to 1 and used
at C 3 to 2, a step of 14.4 codes. Sizing the first stages moves the first step by about 1 ps per
attempt, far short of the 15 ps needed. Two ways remain: make the first stage's load match the
others' (the entry NAND of C = 0 drives the exit pair directly), or let each hand-over use the step
it crosses (an N̂cs per coarse code, measured at the first crossing of each). The row stays
pending.
