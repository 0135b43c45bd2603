# picoskew

picoskew is a quarter-cycle delay-locked loop for the forwarded clock of a die-to-die link, on IHP
SG13G2 at 1.2 V. A master line of four identical segments locks to one period of the 400 to 600 MHz
clock, so the first segment's output (clk90) sits a quarter cycle after the input (clk0) and the
receiving die centre-samples DDR data at 800 to 1,200 Mb/s a lane. The loop is all-digital: a TDC of
one NAND stage a step measures the line's output against the next clock edge as a number, the logic
forms the error arithmetically, with a zero bin one TDC step wide, and normalises it by a digital
estimate of the line's gain, as in the all-digital phase-domain synthesizer (Staszewski et al.,
ISSCC 2004). It is delivered as circuits (xschem schematics and SPICE), synthesisable
SystemVerilog (picoskew_ctrl: start-up sequencer, tracking filter, clock watch and APB registers), a
sampled loop model, and, later, a datasheet.

## Block diagram

```
 ck_in ─50Ω─┬─[rx]─[drv]─n0──[seg1]──n1──[seg2]──n2──[seg3]──n3──[seg4]──n4──[dummy segment input]
   250 fF ──┘            │            │           │           │           │
                 tap─taper─clk0  tap─taper─clk90 tap─dummy  tap─dummy   tap─[tdc chain]─┐
                 tap─ref─────────────────────────────────────────────────────► [tdc] ─┴─► tdc[7:0]
                          └─ ckr ─► [div8] ─► ck_upd, s[2:0] (load enables)
 word[19:0] ═► bus to reg1…reg4; reg(k) loads on n(k−1) falling, through its first tap, when en(k)
 en: (c = 3) @n1 ─► seg1 @n0 ─latch─► seg2 @n1 ─latch─► seg3 @n2 ─latch─► seg4 @n3 (a period apart)
                                                                                   [picoskew_ctrl]
 segment = coarse (8 NAND-tapped stages entered from the input node, NAND3 select decode)
         → fine (63 switched cap_cmim steps, half on each coarse exit node a and b; 20 retiming
           flops, their clock buffer, the enable flop and the enable latch)
         → drv (out to the next node)
```

Ports, the code word and the retiming and read-out timing are in doc/blocks.md; the logic in
doc/sequencer.md and doc/registers.md; the model in doc/model.md; the plan's reasons in the
specification's architecture; what is not built yet in signoff/pending.

## Results

Every figure is from a schematic simulation (no block is drawn or extracted yet). The run named
is `bench, corner`: the seg, line, model, logic and loop figures come from the sign-off run
(`signoff run signoff/picoskew.toml`, which is what CI runs), the others from `signoff sim` runs of
the bench named. Random jitter is not estimated yet (the noise bench is pending).

### Transistor loop (bench loop)

