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
sampled loop model and a datasheet (doc/datasheet.md).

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

The datasheet (doc/datasheet.md) gives every row of the specification with its figure at each corner, its source and its run.

Every figure of the line, the loop and the paths is from a schematic simulation; the fine cell is
drawn and extracted, but the benches still simulate its schematic with estimated wire loads, because
the extraction breaks three rows (section "Drawn fine cell" below). The loop, agree, model, logic,
retime and line figures come from CI's sign-off run (`signoff run signoff/picoskew.toml` in
`.ci/run` on a clean clone of commit 77ca498); the others name their runs.

### Transistor loop (bench loop)

The loop bench follows the specification's two-run scheme, all at its own corner and clock. It
first makes two block runs side by side: rx, drv0 and one segment over 17 codes (every C at F = 0
and F = 63, and the slew code; between its ends the fine code is linear to within 3 ps a segment),
and the TDC chain's step with a sweep of n4 − n0 over 16 delays across its zero bin. The bin's
centre (tdc_zero_ps) is the zero of every reading. K̂f, N̂cs and the lock code come from the
segment's table. Two runs follow side by side. The chain run takes the four segments as dll_core
chains them (rx, drv0 and every node's loads, each register fed from one word bus) through the
eight codes from six below the fitted lock code to one above it. The settling run takes the line as
an event-driven model fitted to the table, with the taps, tapers, TDC, div8 and load enables on
transistors and the tracking filter co-simulated (g = 1/8, two updates of delay). It starts 5 fine
codes above the fitted lock and stops once its last 16 readings hold |e| ≤ 1 with their words within
two fine codes (18 to 22 updates), the update count of the earlier fixed-length run kept as its
limit.

Two starts of the whole dll_core on transistors then run side by side, the logic co-simulated.

| start | word | cycles | judged on |
|---|---|---|---|
| hold_a | the chain run's code whose n4 − n0 lies nearest the zero-bin centre | 26 | its window: the whole update periods after its last register change, two at least, in which every reading must be 0 |
| hold_b | run only where hold_a was not in lock: hold_a's word corrected from hold_a's own readings (the middle of the n4 − n0 span it read, moved onto the zero-bin centre at the chain run's slope; else the word the logic moved to; else one code against the readings' sign) | 26 | as hold_a; a hold_b not in lock fails the run |
| off | F = 56 with the line early by 4 TDC steps or more (or F = 7 with it late where lock lies near C = 0), judged on the fitted line moved by the chain run's offset; g = 1/4 | 31 | its two readings taken at the start word saturated, a hand-over in one coarse load, the two corrections together moving the word the right way by more than two fine codes, and handover_glitch_ps |

g = 1/4 is the largest gain the GAIN register sets. A saturated reading then moves the accumulator
by 2.0 to 2.6 fine codes, of which the word's whole F shows 2 upward, so the off-lock start runs until
both readings taken at the start word have reached all four registers and judges their sum.

In every start each reading must equal the count of its n4 − n0, less the zero-bin centre, within
half a TDC step widened by a quarter step at each bin edge (a saturated reading from 3.25 steps on);
each correction must move the word the right way and reach all four registers bit for bit; no node
may show a runt; and the words must replay bit for bit through the RTL in Icarus alone. The logic
leaves reset after div8's power-up edge, so the preset edge's reading, which the next edge applies,
is a reading of the line and is judged with the others. locked is 1 only when all of that holds,
the start in lock (hold_a, or its rerun hold_b) was in lock over its window, and the settling run
met its lock rule after starting at least 4 fine codes from where it settled. Static error (rising
and falling 90° edges), DJ, power and the segment delays come from the window of the start in lock
that was judged. handover_glitch_ps is how far the first clk90 edge after reg1 loads the hand-over
word lies outside the interval between clk90's delay on the edge before the load and on the second
edge after it, rising and falling. The load is the falling edge of n0 (through its tap) that
clocks reg1.

The solver options are given in the following table; the loop's own options were compared with
reltol 1e-4 on the hold start (Loop solver tolerance, section 2).

| part | options |
|---|---|
| line and TDC block runs | the configuration's reltol 1e-4, trap, 50 ps at most a step |
| chain run, settling run, starts | trap, klu, reltol 2e-3, chgtol 1e-15, abstol 1e-10, xtrtol 7; 50 ps at most a step (chain), 50 (settling run) and 100 points a cycle (starts); vntol 1 mV in the starts only |

The figures of each run are listed in the following table (CI's sign-off run on a clean clone of
commit 77ca498, schematic, the present cells: one word bus, registers loaded on the segment's
falling input edge, div8 with keepers).

| figure | limit | tt 400 | tt 600 | ss 400 | ss 600 | ff 400 | ff 600 |
|---|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| start in lock judged | | hold_a, C 3, F 39 | hold_b, C 0, F 49 (hold_a at F 50 read +1) | hold_a, C 0, F 50 | hold_a, C 0, F 21 | hold_b, C 6, F 44 (hold_a at F 42 read −1, −1) | hold_a, C 2, F 49 |
| off-lock move of the joint code over two corrections (fine codes, > 2 asked) | | 4 | 5 | 5 | 5 | 5 | 5 |
| static error, rising (ps) | ≤ 20 (stretch ≤ 10) | 0.32 | 2.34 | 4.45 | 1.84 | 2.81 | 0.01 |
| static error, falling (ps) | stretch ≤ 20 | 0.94 | 5.29 | 11.84 | 5.41 | 3.96 | 0.46 |
| DJ, rising / falling, pp (ps) | ≤ 10 | 1.09 / 1.39 | 0.35 / 0.50 | 0.75 / 0.50 | 0.49 / 0.28 | 2.06 / 1.90 | 0.89 / 0.80 |
| power, analog supply (mW) | ≤ 4 at tt, 600 MHz | 2.31 | 3.41 | 2.10 | 2.69 | 2.70 | 3.91 |
| handover_glitch_ps, falling (rising) | ≤ 5 | **20.3** (1.1) | **36.6** (0.2) | **52.8** (0.0) | **59.1** (0.1) | **41.4** (1.0) | **11.5** (1.1) |
| segments 1…4 (ps) | T/4 | 618.0, 623.8, 622.3, 623.4 | 411.5, 416.9, 416.4, 416.3 | 617.1, 625.1, 624.8, 624.5 | 409.7, 413.2, 413.2, 412.9 | 622.1, 627.2, 624.8, 628.0 | 411.6, 416.1, 416.1, 416.2 |
| t_TDC (ps) / zero-bin centre (ps) | | 40.8 / +5.9 | 40.8 / +5.9 | 57.4 / −6.0 | 57.4 / −6.0 | 30.0 / +6.0 | 30.0 / +6.0 |
| chain less fitted line (ps) | | +34 | +22 | +33 | +22 | +56 | +34 |
| settling run: updates / cosim reversals (starts: 0) | | 19 / 924 | 22 / 1,582 | 21 / 1,385 | 22 / 1,853 | 18 / 202 | 22 / 1,307 |
| wall time (min) / core-minutes | | 34 / 37.1 | 39 / 39.4 | 33 / 32.9 | 31 / 30.4 | 49 / 57.4 | 36 / 38.3 |

Every settling run locked, and in every start each reading lay within its tolerance of n4 − n0,
every correction had the right sign and reached all four registers bit for bit, no node showed a
runt and every replay through the RTL agreed. At tt, 600 MHz and ff, 400 MHz the core did not read
the chain run's word as 0 (hold_a), and the rerun from the word its readings gave (hold_b) was in
lock over its window (doc/failures.md 52). The hand-over glitch misses at every run, on the falling
clk90 edge alone: the registers load as the segment's input falls, so the falling edge in flight
meets the new code (doc/failures.md 40), while the rising edge lies within 1.1 ps of its interval.
The loop runs took 235.5 core-minutes in all against the 160 that the CI table gives them
(signoff/pending, ci_budget).

### Model against transistors (bench agree)

The agree bench is the model bench's script with `--agree`. At its corner it makes two block
runs, the segment's table over 24 codes and the TDC step with its zero-bin sweep, runs the model
through a 500 → 550 MHz clock step from its 500 MHz lock, and runs the settling run through the same
step from that word, two updates before the step and the model's settling time and twelve updates
after it. Beside it, a start of the whole core on transistors (32 cycles) begins at the step from the
model's 500 MHz lock word. The settling time is the number of updates from the first reading of a
whole 550 MHz period until the joint code C·N̂cs + F stays within one code of the median of the
window's last six, taken the same way from both sides over the settling run's window, and
settling_error_pct compares them. The whole-core start is judged on each reading's count, the first
two corrections' sign and each word change's move of n4 − n0 against the fitted line, measured over
passages in which no register loads.

The settling run's n0 is a PWL source with the edges of the line model, because an edge that d_cosim
sends in a time step that ngspice then rejects is not sent again (doc/failures.md 51). A lost rising
edge at n1 (clk90) or n4 (the TDC's input) fails the run, and lost edges at n2 and n3, which drive
only tap loads there, are printed. The loop bench's settling run takes n0 from the same PWL source,
prints the rising edges lost at n1 to n4 (settle_lost_edges) and goes on, because it only picks the
word the transistor starts begin from.

CI's sign-off run (clean clone of commit 77ca498, schematic, present cells) gave the following
figures.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| settling_error_pct | ≤ 20 | 10 | 0 | 15.4 |
| settling time, model / transistors (updates) | | 9 / 10 | 8 / 8 | 15 / 13 |
| whole-core start: count, sign and register errors | | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| word changes whose n4 − n0 moved otherwise than the fit | | 0 of 2 | 0 of 2 | 0 of 2 |
| settling run: cosim reversals, replay differences | | 1,449, 0 | 1,764, 0 | 1,760, 0 |
| wall time (min) / core-minutes | | 26 / 26.8 | 24 / 24.1 | 25 / 33.8 |

The two word changes of the whole-core start moved n4 − n0 by −42.9 and −17.1 ps against the fit's
−36.1 and −18.1 ps at tt, −36.7 and −30.5 against −28.3 and −28.3 ps at ss, and −27.9 and −11.9
against −23.1 and −11.6 ps at ff (the same run). At ff the settling run lost 17 rising edges at n2
and n3, none at tt or ss.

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
| fine step, whole line (TDC steps) | ≤ 1 | 0.45 | 0.50 | 0.40 | model (CI) |
| lock time from reset, 400 MHz (µs) | ≤ 3 (budget ≤ 2.7) | 2.32 | 2.20 | 2.58 | model (CI) |
| bandwidth, highest over 400 to 600 MHz (MHz) | ≤ 5 | 1.90 | 1.96 | 1.95 | model (CI) |
| clk90 step at a hand-over, worst over 400 to 600 MHz (ps) | ≤ 10 | **20.8** | **39.7** | **18.1** | model (CI) |
| logic bench failures / outputs unknown after reset | 0 / 0 | 0 / 0 | 0 | 0 | logic (CI) |
| div8: count errors, spurious edges after a 2 µs park | 0, 0 | 0, 0 | 0, 0 | 0, 0 | div8 (keepers, design runs) |
| div8 settle (ps) | ≤ 0.6 T at 600 MHz (1,000 ps) | 640.7 | 885.4 | 479.7 | div8 (keepers, design runs) |
| rx delay rise / fall at 500 MHz (ps) | | 183.5 / 184.0 | 258.6 / 249.1 | 136.1 / 137.6 | rx |
| rx duty at its output (%) | 50 | 50.02 | 49.52 | 50.07 | rx |
| rx output transitions while parked | 0 | 0 | 0 | 0 | rx |
| tap + taper delay into the sampler load, 600 MHz (ps) | | 226.3 | 323.3 | 162.1 | taper |
| clk0/clk90 slew 10–90 % (ps) | | 76.9 | 113.6 | 52.3 | taper |
| retime margin, lock and longest tracking codes, 400 and 600 MHz (ps) | ≥ 0 | 232.9 | 23.3 | 399.9 | retime (CI) |
| retime runts | 0 | 0 | 0 | 0 | retime (CI) |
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

The fine step, lock time, bandwidth, hand-over step and logic rows are from CI's run of the model
and logic benches at each corner (schematic block runs), the same figures as their design runs.
The hand-over step misses its 10 ps because the coarse steps are uneven
and the sequencer hands over every step with one N̂cs (doc/failures.md 47, signoff/pending). Three
attempts are recorded (doc/attempts/handover_step.md): even an N̂cs for each coarse step at its best
whole value leaves 4.6, 4.7 and 3.7 ps, and at ss the rising and falling coarse steps differ by up to
a code, so the row needs coarse steps even on both edges.

### Mismatch, supply ripple, noise and the logic's flow

These benches are newer than CI's run of 77ca498. The figures below are from design runs
(`signoff sim signoff/picoskew.toml BENCH --corner X`, schematic) of the commits named.

| bench | row (limit) | tt | ss | ff | run |
|---|---|---|---|---|---|
| mismatch | seg1_mismatch, mean ± 3σ of 20 samples (±15 ps) | mean −2.30, σ 5.22, **−17.96** … 13.37 ps | not sampled | not sampled | mismatch_tt, 1645adb, 600 MHz, seeds 1 to 20 |
| mismatch_nominal | systematic part, no mismatch (aim 2 ps) | −3.58 ps | the run stopped (failure 72) | −3.31 ps | mismatch_nominal_tt, _ff |
| path90 | ripple, 400 / 600 MHz (≤ 20 ps) | **22.5** / 15.3 | **25.0** / 16.3 | 19.7 / 13.4 | path90_*, 46524dc |
| noise | rj, estimate (≤ 1 ps, stretch) | 0.404 | 0.678 | 0.283 | noise_tt_final, noise_ss_final, noise_ff, 600 MHz |
| flow | setup_slack, hold_slack (≥ 0 ns) | 0.031, 0.058 | | | flow_main, a06f922's logic |
| flow | route_violations (0) | 0 | | | flow_main |
| flow | logic_power, 75 MHz (≤ 0.5 mW) | **3.81** | | | flow_main |

The mismatch row samples only at tt, as the row names no corners. The path90 bench's DC
sensitivity of the 90° edge against the 0° edge is −1.12 ps/mV at tt, 400 MHz and −0.77 ps/mV at
600 MHz; 20 mV of ripple times that sensitivity gives each figure to within 0.7 ps, so the filtered
vdd_line is what the row needs (not built). The noise bench's figures are estimates from simulated
sensitivities (charge kicks in one transient) and device noise (.noise at each node's crossing),
because ngspice's devices are silent in transient (doc/noise.md); the phase noise of the 90° edge
at tt is −133.4, −141.3 and −144.6 dBc/Hz at 1, 10 and 100 MHz. The flow bench runs the kit's stock
OpenROAD flow on picoskew_ctrl with the logic bench's switching activity in lock; most of its power
is the clock trees and the registers that still take a clock every cycle.

### Drawn fine cell

The fine cell with its register is drawn by layout/fine.tcl (Magic, the kit's generators) and
signed off by signoff/fine.toml: zero DRC errors, an LVS match against its schematic less the
estimated wire loads, extraction (capacitance only), 13,725 µm² (400.8 × 34.2 µm), and a and b
loaded within 0.30 to 0.36 % of each other (fine_ab). With every unit off the extraction puts about
62 fF of wiring on each of a and b against the 7 fF the schematic estimates. At tt D(0,0) grows
from 187.2 to 325.0 ps, and at ss to 461.2 ps, above a quarter of the 600 MHz period, so
range_short falls to −3.90 % there; the retime bench's enable run does not load at tt. The side by
side figures are in doc/fine_layout.md, and signoff/pending (fine_extracted) keeps the extracted
cell out of the other benches until those rows are mended.

### Planted faults

Each fault is a patch in tests/faults/ that the sign-off's faults check applies to a copy of the
project, and whose row must then fail. Its first lines say that it is a deliberate test bug.

| fault | slip | bench and row that must fail | figure with the patch (design runs on patched copies) |
|---|---|---|---|
| loss_only_after_lock | the sequencer counts saturated readings in step 4 only once it has locked | logic, logic_bench | failures = 1 at tt, ss and ff |
| thermometer_unit_fifteenfold | the fine cell's last thermometer bit drawn with its unit caps at m = 30 and its switches at m = 15, on a and b | model, fine_step (≤ 1) | fine_step_tdc 1.22 (tt), 1.36 (ss), 1.07 (ff) against 0.45, 0.50, 0.40 unpatched |
| switch_gate_via (signoff/fine.toml) | the via from q11 to its b switch's gate left out of the layout script | fine, lvs | lvs fails (signoff run of signoff/fine.toml) |

With the second patch some of the model's cold starts skip the zero bin, so the model bench leaves
lock_time_us or bandwidth_mhz without a value where a start failed and ends normally, and the rows
without a value fail (doc/failures.md 50). The model bench costs 8.7 to 9.5 core-minutes a corner on
a shared machine, over the 5 that the plan aims a fault at; its line block run is most of it.

### CI

CI's latest run (`.ci/run` on a clean clone of commit 9775a8b, 8 cores, shared with nothing else)
exited 0 after 119.5 minutes wall, at the edge of CI's 120. It signed off the fine cell (SIGNOFF
PASS, both faults caught) and ended SIGNOFF OPEN on signoff/picoskew.toml: the spec check met 22 of
27 rows in 108.4 minutes, and the five it missed (seg1_mismatch, ripple, logic_power, handover_step
and handover_glitch) are all in signoff/pending; the faults check caught both faults in 8.7
minutes. Core-minutes are the figures that each bench prints (user and system time of its
simulations; for the model and logic benches, the core-seconds of their block runs and Icarus
given in their logs; for the flow, its own total).

| bench | runs | core-minutes, all runs | plan's CI table |
|---|---|---|---|
| loop | 6 | 290.6 (37.4 to 64.5 a run) | 160 |
| agree | 3 | 93.8 (22.6 to 28.9 minutes wall a run) | 45 |
| path90 | 6 | 89.2 | 15 |
| mismatch | 20 samples at tt | 65.3 | 25 |
| flow | 1 | 54.4 (38.2 minutes wall) | 45 with the fine cell |
| seg | 3 | 26.6 | 20 |
| line | 3 | 19.2 | 25 with retime |
| retime | 3 | 31.1 | (with line) |
| model | 3 | 27.6 | 20 with logic |
| logic | 3 | 23.4 | (with model) |
| noise | 3 | 31.0 | 10 |
| faults | 6 reruns | not printed (8.7 minutes wall) | 20 |

The benches come to about 750 core-minutes, about 800 with the faults' reruns, against the 385 the
plan holds CI to (signoff/pending, ci_budget). The run's load stood at 10 to 12 on 8 cores while the
flow's two threads ran beside the benches, and the same benches' core-minutes were 5 to 20 % lower
in design runs on a quieter machine. A 2-core machine would not finish CI within its 120 minutes,
and an 8-core one has no room left.

## Using it

Tools the project needs, all on this machine's image: `signoff` (the sign-off command), ngspice 45
with d_cosim, xschem, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under
$FLOW_HOME (default /opt/orfs/flow), Magic, Python 3, and the IHP SG13G2 kit under $PDK_ROOT; the
Python packages numpy, scipy, pytest, cocotb and matplotlib come from PyPI (`.ci/run` installs them).

On a fresh machine:

    make          # build every netlist, the logic and the fine cell's layout, then `signoff run` on every configuration in signoff/
    make test     # the project's own tests (measurements, tracking filter, d_cosim), then the same sign-off

`.ci/run` installs the Python packages and calls `make test`, then prints signoff/pending. The
sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is listed in signoff/pending with its reason.

Design runs: `signoff sim signoff/picoskew.toml BENCH --corner tt` runs one bench at one corner.
The sign-off runs the benches that its rows read (seg, line, retime, path90, mismatch, noise, model,
agree, logic, flow and loop in signoff/picoskew.toml; drc, lvs, pex and fine_ab on the drawn fine
cell in signoff/fine.toml); tdc, div8, rx, taper and mismatch_nominal are design benches, run with `signoff sim`, whose figures are quoted here and in
doc/design_review.rst with their runs. `make logic` runs the logic bench at tt, ss and ff, each run
against the model of its own block runs. `make loop-o1` runs the whole core at 600 MHz, tt, ss and ff, from
every retiming flop, enable flop and enable latch at 1 and then at 0 with the logic held in reset
[O1]: the reset word reached all four registers and n1…n4 toggled every cycle in every run (design
runs o1_tt, o1_ss and o1_ff, schematic, the cells as at commit 42a47f3, present cells: one word bus and the
walking enable; no register sample off the reset word, no missed edge and no runt from cycle 13 on,
about 6 to 9 minutes wall a corner with its two starts side by side).
`make loop-reltol` runs the start in lock twice from one word, at the loop decks' reltol and at
1e-4, and prints each figure's difference (tt, 600 MHz). `make loop-full` runs the whole core on transistors from 6 fine codes off lock for 24
updates at tt, 400 and 600 MHz (about an hour a run on one thread); `python3 benches/loop/loop.py
--full N --behav CELL,...` in the same bench puts the behavioural models of benches/behav/ in place of
the named cells, and such figures are printed as behav_… and sign nothing. `make seg-full` runs the
seg bench over its whole sweep (94 codes) at tt, ss and ff. `make agree` runs the sign-off's agree
bench at tt, ss and ff, one corner at a time. `make
crossings` runs the rx, div8, taper, tdc, line and retime benches at the crossing corners ss_cold and
ff_hot (doc/crossings.md). `make layout` draws the fine cell (build/layout/fine.gds) and writes the
netlist its layout is matched against. `signoff sim benches/glitch.toml glitch --corner X` runs one
segment across a coarse hand-over at the lock codes and prints the glitch of each output edge
(doc/attempts/handover_glitch.md).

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
