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
| transistor starts | the same, xtrtol 7, at most 100 points a cycle |

## 2 Comparison

The start in lock was run twice side by side from the same word, C 0, F 48 (the chain run's code
nearest the zero-bin centre in run loop_tt600_c), with the same logic and gains (K̂f code 57,
N̂cs 20, g = 1/8), at the loop's options and at reltol 1e-4 with every other option unchanged.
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
