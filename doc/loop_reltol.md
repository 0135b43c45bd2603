# Loop solver tolerance

The loop bench's chain run, settling run and transistor starts run with a looser tolerance than the
sign-off configuration's reltol 1e-4, because a whole-core run at 1e-4 takes several times as long.
This note records what that costs in the loop's own figures.

## 1 Options

The solver options of each part of the loop bench are given in the table below.

| part | options |
|---|---|
| line and TDC block runs | the configuration's `reltol=1e-4`; trap, 50 ps at most a step |
| chain run | trap, klu, reltol 2e-3, chgtol 1e-15, abstol 1e-10; 50 ps at most a step |
| settling run | the same, xtrtol 7 (.spiceinit), at most 50 points a cycle |
| transistor starts | the same, xtrtol 7, at most 100 points a cycle, vntol 1e-3 (section 4) |

## 2 Comparison

The start in lock was run twice side by side from the same word, C 0, F 48 (the chain run's code
nearest the zero-bin centre in run loop_tt600_c), with the same logic and gains (K̂f code 57,
N̂cs 20, g = 1/8), at the loop's options and at reltol 1e-4 with every other option unchanged,
both at the default vntol of 1 µV that the starts then used.
Run: the loop bench's design option `--reltol-compare --word 0,48,40.80,6.0,57,20` under
`signoff sim` (the configuration of `make loop-reltol`, with the word, t_TDC, zero-bin centre and
gains of loop_tt600_c given in place of its own block runs), tt, 600 MHz, schematic, folder
reltol_tt600_c. Both starts were in lock:
every reading 0 and no register change in the window (27.4 to 54.1 ns, two update periods).

The figures of the two starts and their difference are listed in the following table.

| figure | reltol 2e-3 | reltol 1e-4 | difference |
|---|---|---|---|
| static error, rising (ps) | 3.45 | 2.45 | +1.00 |
| static error, falling (ps) | 6.40 | 5.25 | +1.15 |
| DJ, rising, pp (ps) | 0.29 | 0.06 | +0.23 |
| DJ, falling, pp (ps) | 0.42 | 0.11 | +0.31 |
| power (mW) | 3.490 | 3.486 | +0.004 |
| segment 1 … 4 (ps) | 413.1, 418.2, 417.8, 417.8 | 412.5, 417.4, 417.0, 417.0 | +0.51, +0.74, +0.77, +0.81 |
| segment 1 − line/4 (ps) | −3.64 | −3.44 | −0.20 |
| n4 high, least (ps) | 838.6 | 837.2 | +1.41 |

The looser tolerance makes every segment 0.5 to 0.8 ps slower, and the static errors follow: the
rising one moves by 1.00 ps and the falling one by 1.15 ps, so the falling edge's figure moves by
more than 1 ps. DJ stays under 0.3 ps. The start at reltol 1e-4 took 55 minutes against 15 at
2e-3 on the same machine, side by side with other runs.

## 3 Consequence

The loop's figures are quoted at the loop's options with this comparison beside them. The static
errors at tt, 600 MHz may read up to about 1.2 ps high against reltol 1e-4, which leaves both far
inside their limits; the setting is still listed as open in signoff/pending because it moves one
figure by more than 1 ps.

## 4 Time points a cycle and Newton tolerance

Two settings of the starts were tried for speed, one at a time, on the start in lock at tt, 600 MHz,
schematic, from the word the bench's own start in lock ended on (C 0, F 49, run base_tt600, hold_b),
with the same logic and gains (K̂f code 57, N̂cs 20, g = 1/8). Each start went through the bench's
transistor_start and judges, driven by a short script that is not part of the project, beside a
reference start at the bench's settings (design run tt600: hold_ref, hold50_49, hold_vn1e-3). The
reference repeated hold_b of base_tt600 to every printed digit. All three starts were in lock over
the same window.

The figures and costs of the three starts are listed in the following table.

| figure | reference (100 points, vntol 1 µV) | 50 points a cycle | vntol 1 mV |
|---|---|---|---|
| static error, rising (ps) | 2.39 | 2.70 | 2.46 |
| static error, falling (ps) | 5.35 | 5.56 | 5.36 |
| DJ, rising, pp (ps) | 0.38 | 2.50 | 0.58 |
| DJ, falling, pp (ps) | 0.42 | 2.04 | 0.37 |
| power (mW) | 3.496 | 3.498 | 3.496 |
| segment 1 … 4 (ps) | 411.5, 416.9, 416.5, 416.4 | 412.5, 417.3, 417.3, 416.8 | 411.6, 416.9, 416.5, 416.4 |
| time points a cycle | 126 | 102 | 126 |
| core-minutes | 10.38 | 9.99 | 9.42 |

At 50 points a cycle the start took 19 % fewer time points but only 4 % less time, because each
point needed more Newton iterations, and DJ grew by 2.1 ps, so the step limit stays at 100 points a
cycle. The Newton voltage tolerance, left at its default of 1 µV, held every node near 0 V far
tighter than reltol 2e-3 holds the others; at 1 mV the start took 9 % less time with the same time
points, and moved no figure by more than 0.2 ps.