The loop bench follows the specification's two-run scheme, all at its own corner and clock. It
first makes two block runs side by side: rx, drv0 and one segment over 24 codes (rise and fall
delay), and the TDC chain's step with a sweep of n4 − n0 across its zero bin. The bin's centre
(tdc_zero_ps) is the zero of every reading. K̂f, N̂cs and the lock code come from the segment's
table. Two runs follow side by side. The chain run takes the four segments as dll_core chains them
(rx, drv0 and every node's loads, each register fed from one word bus) through the nine codes from
six below the fitted lock code to two above it. The settling run takes the line as an event-driven
model fitted to the table, with the taps, tapers, TDC, div8 and load enables on transistors and
the tracking filter co-simulated (g = 1/8, two updates of delay). It starts 5 fine codes above the
fitted lock and runs for as many updates as a reading of 2 needs to close that offset, two more,
and 16 to judge lock (22 to 23 updates).

Two starts of the whole dll_core on transistors then run side by side, the logic co-simulated.

| start | word | cycles | judged on |
|---|---|---|---|
| hold | the chain run's code whose n4 − n0 lies nearest the zero-bin centre | 26 | its window: the whole update periods after its last register change, two at least, in which every reading must be 0 |
| off | F = 56 with the line early by 4 TDC steps or more (or F = 7 with it late where lock lies near C = 0), judged on the fitted line moved by the chain run's offset; g = 1/4 | 24 | its readings at the start word saturated, its first correction a hand-over in one load that moves the word by more than two fine codes, and handover_glitch_ps |

In both starts each reading must equal the count of its n4 − n0, less the zero-bin centre, within
half a TDC step widened by a quarter step at each bin edge (a saturated reading from 3.25 steps
on); each correction must move the word the right way and reach all four registers bit for bit;
no node may show a runt; and the words must replay bit for bit through the RTL in Icarus alone.
The logic leaves reset after div8's power-up edge, so the preset edge's reading, which the next
edge applies, is a reading of the line and is judged with the others. locked is 1 only when all of
that holds and the settling run held |e| ≤ 1 for its last 16 updates after starting at least 4
fine codes from where it settled. Static error (rising and falling 90° edges), DJ, power and the
segment delays come from the hold start's window. handover_glitch_ps is how far the first clk90
edge after reg1 loads the hand-over word lies outside the interval between clk90's delay on the
edge before the load and on the second edge after it, rising and falling. The load is the falling
edge that clocks reg1: n1's with the copy latches, n0's (through its tap) in the present cells.

The solver options are given in the following table; the loop's own options were compared with
reltol 1e-4 on the hold start (Loop solver tolerance, section 2).

| part | options |
|---|---|
| line and TDC block runs | the configuration's reltol 1e-4, trap, 50 ps at most a step |
| chain run, settling run, starts | trap, klu, reltol 2e-3, chgtol 1e-15, abstol 1e-10, xtrtol 7; 50 ps at most a step (chain), 50 (settling run) and 100 points a cycle (starts) |

The figures of each run are listed in the following table (schematic, `signoff sim
signoff/picoskew.toml loop`, run folders under build/sim).

| figure | limit | tt 600 | ff 400 |
|---|---|---|---|
| run | | loop_tt600_e | loop_ff400_e |
| locked | 1 | 1 | **0** |
| hold start in lock (window, readings) | | yes: 14.1 to 40.8 ns, readings 0, 0 | no: the preset edge read +1 at +0.19 t_TDC |
| static error, rising (ps) | ≤ 20 (stretch ≤ 10) | 3.35 | 2.7 |
| static error, falling (ps) | stretch ≤ 20 | 6.33 | 4.9 |
| DJ, rising, pp (ps) | ≤ 10 | 0.45 | 4.3 (a word change inside) |
| power, analog supply (mW) | ≤ 4 at tt, 600 MHz | 3.49 | 2.76 |
| handover_glitch_ps | ≤ 5 | **54.0** | **9.9** |
| segments 1…4 (ps) | T/4 | 413.0, 418.1, 417.8, 417.7 | 621.8, 628.3, 625.0, 628.1 |
| t_TDC (ps) / zero-bin centre (ps) | | 40.8 / +6.0 | 30.0 / +6.0 |
| chain less fitted line (ps) / hold code | | +31 / C 0, F 48 | +49 to +61 / C 6, F 43 |
| cosim reversals (settling run; starts) | | 1,178; 0 | 194; 0 |
| wall time / core-minutes | | 34.3 / 48.3 | 43.3 / 67.5 |

At tt, 600 MHz the start in lock was in lock: the chain's code C 0, F 48 read 0 at every update,
no register changed, and DJ over its two update periods is 0.45 ps, against 8.9 ps in the earlier
bench, whose window opened at the first update and was not judged in lock. The off-lock start handed down from C 3, F 7 to
C 2, F 24 in one load, but the first edge through each segment after its register loaded came
about 60 ps late (535 to 539 ps against 476 before the load and 481 to 483 after it). clk90's
first edge after the load therefore lay 54.0 ps outside its old and new delay: the select settles
after the next edge has entered (the design review's S1), and handover_glitch is not met. At ff,
400 MHz the run did not lock (failure 45). The start in lock's preset-edge reading was +1 at
+0.19 t_TDC from the sweep's centre, and the off-lock start began only 2.4 t_TDC early, on a
fitted line 57 ps short of the chain. That run was made before the chain run reached six codes
below the fitted lock and before the off-lock start's distance took the chain's offset. The run
at ss, 600 MHz (loop_ss600_f) stopped at its chain run, whose registers took ten periods to pass
their power-up code (failure 42); the chain now starts every register at its first code, and that
run was not repeated. tt 400, ss 400 and ff 600 MHz were not run with these starts. Every figure of this section is from the
cells with the copy latches; the present cells walk an enable instead (doc/blocks.md) and have
not been run in the loop bench. Only its chain run was checked on them (tt, 600 MHz, C 0, F 43 to
51, run chain_tt600_i): n4 − n0 grew from −127.3 to +30.2 ps, with no code out of order, in 5.9
core-minutes.

A loop run is priced by the CPU time of its child processes. At tt, 600 MHz that was 48.3
core-minutes (34.3 minutes wall, the machine's eight cores near full load). Each part's own
process took the following minutes: line block run 6.9, TDC block run with its sweep 3.5, chain
run 5.0, settling run (23 updates) 14.1, start in lock (26 cycles) 13.3, off-lock start (24
cycles) 12.3. The CI table holds the loop at about 27 core-minutes a run, so the two-run scheme
with these counts costs nearly twice its share (signoff/pending, ci_budget).

### Model against transistors (bench agree)

The agree bench is the model bench's script with `--agree`. At its corner it makes the same block
runs as the loop bench, runs the model through a 500 → 550 MHz clock step from its 500 MHz lock,
and runs the settling run through the same step from that word. The settling time is the number
of updates from the first reading after the step until the joint code C·N̂cs + F stays within one
code of its final value, taken the same way from both, and settling_error_pct compares them. The
whole core on transistors then starts at the step, and each reading's count, each correction's
sign and each word change's move of n4 − n0 against the fitted line are judged. The one run made,
at tt (agree_tt_a), stopped in its settling run on a time step (failure 46), ten updates after the
step, with the joint code at 58 against the model's 57; no figure of the bench has been measured.

### Blocks

| figure | limit or aim | tt | ss | ff | run |
|---|---|---|---|---|---|
| seg margin_short (%) | ≥ 10 | 25.2 | 11.3 | 46.3 | seg (present cells, see below) |
| seg margin_long (%) | ≥ 10 | 48.8 | 71.5 | 17.4 | seg (as above) |
| fine overlap 63·Δf/Δc, worst C | ≥ 1 (budget ≥ 2.3) | 3.09 | 3.48 | 2.63 | seg (as above) |
| D(0,0) (ps) | aim ≤ 190 tt, ≤ 270 ss | 187.2 | 261.6 | 137.0 | seg (as above) |
| D(7,63) − D(0,0) (ps) | aim ≥ 800 at tt | 843.0 | 1,228 | 590.5 | seg (as above) |
| Δc / Δf (ps) | | 79.6 / 4.54 | 111.9 / 7.08 | 58.4 / 2.89 | seg (as above) |
| fall − rise, worst over the swept codes (ps) | ≤ 10 | 5.0 | 5.0 | 3.8 | seg (as above) |
| fall − rise at the 400 and 600 MHz lock codes (ps) | ≤ 5 | 1.1 | 3.8 | 1.5 | seg (as above) |
| fine INL, C = 0 row (LSB) | | 0.50 | 0.34 | 0.64 | seg, whole sweep (ff: earlier cells) |
| runts at n4, four segments at C = 0, F = 0 and C = 7, F = 63, 600 MHz | 0 | 0 | 0 | 0 | line (tt, ss: 15 cycles, commit b4f9a68; ff: earlier run, 26 cycles) |
| t_TDC (ps) | ≈ Δc/2 | 40.8 | 57.4 | 30.0 | loop (block run) |
| K = 4·Δf/t_TDC | 0.4–0.6 | 0.44 | 0.49 | **0.39** | loop (block run) |
| fine step, whole line (TDC steps) | ≤ 1 | 0.45 | 0.55 | 0.40 | model |
| lock time from reset, 400 MHz (µs) | ≤ 3 (budget ≤ 2.7) | 2.32 | 2.14 | 2.58 | model |
| bandwidth, highest over 400 to 600 MHz (MHz) | ≤ 5 | 1.91 | 1.96 | 1.85 | model |
| clk90 step at a hand-over, worst over 400 to 600 MHz (ps) | ≤ 10 | **21.0** | **39.7** | **17.9** | model |
| logic bench failures / outputs unknown after reset | 0 / 0 | 0 / 0 (121 cases) | 0 (120 cases) | 0 (121 cases) | logic |
| div8: count errors, spurious edges after a 2 µs park | 0, 0 | 0, 0 | 0, 0 | 0, 0 | div8 (keepers, design runs) |
| div8 settle (ps) | ≤ 0.6 T at 600 MHz (1,000 ps) | 640.7 | 885.4 | 479.7 | div8 (keepers, design runs) |
| rx delay rise / fall at 500 MHz (ps) | | 183.5 / 184.0 | 258.6 / 249.1 | 136.1 / 137.6 | rx |
| rx duty at its output (%) | 50 | 50.02 | 49.52 | 50.07 | rx |
| rx output transitions while parked | 0 | 0 | 0 | 0 | rx |
| tap + taper delay into the sampler load, 600 MHz (ps) | | 226.3 | 323.3 | 162.1 | taper |
| clk0/clk90 slew 10–90 % (ps) | | 76.9 | 113.6 | 52.3 | taper |
| retime margin, lock and longest tracking codes, 400 and 600 MHz (ps) | ≥ 0 | 232.9 | 23.3 | 399.9 | retime |
| retime runts | 0 | 0 | 0 | 0 | retime |
| devices in dll_core | ≈ 2,700 | 3,020 MOS, 137 cap_cmim, 1 rppd | | | counted from the netlists |

The seg rows are from runs of the seg bench as the sign-off runs it, on the present cells (registers
loaded on the segment's falling input edge, each code held two periods), schematic, commit ca94776
at tt and ss and 92415d9 at ff. A first run takes every C at F = 0 and F = 63 and the slew code
(C = 3, F = 32). Further runs take the codes of the whole sweep that bracket 417 and 625 ps in the
coarse row the loop tracks in, and the two lock codes, so the margins, the lock codes, the overlap,
Δc, Δf, D(0,0) and the span are read from the same codes as over the whole sweep (`make seg-full`,
94 codes). Only the fall − rise row is taken over fewer codes, the 17 of the first run (19 at ff,
where 625 ps lies in row 7). The whole sweep's design runs of the same cells gave at tt and ss
D(0,0) 187.2 and 261.6 ps, margins 25.21 and 11.28 % (short) and 48.82 and 71.57 % (long), overlap
3.08 and 3.455, fall − rise 5.29 and 6.25 ps (both at C = 7, F = 63, which the first run holds) and
1.14 and 3.78 ps at the lock codes, and the fine INL row above. One code measured in two runs, after
the same code, differed by up to 3 ps at ss (D(5,0) 828.1 against 825.1 ps), and the figures of
the two sweeps differ by no more than that. The runs took 9.2, 8.3 and 10.3 core-minutes at tt, ss and ff. The coarse steps at tt are 92.4, 84.0, 73.8, 77.2, 76.1,
76.1 and 77.2 ps (sweep run of commit 12a09d1, one code a period): the first two are long, so a
hand-over between C = 0 and 1 lands about 3 fine codes off (doc/failures.md 34). B2 at 3.2 µm and A2
at 2.4 µm shortened the first two to 91.2 and 82.7 ps against 92.1 and 84.5 ps (line block deck at
C = 0…7, F = 0, tt, design runs), too little to keep.

The line bench judges n4 over two whole periods at C = 0, F = 0 from power-up (cycles 5 and 6) and
two at C = 7, F = 63 (cycles 13 and 14), the word moving at cycle 7. The first edge through four long
segments reached n4 3.55 periods after the move at tt and 4.66 at ss (runs at 600 MHz, commit
b4f9a68), so the second window starts 6 periods after it.

The retime rows are from design runs of the retime bench on the present cells (registers loaded on
the segment's falling input edge from one word bus, schematic, commit e37aab1), 8.5, 7.1 and 10.7
core-minutes at tt, ss and ff. At ss, 600 MHz the path from n0 falling to the last select takes 784.5 ps of the 833 ps half
period: register clock 397.7 ps (the input node's tap and two inverters), clock-to-q 253.7 ps and
the NAND3 decode with its inverter 167.0 ps, against the plan's 80, 160 and 60 ps (doc/failures.md
39). The tdc, rx and taper rows are from design runs of the earlier segment; those benches were
not rerun, and the taper bench does not carry the register clock buffer (about 4.5 fF) that t0a and
t1a now drive besides the tapers. The div8 rows are from design runs of the div8 bench after its
TSPC stages gained keepers (doc/failures.md 48), which the crossing corner ff_hot made necessary.

The fine step, lock time, bandwidth, hand-over step and logic rows are from `signoff sim` runs of
the model and logic benches at each corner with the loop of two updates of delay (schematic block
runs), not from CI's run. The hand-over step misses its 10 ps because the coarse steps are uneven
and the sequencer hands over every step with one N̂cs (doc/failures.md 47, signoff/pending).

## Using it

Tools the project needs, all on this machine's image: `signoff` (the sign-off command), ngspice 45
with d_cosim, xschem, Icarus Verilog, Yosys, Python 3, and the IHP SG13G2 kit under $PDK_ROOT; the
Python packages numpy, scipy, pytest and cocotb come from PyPI (`.ci/run` installs them).

On a fresh machine:

    make          # build every netlist and the logic, then `signoff run` on every configuration in signoff/
    make test     # the project's own tests (measurements, tracking filter, d_cosim), then the same sign-off

`.ci/run` installs the Python packages and calls `make test`, then prints signoff/pending. The
sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is listed in signoff/pending with its reason.

Design runs: `signoff sim signoff/picoskew.toml BENCH --corner tt` runs one bench at one corner.
The sign-off runs the benches that its rows read (seg, line, retime, model, logic and loop); tdc,
div8, rx and taper are design benches, run with `signoff sim`, whose figures are quoted here and in
doc/design_review.rst with their runs. `make logic` runs the logic bench at tt, ss and ff, each run
against the model of its own block runs. `make loop-o1` runs the whole core at 600 MHz, tt, ss and ff, from
every retiming flop, enable flop and enable latch at 1 and then at 0 with the logic held in reset
[O1]: the reset word reached all four registers and n1…n4 toggled every cycle in every run (design
run, schematic, on the cells with the copy latches; not rerun on the present cells).
`make loop-reltol` runs the start in lock twice from one word, at the loop decks' reltol and at
1e-4, and prints each figure's difference (tt, 600 MHz). `make loop-full` runs the whole core on transistors from 6 fine codes off lock for 24
updates at tt, 400 and 600 MHz (about an hour a run on one thread); `python3 benches/loop/loop.py
--full N --behav CELL,...` in the same bench puts the behavioural models of benches/behav/ in place of
the named cells, and such figures are printed as behav_… and sign nothing. `make seg-full` runs the
seg bench over its whole sweep (94 codes) at tt, ss and ff. `make agree` runs the agree bench at tt
(benches/model/agree.toml), kept out of the sign-off until its settling run completes. `make
crossings` runs the rx, div8, taper, tdc, line and retime benches at the crossing corners ss_cold and
ff_hot (doc/crossings.md).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells (xschem .sch) and the SPICE levels above them (segment, tdc, dll_core) |
| rtl/ | the logic in SystemVerilog: picoskew_ctrl (top), the sequencer, the tracking filter, the clock watch, the APB registers and their clock-domain crossings |
| model/ | the sampled loop model (numpy, scipy) |
| benches/ | the seg, line and retime benches and the block decks; benches/loop/ the loop bench (block runs, the fitted line model, the settling run, the transistor starts, the Icarus replay); benches/model/ the model bench and the agree bench (agree.py); benches/logic/ the logic bench (cocotb); benches/behav/ behavioural models for design runs, never in a signed figure |
| tests/ | pytest tests of the measurements, the model and the logic bench; tests/logic/ the logic's Icarus benches (make rtl-test); tests/cases/ inputs the project wrote |
| signoff/ | the configuration, the locked limits (an equal copy), signoff/pending |
| doc/ | blocks.md (ports and timing), failures.md, design_review.rst (the review findings and what covers them), sequencer.md, registers.md, model.md, loop_reltol.md (the loop's solver options against reltol 1e-4), attempts/ |
