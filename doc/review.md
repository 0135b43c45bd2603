# picoskew review table

One row for each finding of the plan's design review (O1…O5, L1…L5, B1…B5 and the findings named
without expansion), with the test or bench run that guards it and its result, or the pending row
that says why not yet. All figures are from schematic runs (no block is drawn yet); a run is named
as `bench, corner, fclk` and was made with `signoff sim` on the configuration named, or by the
sign-off run in CI where the row says so.

| finding | what guards it | result |
|---|---|---|
| O1 power-up word stops the line | Nc = 8 with a total one-level NOR3 decode (cells/coarse.sch): every 3-bit word selects one stage; the short transistor runs from every retiming flop at 1 and at 0 with the logic sending its reset word | not built (`o1_start` in signoff/pending); an earlier whole-loop run from every flop at 1 (tt, 600 MHz) did not lock (doc/failures.md 26), and that bench also carried doc/failures.md 30 |
| O2 gain estimate runs off the fine range | 63 fine codes, overlap ≥ 2.3 (seg bench: 3.58 tt, 4.03 ss, 3.16 ff); the gain estimate itself is part of the sequencer | overlap met at every corner run; the estimate is pending under `sequencer` (doc/sequencer.md) |
| O3 unequal node loads | every node n0…n4 carries one segment input (a dummy coarse on n4) and two taps, n0 driven by a drv copy (cells/dll_core.sp); segment 1 − line/4 from the loop bench's start in lock | loop bench, sign-off run (schematic): −5.3 ps (tt 400), −0.4 (tt 600), −0.9 (ss 400), +2.0 (ss 600), −5.1 (ff 400), −1.2 (ff 600). Not equal yet in one respect: drv0 takes rx's sharp edge where a segment's drv takes the slow fine node, so n0 and n4 carry edges of different slew and the TDC reads about one step high at tt, 400 MHz (doc/failures.md 31) |
| O4 untimed code bus, TDC read on its edge | reg1 loads once in eight n1 edges (en1 from (c = 6) taken on n1 falling, then on n1 rising), the TDC register at ckr edge 7 (en_tdc = (c = 2)); doc/blocks.md states both edges; the loop bench pairs each reading with the n4 edge that the sense amplifiers sampled (the third ckr edge before the update) and checks every word in all four registers | loop bench, every corner run: every word reached all four registers bit for bit except at ss, 600 MHz (reg4 differed in one sample of the start above lock and in two of the hand-down start, which was 10 t_TDC late). In the tt, 600 MHz hand-down start the edge read at the second update had crossed segment 4 while its code changed (its delay 386.6 ps against 473 and 462 on either side), because the line was long and the select window short of the falling edge (doc/failures.md 29). The ss sweep of the launch delay is not built |
| O5 = L5 500 → 550 MHz step trips loss of lock | t_TDC ≈ Δc/2 widens the TDC's range (tdc bench: Δc/t_TDC 1.84 tt, 1.82 ss, 1.80 ff); the 16-update loss-of-lock rule and the step test | the step test needs the model and agree benches and the sequencer's counters: pending (`model`, `agree`, `sequencer`) |
| L1 restart at the current code | every restart enters at step 1 | pending under `sequencer` |
| L2 zero reading at the crossing | early is e ≤ −1, late is e ≥ 0 | pending under `sequencer` |
| L3 clock watch aliasing | Gray counter on ck_upd read through synchronisers | pending under `modes` |
| L4 hold across a stopped clock | counts in hold only set clk_stopped | pending under `modes`; the second review's case 3 adds to it (doc/sequencer.md) |
| B1 retiming window at 600 MHz | custom static flop with shared clock buffer, at most one gate between a flop and a select; retime bench (one segment and its register, word 0 → L → not-L → 0) | tt, 600 MHz: clock-to-q 132.6 ps, select margin +23.2 ps, 0 runts; ss, 600 MHz: clock-to-q 186.6 ps, margin −299.7 ps, 2 runts (missed: pending with the corners under `lock`); with en pulsed as dll_core pulses it: 0 missed and 0 spurious loads at tt, ss and ff, en and enb settled 1,182 / 987 / 1,321 ps ahead (retime, 600 MHz) |
| B2 coarse step, TDC step and overlap | TDC chain NANDs sized so that t_TDC ≈ Δc/2, measured on the real coarse cell (tdc bench) and the seg bench | tt: Δc 76.3 ps, Δf 4.38 ps, t_TDC 41.0 ps, Δc/t_TDC 1.84, K = 4·Δf/t_TDC 0.43 (from the two runs), overlap 3.58, D(0,0) 281.8 ps; ss: 106.9, 6.90, 58.4, 1.82, 0.47, 4.03, 397.4; ff: 55.8, 2.83, 30.5, 1.80, 0.37, 3.16, 205.1 (ff seg on the schematic just before the last flop resize) |
| B3 short end of the range at ss | Nc = 8, margins counted on J; seg bench at ss | ss: D(0,0) 397.4 ps, margin_short 1.6 % (missed: `picoskew:spec:range_short` pending; doc/attempts/range_short.md), margin_long 80.7 %; tt 16.8 / 57.8 %, ff 37.2 / 26.4 % |
| B4 = O3 | as O3 | as O3 |
| B5 supply ripple at ss | path90 bench, DC sensitivity first | pending under `path90`; vdd_line is a separate port of dll_core so a filtered rail can be added |
| logic supply kick missing from DJ | the logic's own supply pin; the loop bench feeds the kit buffers between the logic and reg1 from vddd and measures power on vdd alone | built in the loop bench; the datasheet's statement is pending (`datasheet`) |
| mode bits through plain synchronisers | mode changes cross by handshake | pending under `modes` |
| a parked clock | rx parks at one level; div8's last stage static; 4 updates after a hold release | rx bench: 0 output transitions parked low and high at tt, ss, ff; div8 bench: 0 spurious edges after 2 µs parked (tt, ss, ff); the loop case with a 2 µs park in hold is pending under `modes` |
| loop size | ≈ 2,600 devices planned | dll_core: 2,714 MOS, 69 cap_cmim, 1 rppd, counted from the netlists (four segments 1,996 MOS, tdc 424, the dummy coarse on n4 146, div8 52, the rest rx, drv0, taps, tapers and the kit cells of the load enables); a lock run takes about an hour on one thread (doc/failures.md 16), over the plan's 30 minutes |
| K̂f quantised from a ±4 probe | least-squares slope in the gain estimate | pending under `sequencer` |
| search at a middle fine code could climb to 2T | the search runs at F = 0 | pending under `sequencer`; the filter resets to C = 0, F = 0 (make rtl-test) |