The starts now run at vntol 1 mV. Every judged start of the bench's runs base_tt600 and base_ss600
was repeated at vntol 1 mV from the same word, gains and logic, with the rest of its deck unchanged
(design runs tt600: hold_vn1e-3, off_vn; ss600: hold_vn, off_vn); the block, chain and settling runs
keep their options, so the bench picks the same words. Every start kept its verdict: in lock over the
same window, no count, sign, register or replay error and no runt, and the off-lock start saturated,
moved the joint code by 5 fine codes and handed over at its first correction. The figures are
compared in the following table.

| figure | tt 600, 1 µV | tt 600, 1 mV | ss 600, 1 µV | ss 600, 1 mV |
|---|---|---|---|---|
| static error, rising (ps) | 2.39 | 2.46 | 1.790 | 1.790 |
| static error, falling (ps) | 5.35 | 5.36 | 5.452 | 5.466 |
| DJ, rising / falling, pp (ps) | 0.38 / 0.42 | 0.58 / 0.37 | 0.477 / 0.276 | 0.524 / 0.277 |
| power (mW) | 3.496 | 3.496 | 2.760 | 2.760 |
| segment 1 … 4 (ps) | 411.5, 416.9, 416.5, 416.4 | 411.6, 416.9, 416.5, 416.4 | 409.76, 413.30, 413.21, 412.98 | 409.76, 413.30, 413.20, 412.98 |
| hand-over glitch, falling / rising (ps) | 36.56 / 0.13 | 36.54 / 0.06 | 54.07 / 0.11 | 54.14 / 0.03 |
| core-minutes, start in lock / off-lock start | 10.38 / about 10.8 | 9.42 / 10.36 | about 8.8 / about 10.3 | 7.97 / 9.64 |

The largest move is DJ at tt, 0.20 ps, well inside the 1 ps the setting may move a figure. The
starts save 4 to 10 % of their time, 1.4 core-minutes a run at ss and 2.4 at tt, where the start in
lock reran. The 1 µV core-minutes of base_ss600 and of the off-lock start at tt are the bench's
starts' share of its count by their wall times, since they ran side by side.

The bench was then run whole at ss, 600 MHz with the starts at 1 mV (run vn_ss600, commit 01bdc33):
it repeated the figures of hold_vn and off_vn above to every printed digit and was locked. It took
22.5 minutes wall and 35.3 core-minutes (block runs 6.8, chain and settling runs 14.4, starts 14.1)
against 45.4 for base_ss600, but its block, chain and settling runs, whose options did not change,
also took 21.2 core-minutes against 26.3, because the machine carried less other load. Single runs
on this machine thus spread by about 20 %, more than the Newton tolerance saves, and the setting is
kept because it moves no figure by more than 0.2 ps, with its saving an estimate from single runs.

## 5 Cost by part

The bench's two runs at 600 MHz before any change (commit 5312824, schematic, runs base_tt600 and
base_ss600, each part's wall time from its run folder) cost as given in the following
table. The core-minutes are the bench's own count after each part.

| part | tt, 600 MHz | ss, 600 MHz |
|---|---|---|
| line block run (17 codes, reltol 1e-4) beside the TDC block run | 5.8 min wall (TDC 2.2) | 6.8 min wall (TDC 2.7) |
| chain run beside the settling run | 5.2 and 11.2 min wall | 5.9 and 12.7 min wall |
| settling run time points a cycle | 141 | 132 |
| start in lock, off-lock start (26 and 31 cycles) | 10.1 and 11.7 min wall | 9.8 and 11.4 min wall |
| rerun of the start in lock | 11.6 min wall (F 50 read +1) | none |
| starts' time points a cycle, core-seconds a point | 126, about 0.18 | 122, about 0.18 |
| core-minutes: block runs, chain and settling, starts | 8.0, 16.4, 30.8 | 8.7, 17.6, 19.1 |
| whole run | 38.7 min wall, 55.2 core-minutes | 30.9 min wall, 45.4 core-minutes |

The block, chain and settling runs alone take 24 to 26 core-minutes a run, about the whole
27 core-minutes a run that the CI table allows the loop. The settling run spends its time points on
the line model's edges and the co-simulation's events (132 to 141 a cycle at a step limit of 50
points a cycle), and a start costs 0.38 to 0.40 core-minutes a cycle against the 0.35 that the
table was priced at.

## 6 The agree bench's TDC block run

The agree bench measured the TDC over the whole zero-bin sweep (23 cycles, −78 to +48 ps), and now
measures it over the loop bench's sweep (16 cycles, −48 to +42 ps on the same 6 ps grid), which holds
both bin edges at every corner. Both sweeps were run once at each corner from the same netlists
(design runs tdc_tt, tdc_ss and tdc_ff, schematic; the loop bench's sweep at tt and ss from runs
base_tt600 and base_ss600). The results are listed in the following table.

| corner | t_TDC, both sweeps (ps) | zero-bin centre, whole / loop sweep (ps) | difference (ps) | core-seconds, whole / loop sweep |
|---|---|---|---|---|
| tt | 40.806 | +5.953 / +5.930 | 0.023 | 221 / about 134 |
| ss | 57.401 | −5.932 / −5.986 | 0.054 | 197 / about 162 |
| ff | 29.956 | +6.0028 / +6.0027 | 0.0001 | 222 / 160 |

t_TDC comes from the first cycle, which both decks share, and is the same to every printed digit. The
zero-bin centre moves by less than 0.06 ps, because each bin edge is taken halfway between two
measured delays and the cycle before each differs. The agree bench saves about one core-minute a
run, outside its wall time, since the TDC run goes beside the longer line block run.
