# ripple (path90.ripple_pp_ps ≤ 20 ps at every corner, 400 and 600 MHz): attempts

A 20 mV pp ripple at 10 MHz on the supply moves segment 1, and so clk90 against clk0, because the
line moves 1.9 to 2.1 % per % of supply. The taps and tapers of the two paths are identical and
cancel their own share. Unfiltered, with the line's rail fed like vdd, CI's run of 7fbc2c9 gave
22.26 / 15.29 ps at tt (400 / 600 MHz), 24.63 / 16.26 ps at ss and 19.81 / 13.34 ps at ff
(schematic, doc/failures.md 75).

## Attempt 1: an RC filter on the line's rail

drv0, the four segments, their registers and the dummy segment input on n4 take vdd_line, which
the block vline_filter (a kit rppd from vdd and sg13_lv_nmos gates to vss) takes from vdd inside
dll_core. The taps and tapers stay on vdd. The filter passes |H| = 1/√(1 + (2π · 10 MHz · RC)²) of
the ripple, and the line's own current through R lowers the rail, which lengthens D(0,0) and
shortens the retiming path's margin at ss. Two sizings were simulated.

| sizing | R tt / ss | C tt / ss | RC ss | area of gate |
|---|---|---|---|---|
| a | 24.3 / 26.5 Ω (w 20 µm, l 1.6 µm) | 1.01 / 0.96 nF (800 gates of 10 × 10 µm) | 25.4 ns | 80,000 µm² |
| b | 10.2 / 11.1 Ω (w 40 µm, l 1.3 µm) | 1.62 / 1.53 nF (1,280 gates of 10 × 10 µm) | 17.0 ns | 128,000 µm² |

The filtered figures below are from design runs (`signoff sim signoff/picoskew.toml BENCH --corner
X`, schematic), each path90 run at the lock code of its own line block run. The unfiltered ones are
CI's run of 7fbc2c9 (ripple, and D(0,0) and margin_short at ss), the seg bench's runs of ca94776
and 92415d9 (rise_fall, and the tt and ff seg figures) and CI's run of 77ca498 (retime margin).

| figure | unfiltered | sizing a | sizing b |
|---|---|---|---|
| ripple_pp_ps, tt, 400 MHz | 22.26 | 12.23 (C 2, F 49) | 15.28 (C 2, F 54, falling edge) |
| ripple_pp_ps, ss, 400 MHz | 24.63 | 12.85 (C 0, F 45) | 16.29 (C 0, F 49) |
| ripple_pp_ps, ff, 400 MHz | 19.81 | not run | 13.56 (C 6, F 43) |
| ripple_pp_ps, ss, 600 MHz | 16.26 | not run | 10.70 (C 0, F 20) |
| line drop at 400 MHz, tt / ss (mV) | 0 | 30.7 / 29.1 | 13.7 / 12.8 (14.8 at ss, 600 MHz; 14.1 at ff, 400 MHz) |
| seg D(0,0), ss (ps) | 261.3 | 274.8 | 267.3 |
| seg margin_short, ss (%) | 11.31 | 9.19 | 10.35 |
| seg rise_fall, ss (ps) | 5.0 | 15.6 | 10.01 |
| retime margin, ss (ps) | 23.25 | 4.60 | 24.28 |
| seg D(0,0) / margin_short / margin_long, ff | 137.0 ps / 46.3 / 17.4 % | not run | 139.4 ps / 43.99 / 20.76 % |
| seg D(0,0) / margin_short, tt | 187.2 ps / 25.2 % | not run | 190.9 ps / 23.66 % |

Sizing a met the ripple row with room but missed range_short at ss, since its drop of about 30 mV
lengthened D(0,0) by 13 ps. Sizing b takes R down to 10.2 Ω and C up to 1.62 nF, so the drop falls
to 13 to 15 mV and range_short holds at ss with 0.35 % to spare. RC falls from 25 to 17 ns, and the
ripple at ss, 400 MHz rises to 16.3 ps, under the row's 20 ps and over the plan's 15 ps budget.
Sizing a's seg and retime runs took the drop through an averager of two poles of T/2, which lagged
the code sweep (doc/failures.md 78), so its rise_fall figure overstates the filter's effect.

The runs of sizing b are listed below (one thread each, `-j 1`).

| run | commit | core-minutes | wall |
|---|---|---|---|
| path90, tt, 400 MHz (build/sim/path90_tt_400) | a104877 | 19.40 | 21.5 min |
| path90, ss, 400 MHz (build/sim/path90_ss_400) | a104877 | 15.87 | 17.2 min |
| path90, ss, 600 MHz (build/sim/path90_ss_600) | a104877 | 14.49 | 14.6 min |
| path90, ff, 400 MHz (build/sim/path90_ff_400) | b697d9e | 18.89 | 18.9 min |
| seg, tt (build/sim/seg_tt) | a104877 | 9.23 | 10.1 min |
| seg, ss (build/sim/seg_ss) | a104877 | 8.58 | 9.7 min |
| seg, ff (build/sim/seg_ff) | b697d9e | 9.94 | 10.0 min |
| retime, ss (build/sim/retime_ss) | a104877 | 13.62 | 7.4 min (two decks at once) |

Commits 10e89b8 and b697d9e changed only how a bench averages the line's current (doc/failures.md
79), after the runs of a104877. tt and ff at 600 MHz were not run with the filter (15.29 and 13.34
ps unfiltered in CI's run of 7fbc2c9). The loop bench was not run with the filter. The line bench at
ss, 600 MHz (build/sim/line_ss, a quarter-period smoothing of the drop's current, commit a155f90)
found no runt (5.0 core-minutes).

## Result

Attempt 1 with sizing b meets the row in every run made, with 3.7 ps to spare at ss, 400 MHz. It
misses the plan's budget of 15 ps at tt and ss, 400 MHz (15.3 and 16.3 ps). A larger capacitor at
the same resistance would restore it: about 200 more gates (19,000 µm²) take RC at ss to 19.5 ns
and the figure at ss, 400 MHz to about 15 ps (calculated from the runs above, not simulated).

The filter is not in the design. It was taken back out before CI's run because the loop bench was
never run with it (its decks must be changed for a rail inside dll_core, and the whole core's lock
at every corner was not checked), and because the seg bench's rise_fall row read 10.01 ps at ss
against its 10 ps (5.0 ps unfiltered; run of a104877, whose averaged drop may lag a code change,
doc/failures.md 78). The next attempt puts it back with the loop decks changed, the rise_fall
figure at ss traced, and the larger capacitor.
