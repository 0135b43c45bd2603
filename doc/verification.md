# picoskew verification: benches and their figures

## 1 Sign-off and runs

picoskew is judged by `signoff run` on two configurations. signoff/picoskew.toml holds the
specification's rows and the project's own, read from the benches seg, line, retime, path90,
mismatch, noise, model, agree, logic, flow and loop. signoff/fine.toml judges the drawn fine cell
(drc, lvs, extraction, its area and the bench fine_ab). Each bench is one run at one corner and one
clock, makes the block runs it needs, and shares no result with another. Runs are limited by counts
of cycles or updates.

The benches tdc, div8, rx, taper and mismatch_nominal are design benches, run with `signoff sim`,
whose figures are quoted here with their runs. A design run is one such `signoff sim` of a named
commit; a CI run is `.ci/run` on a clean clone.

Every circuit figure below is from a schematic simulation with the fine cell's estimated wire loads,
unless a row says otherwise. CI's run of 77ca498 used the present cells except the fine cell's
ck-to-ckb inverter, which was doubled (m = 2) afterwards for the drawn cell's clock route. The
design runs name their commits.

## 2 Transistor loop (bench loop)

### 2.1 Method

The loop bench follows the specification's two-run scheme, all at its own corner and clock. It
first makes two block runs side by side: rx, drv0 and one segment over 17 codes (every C at F = 0
and F = 63, and the slew code; between its ends the fine code is linear to within 3 ps a segment),
and the TDC chain's step with a sweep of n4 − n0 over 16 delays across its zero bin. The bin's
centre (tdc_zero_ps) is the zero of every reading. K̂f, N̂cs and the lock code come from the
segment's table.

Two runs follow side by side. The chain run takes the four segments as dll_core chains them (rx,
drv0 and every node's loads, each register fed from one word bus) through the eight codes from six
below the fitted lock code to one above it. The settling run takes the line as an event-driven model
fitted to the table, with the taps, tapers, TDC, div8 and load enables on transistors and the
tracking filter co-simulated (g = 1/8, two updates of delay). It starts 5 fine codes above the fitted
lock and stops once its last 16 readings hold |e| ≤ 1 with their words within two fine codes (18 to
22 updates), the update count of the earlier fixed-length run kept as its limit. n0 in the settling
run is a PWL source with the edges of the line model, because an edge that d_cosim sends in a time
step that ngspice then rejects is not sent again (doc/failures.md 51). The bench prints the rising
edges lost at n1 to n4 (settle_lost_edges) and goes on, because the settling run only picks the word
that the transistor starts begin from.

Two starts of the whole dll_core on transistors then run side by side, with the logic
co-simulated. They are listed in the following table.

| start  | word                                                                                                                                                                                                                                 | cycles | judged on                                                                                                                                                                                         |
|--------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|--------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| hold_a | the chain run's code whose n4 − n0 lies nearest the zero-bin centre                                                                                                                                                                  | 26     | its window: the whole update periods after its last register change, two at least, in which every reading must be 0                                                                              |
| hold_b | run only where hold_a was not in lock: hold_a's word corrected from hold_a's own readings (the middle of the n4 − n0 span it read, moved onto the zero-bin centre at the chain run's slope, else the word the logic moved to, else one code against the readings' sign) | 26     | as hold_a; a hold_b not in lock fails the run                                                                                                                                                     |
| off    | F = 56 with the line early by 4 TDC steps or more (or F = 7 with it late where lock lies near C = 0), judged on the fitted line moved by the chain run's offset; g = 1/4                                                            | 31     | its two readings taken at the start word saturated, a hand-over in one coarse load, the two corrections together moving the word the right way by more than two fine codes, and handover_glitch_ps |

g = 1/4 is the largest gain the GAIN register sets. A saturated reading then moves the accumulator
by 2.0 to 2.6 fine codes, of which the word's whole F shows 2 upward, so the off-lock start runs
until both readings taken at the start word have reached all four registers and judges their sum.

### 2.2 Judgement

In every start each reading must equal the count of its n4 − n0, less the zero-bin centre, within
half a TDC step widened by a quarter step at each bin edge (a saturated reading from 3.25 steps on).
Each correction must move the word the right way and reach all four registers bit for bit, no node
may show a runt, and the words must replay bit for bit through the RTL in Icarus alone. The logic
leaves reset after div8's power-up edge, so the preset edge's reading, which the next edge applies,
is a reading of the line and is judged with the others.

locked is 1 only when all of that holds, the start in lock (hold_a, or its rerun hold_b) was in lock
over its window, and the settling run met its lock rule after starting at least 4 fine codes from
where it settled. Static error (rising and falling 90° edges), DJ, power and the segment delays come
from the window of the start in lock that was judged. handover_glitch_ps is how far the first clk90
edge after reg1 loads the hand-over word lies outside the interval between clk90's delay on the edge
before the load and on the second edge after it, rising and falling. The load is the falling edge of
n0 (through its tap) that clocks reg1.

### 2.3 Solver options

The solver options are given in the following table. The loop's own options were compared with
reltol 1e-4 on the start in lock (doc/loop_reltol.md, section 2).

| part                           | options                                                                                                                                                |
|--------------------------------|--------------------------------------------------------------------------------------------------------------------------------------------------------|
| line and TDC block runs        | the configuration's reltol 1e-4, trap, 50 ps at most a step                                                                                            |
| chain run, settling run, starts | trap, klu, reltol 2e-3, chgtol 1e-15, abstol 1e-10, xtrtol 7; 50 ps at most a step (chain and settling runs) and 100 points a cycle (starts); vntol 1 mV in the starts only |

### 2.4 Figures

The figures of each run are listed in the following table (CI's run of 77ca498, schematic).

| figure                                                                   | limit              | tt 400                     | tt 600                                      | ss 400                     | ss 600                     | ff 400                                         | ff 600                     |
|--------------------------------------------------------------------------|--------------------|----------------------------|---------------------------------------------|----------------------------|----------------------------|------------------------------------------------|----------------------------|
| locked                                                                   | 1                  | 1                          | 1                                           | 1                          | 1                          | 1                                              | 1                          |
| start in lock judged                                                     |                    | hold_a, C 3, F 39          | hold_b, C 0, F 49 (hold_a at F 50 read +1)  | hold_a, C 0, F 50          | hold_a, C 0, F 21          | hold_b, C 6, F 44 (hold_a at F 42 read −1, −1) | hold_a, C 2, F 49          |
| off-lock move of the joint code over two corrections (fine codes)        | > 2                | 4                          | 5                                           | 5                          | 5                          | 5                                              | 5                          |
| static error, rising (ps)                                                | ≤ 20 (stretch ≤ 10) | 0.32                       | 2.34                                        | 4.45                       | 1.84                       | 2.81                                           | 0.01                       |
| static error, falling (ps)                                               | stretch ≤ 20       | 0.94                       | 5.29                                        | 11.84                      | 5.41                       | 3.96                                           | 0.46                       |
| DJ, rising / falling, pp (ps)                                            | ≤ 10               | 1.09 / 1.39                | 0.35 / 0.50                                 | 0.75 / 0.50                | 0.49 / 0.28                | 2.06 / 1.90                                    | 0.89 / 0.80                |
| power, analog supply (mW)                                                | ≤ 4 at tt, 600 MHz | 2.31                       | 3.41                                        | 2.10                       | 2.69                       | 2.70                                           | 3.91                       |
| handover_glitch_ps, falling (rising)                                     | ≤ 5                | **20.3** (1.1)             | **36.6** (0.2)                              | **52.8** (0.0)             | **59.1** (0.1)             | **41.4** (1.0)                                 | **11.5** (1.1)             |
| segments 1 … 4 (ps)                                                      | T/4                | 618.0, 623.8, 622.3, 623.4 | 411.5, 416.9, 416.4, 416.3                  | 617.1, 625.1, 624.8, 624.5 | 409.7, 413.2, 413.2, 412.9 | 622.1, 627.2, 624.8, 628.0                     | 411.6, 416.1, 416.1, 416.2 |
| t_TDC / zero-bin centre (ps)                                             |                    | 40.8 / +5.9                | 40.8 / +5.9                                 | 57.4 / −6.0                | 57.4 / −6.0                | 30.0 / +6.0                                    | 30.0 / +6.0                |
| chain less fitted line (ps)                                              |                    | +34                        | +22                                         | +33                        | +22                        | +56                                            | +34                        |
| settling run: updates / co-simulation reversals                          |                    | 19 / 924                   | 22 / 1,582                                  | 21 / 1,385                 | 22 / 1,853                 | 18 / 202                                       | 22 / 1,307                 |
| wall minutes / core-minutes                                              |                    | 34 / 37.1                  | 39 / 39.4                                   | 33 / 32.9                  | 31 / 30.4                  | 49 / 57.4                                      | 36 / 38.3                  |

Every settling run locked, and in every start each reading lay within its tolerance of n4 − n0,
every correction had the right sign and reached all four registers bit for bit, no node showed a
runt and every replay through the RTL agreed. At tt, 600 MHz and ff, 400 MHz the core did not read
the chain run's word as 0 (hold_a), and the rerun from the word its readings gave (hold_b) was in
lock over its window (doc/failures.md 52). The hand-over glitch misses at every run, on the falling
clk90 edge alone. The registers load as the segment's input falls, so the falling edge in flight
meets the new code (doc/failures.md 40 and 85), while the rising edge lies within 1.1 ps of its
interval. CI's run of 7fbc2c9 (present cells) gave handover_glitch_ps 22.8, 36.6, 50.1, 54.1, 42.1
and 13.1 ps in the same order.

## 3 Model against transistors (bench agree)

The agree bench is the model bench's script with `--agree`. At its corner it makes two block runs,
the segment's table over 24 codes and the TDC step with its zero-bin sweep, runs the model through a
500 → 550 MHz clock step from its 500 MHz lock, and runs the settling run through the same step from
that word, two updates before the step and the model's settling time and twelve updates after it.
Beside it, a start of the whole core on transistors (32 cycles) begins at the step from the model's
500 MHz lock word.

The settling time is the number of updates from the first reading of a whole 550 MHz period until
the joint code C·N̂cs + F stays within one code of the median of the window's last six, taken the
same way from both sides over the settling run's window, and settling_error_pct compares them. The
whole-core start is judged on each reading's count, the first two corrections' sign and each word
change's move of n4 − n0 against the fitted line, measured over passages in which no register loads.
The settling run takes n0 from a PWL source as the loop bench does. A lost rising edge at n1 (clk90)
or n4 (the TDC's input) fails the run, and lost edges at n2 and n3, which drive only tap loads there,
are printed.

The figures are listed in the following table (CI's run of 77ca498, schematic).

| figure                                                      | limit | tt           | ss           | ff           |
|-------------------------------------------------------------|-------|--------------|--------------|--------------|
| settling_error_pct                                          | ≤ 20  | 10           | 0            | 15.4         |
| settling time, model / transistors (updates)                |       | 9 / 10       | 8 / 8        | 15 / 13      |
| whole-core start: count, sign and register errors           |       | 0, 0, 0      | 0, 0, 0      | 0, 0, 0      |
| word changes whose n4 − n0 moved otherwise than the fit     |       | 0 of 2       | 0 of 2       | 0 of 2       |
| settling run: co-simulation reversals, replay differences   |       | 1,449, 0     | 1,764, 0     | 1,760, 0     |
| wall minutes / core-minutes                                 |       | 26 / 26.8    | 24 / 24.1    | 25 / 33.8    |

The two word changes of the whole-core start moved n4 − n0 by −42.9 and −17.1 ps against the fit's
−36.1 and −18.1 ps at tt, −36.7 and −30.5 against −28.3 and −28.3 ps at ss, and −27.9 and −11.9
against −23.1 and −11.6 ps at ff. At ff the settling run lost 17 rising edges at n2 and n3, none at
tt or ss.

## 4 Blocks, model and logic

### 4.1 Figures

The blocks' figures, and those of the model and logic benches, are listed in the following table.
Rows marked CI are from CI's run of 77ca498.

| figure                                                                       | limit or aim              | tt                                   | ss            | ff            | run                                                              |
|------------------------------------------------------------------------------|---------------------------|--------------------------------------|---------------|---------------|------------------------------------------------------------------|
| seg margin_short (%)                                                         | ≥ 10                      | 25.2                                 | 11.3          | 46.3          | seg, CI                                                          |
| seg margin_long (%)                                                          | ≥ 10                      | 48.8                                 | 71.5          | 17.4          | seg, CI                                                          |
| fine overlap 63·Δf/Δc, worst C                                               | ≥ 1 (budget ≥ 2.3)        | 3.09                                 | 3.48          | 2.63          | seg, CI                                                          |
| D(0,0) (ps)                                                                  | aim ≤ 190 tt, ≤ 270 ss    | 187.2                                | 261.6         | 137.0         | seg, CI                                                          |
| D(7,63) − D(0,0) (ps)                                                        | aim ≥ 800 at tt           | 843.0                                | 1,228         | 590.5         | seg, CI                                                          |
| Δc / Δf (ps)                                                                 |                           | 79.6 / 4.54                          | 111.9 / 7.08  | 58.4 / 2.89   | seg, CI                                                          |
| fall − rise, worst over the swept codes (ps)                                 | ≤ 10                      | 5.0                                  | 5.0           | 3.8           | seg, CI                                                          |
| fall − rise at the 400 and 600 MHz lock codes (ps)                           | ≤ 5                       | 1.1                                  | 3.8           | 1.5           | seg, CI                                                          |
| fine INL, C = 0 row (LSB)                                                    |                           | 0.50                                 | 0.34          | 0.64          | seg, whole sweep (design runs; ff on earlier cells)              |
| runts at n4, four segments at C = 0, F = 0 and C = 7, F = 63, 600 MHz        | 0                         | 0                                    | 0             | 0             | line, CI                                                         |
| t_TDC (ps)                                                                   | ≈ Δc/2                    | 40.8                                 | 57.4          | 30.0          | loop block run, CI                                               |
| K = 4·Δf/t_TDC                                                               | 0.4 to 0.6                | 0.44                                 | 0.49          | **0.39**      | loop block run, CI                                               |
| fine step, whole line (TDC steps)                                            | ≤ 1                       | 0.45                                 | 0.50          | 0.40          | model, CI                                                        |
| lock time from reset, 400 MHz (µs)                                           | ≤ 3 (budget ≤ 2.7)        | 2.32                                 | 2.20          | 2.58          | model, CI                                                        |
| bandwidth, highest over 400 to 600 MHz (MHz)                                 | ≤ 5                       | 1.90                                 | 1.96          | 1.95          | model, CI                                                        |
| clk90 step at a hand-over, worst over 400 to 600 MHz (ps)                    | ≤ 10                      | **20.8**                             | **39.7**      | **18.1**      | model, CI                                                        |
| logic bench failures / outputs unknown after reset                           | 0 / 0                     | 0 / 0                                | 0             | 0             | logic, CI                                                        |
| div8 count errors, spurious edges after a 2 µs park                          | 0, 0                      | 0, 0                                 | 0, 0          | 0, 0          | div8 with keepers, design runs                                   |
| div8 settle (ps)                                                             | ≤ 0.6 T at 600 MHz (1,000 ps) | 640.7                            | 885.4         | 479.7         | div8 with keepers, design runs                                   |
| rx delay rise / fall at 500 MHz (ps)                                         |                           | 183.5 / 184.0                        | 258.6 / 249.1 | 136.1 / 137.6 | rx, design runs                                                  |
| rx duty at its output (%)                                                    | 50                        | 50.02                                | 49.52         | 50.07         | rx, design runs                                                  |
| rx output transitions while parked                                           | 0                         | 0                                    | 0             | 0             | rx, design runs                                                  |
| tap and taper delay into the sampler load, 600 MHz (ps)                      |                           | 226.3                                | 323.3         | 162.1         | taper, design runs                                               |
| clk0 and clk90 slew, 10 to 90 % (ps)                                         |                           | 76.9                                 | 113.6         | 52.3          | taper, design runs                                               |
| retime margin, lock and longest tracking codes, 400 and 600 MHz (ps)         | ≥ 0                       | 232.9                                | 23.3          | 399.9         | retime, CI                                                       |
| retime runts                                                                 | 0                         | 0                                    | 0             | 0             | retime, CI                                                       |
| devices in dll_core                                                          | about 2,700               | 3,020 MOS, 137 cap_cmim, 1 rppd      |               |               | counted from the netlists                                        |

### 4.2 Segment (bench seg)

The seg bench takes every C at F = 0 and F = 63 and the slew code (C = 3, F = 32) in a first run.
Further runs take the codes of the whole sweep that bracket 417 and 625 ps in the coarse row the
loop tracks in, and the two lock codes, so the margins, the lock codes, the overlap, Δc, Δf, D(0,0)
and the span are read from the same codes as over the whole sweep (`make seg-full`, 94 codes). Only
the fall − rise row is taken over fewer codes, the 17 of the first run (19 at ff, where 625 ps lies
in row 7). Each code is held two periods.

The whole sweep's design runs of the same cells gave at tt and ss D(0,0) 187.2 and 261.6 ps, margins
25.21 and 11.28 % (short) and 48.82 and 71.57 % (long), overlap 3.08 and 3.455, fall − rise 5.29 and
6.25 ps (both at C = 7, F = 63, which the first run holds) and 1.14 and 3.78 ps at the lock codes,
and the fine INL row above (commit ca94776 at tt and ss, 92415d9 at ff). One code measured in two
runs, after the same code, differed by up to 3 ps at ss (D(5,0) 828.1 against 825.1 ps), and the
figures of the two sweeps differ by no more than that.

The coarse steps at tt are 92.4, 84.0, 73.8, 77.2, 76.1, 76.1 and 77.2 ps (sweep run of commit
12a09d1, one code a period). The first two are long, so a hand-over between C = 0 and 1 lands about
3 fine codes off (doc/failures.md 34). B2 at 3.2 µm and A2 at 2.4 µm shortened the first two to 91.2
and 82.7 ps against 92.1 and 84.5 ps (line block deck at C = 0 … 7, F = 0, tt, design runs), too
little to keep.

### 4.3 Line (bench line)

The line bench judges n4 over two whole periods at C = 0, F = 0 from power-up (cycles 5 and 6) and
two at C = 7, F = 63 (cycles 13 and 14), the word moving at cycle 7. The first edge through four
long segments reached n4 3.55 periods after the move at tt and 4.66 at ss (design runs at 600 MHz,
commit b4f9a68), so the second window starts 6 periods after it.

### 4.4 Retiming (bench retime)

The retime bench runs one segment and its register at 400 and 600 MHz through hand-overs, the lock
code and the longest code near it, with reg1's enable pulsed as in dll_core. At ss, 600 MHz the path
from n0 falling to the last select takes 784.5 ps of the 833 ps half period: register clock
397.7 ps (the input node's tap and two inverters), clock-to-q 253.7 ps, and the NAND3 decode with
its inverter 167.0 ps, against the plan's 80, 160 and 60 ps (doc/failures.md 39; design run of
e37aab1). The design runs of e37aab1 took 8.5, 7.1 and 10.7 core-minutes at tt, ss and ff.

### 4.5 Clock path and divider

The rx and taper rows are from design runs of an earlier segment, and those benches were not
rerun. The taper bench does not carry the register clock buffer (about 4.5 fF) that t0a and t1a now
drive besides the tapers. The div8 rows are from design
runs of the div8 bench after its TSPC stages gained keepers (doc/failures.md 48), which the crossing
corner ff_hot made necessary.

### 4.6 Model and logic benches

The fine step, lock time, bandwidth, hand-over step and logic rows are from CI's run of the model
and logic benches at each corner (schematic block runs), the same figures as their design runs. The
hand-over step misses its 10 ps because the coarse steps are uneven and the sequencer hands over
every step with one N̂cs (doc/failures.md 47). Three attempts are recorded
(doc/attempts/handover_step.md). Even an N̂cs for each coarse step at its best whole value leaves
4.5, 4.7 and 3.7 ps at tt, ss and ff, and at ss the rising and falling coarse steps differ by up to
a code, so the row needs coarse steps even on both edges. CI's run of 7fbc2c9 gave 20.8, 39.5 and
18.2 ps.

The logic bench makes its own block runs at the corner and runs picoskew_ctrl in Icarus against
that corner's model in 126 cases and one directed case for each coarse code whose delay at F = 0
is one period inside 400 to 600 MHz. The mode cases of doc/sequencer.md, section 7.5, are among
them.

## 5 Mismatch, supply ripple, noise and the logic's flow

### 5.1 Figures

These benches were not part of CI's run of 77ca498. Their figures are listed in the following table
with their runs (`signoff sim signoff/picoskew.toml BENCH --corner X`, schematic unless stated).

| bench            | row (limit)                                         | tt                                           | ss                                           | ff                                          | run                                                                                   |
|------------------|-----------------------------------------------------|----------------------------------------------|----------------------------------------------|---------------------------------------------|---------------------------------------------------------------------------------------|
| mismatch         | seg1_mismatch, mean ± 3σ (±15 ps)                   | **−18.24** … 13.03 ps (mean −2.60, σ 5.21, 20 samples) | **−17.80** … **16.07** ps (mean −0.87, σ 5.65, 10 samples) | **−15.33** … 8.56 ps (mean −3.38, σ 3.98, 10 samples) | mm_tt (87bae09 to 9f24e58), mm_ss and mm_ff (ea380f7), 600 MHz, seeds from 1 |
| mismatch_nominal | systematic part, rising / falling (aim 2 ps)        | −3.89 / −6.37 ps                             | −3.02 / −5.61 ps                             | −2.94 / −4.26 ps                            | nom_tt (ea380f7), nom_ss (87bae09), nom_ff (9f24e58)                                  |
| path90           | ripple, 400 / 600 MHz (≤ 20 ps)                     | **22.5** / 15.3                              | **25.0** / 16.3                              | 19.7 / 13.4                                 | path90_tt, path90_tt600, path90_ss, path90_ff (46524dc, vdd_line unfiltered)          |
| noise            | rj, estimate (≤ 1 ps, stretch)                      | 0.404                                        | 0.678                                        | 0.283                                       | noise_tt_final, noise_ss_final, noise_ff (5a17856), 600 MHz                           |
| flow             | setup_slack, hold_slack (≥ 0 ns)                    | 0.031, 0.058                                 |                                              |                                             | flow_main (routed logic, RTL as at 5037a23)                                           |
| flow             | route_violations (0)                                | 0                                            |                                              |                                             | flow_main                                                                             |
| flow             | logic_power, 75 MHz (≤ 0.5 mW)                      | **3.81**                                     |                                              |                                             | flow_main                                                                             |

### 5.2 Mismatch

Each sample is one run at 600 MHz of rx, drv0 and the four segments as dll_core chains them, on the
kit's mismatch models, and gives segment 1's rising delay less a quarter of the line's. The row's
samples are taken at tt, as the row names no corners; ss and ff were run for the record. The runs in
the table took the corner's lock code from a search on the nominal models, kept in the bench at the
time; the bench as it stands searches for the lock code in every sample. mismatch_nominal is the same
command on the nominal models and gives the systematic part. It comes from rx driving drv0 with a
sharper edge than a segment's exit node (doc/failures.md 70), and σ mostly from the coarse cell's
minimum-length devices. Three attempts are recorded in doc/attempts/seg1_mismatch.md.

### 5.3 Supply ripple

The path90 bench takes rx, the 0° path, segment 1 and the 90° path at the corner's lock code under
20 mV pp of 10 MHz ripple. Its DC sensitivity of the 90° edge against the 0° edge is −1.12 ps/mV at
tt, 400 MHz and −0.77 ps/mV at 600 MHz, and 20 mV times that sensitivity gives each figure to within
0.7 ps. CI's run of 7fbc2c9 gave 22.26 / 15.29 (tt), 24.63 / 16.26 (ss) and 19.81 / 13.34 ps (ff).
A filtered vdd_line met the row in design runs (doc/attempts/ripple.md, attempt 1) and is not in the
design.

### 5.4 Noise

The noise bench's figures are estimates from simulated sensitivities (charge kicks in one transient)
and device noise (.noise at each node's crossing), because ngspice's devices are silent in transient
(doc/noise.md). The phase noise of the 90° edge at tt is −133.4, −141.3 and −144.6 dBc/Hz at 1, 10
and 100 MHz (noise_tt_final).

### 5.5 Flow

The flow bench runs the kit's stock OpenROAD flow on picoskew_ctrl with the logic bench's switching
activity in lock, and times the routed logic at its slow and fast Liberty corners with a 5 % derate.
Most of its power is the clock trees and the registers that still take a clock every cycle. CI's run
of 7fbc2c9 gave the same figures (3.808 mW, 0.031 and 0.058 ns, no routing violation).

## 6 Drawn fine cell

The fine cell with its register is drawn by layout/fine.tcl (Magic, the kit's generators) and signed
off by signoff/fine.toml: zero DRC errors, an LVS match against its schematic less the estimated
wire loads, extraction (capacitance only), 13,725 µm² (400.8 × 34.2 µm), and a and b loaded within
0.30 to 0.36 % of each other (fine_ab, `signoff run signoff/fine.toml` on e406180). With every unit
off the extraction puts about 62 fF of wiring on each of a and b against the 7 fF the schematic
estimates. At tt D(0,0) grows from 187.2 to 325.0 ps, and at ss to 461.2 ps, above a quarter of the
600 MHz period, so range_short falls to −3.90 % at ss (seg bench, extracted cell, seg_ss_ext on the
layout of 395238f). The retime bench's enable run does not load at tt. The side-by-side figures are
in doc/fine_layout.md, and the benches keep the schematic until those rows are mended.

## 7 Planted faults

Each fault is a patch in tests/faults/ that the sign-off's faults check applies to a copy of the
project, and whose row must then fail. Its first lines say that it is a deliberate test bug. The
four faults are listed in the following table.

| fault                        | slip                                                                                                              | configuration, bench and row that must fail | figure with the patch                                                                                       |
|------------------------------|-------------------------------------------------------------------------------------------------------------------|---------------------------------------------|-------------------------------------------------------------------------------------------------------------|
| loss_only_after_lock         | the sequencer counts saturated readings in step 4 only once it has locked                                        | picoskew, logic, logic_bench                | failures = 1 at tt, ss and ff (design runs on patched copies)                                               |
| thermometer_unit_fifteenfold | the fine cell's last thermometer bit drawn with its unit capacitors at m = 30 and its switches at m = 15, on a and b | picoskew, model, fine_step (≤ 1)           | fine_step_tdc 1.22 (tt), 1.36 (ss), 1.07 (ff) against 0.45, 0.50 and 0.40 unpatched (design runs on patched copies) |
| switch_gate_via              | the via from q11 to its b switch's gate left out of the layout script                                            | fine, lvs                                   | lvs fails (`signoff run signoff/fine.toml`)                                                                 |
| b_unit_on_a                  | b's pair of units for q19 joined to a in the schematic and the layout alike, so lvs matches                       | fine, fine_ab, ab_balance (≤ 2 %)           | ab_balance 9.79 to 10.17 % at tt, ss and ff (`signoff run signoff/fine.toml` on 6e5be69)                    |

With the second patch some of the model's cold starts skip the zero bin, so the model bench leaves
lock_time_us or bandwidth_mhz without a value where a start failed and ends normally, and the rows
without a value fail (doc/failures.md 50). CI's run of 9775a8b caught all four.

## 8 Design runs

The make targets below run design benches and recorded runs. None of them is part of `make test`.

| target               | what it runs                                                                                                                                            |
|----------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------|
| `make logic`         | the logic bench at tt, ss and ff, each against the model of its own block runs                                                                          |
| `make flow`          | the flow bench (two threads)                                                                                                                            |
| `make loop-o1`       | the whole core at 600 MHz, tt, ss and ff, from every retiming flop, enable flop and enable latch at 1 and then at 0, with the logic held in reset [O1] |
| `make loop-reltol`   | the start in lock twice from one word, at the loop decks' reltol and at 1e-4, tt, 600 MHz (doc/loop_reltol.md)                                         |
| `make loop-full`     | the whole core on transistors from 6 fine codes off lock for 24 updates at tt, 400 and 600 MHz (about an hour a run on one thread)                     |
| `make seg-full`      | the seg bench over its whole sweep (94 codes) at tt, ss and ff                                                                                          |
| `make agree`         | the agree bench at tt, ss and ff, one corner at a time                                                                                                  |
| `make crossings`     | the rx, div8, taper, tdc, line and retime benches at the crossing corners ss_cold and ff_hot (doc/crossings.md)                                       |
| `make layout`        | the fine cell's layout (build/layout/fine.gds) and the netlist its layout is matched against                                                           |

`signoff sim benches/glitch.toml glitch --corner X` runs one segment across a coarse hand-over at
the lock codes and prints the glitch of each output edge (doc/attempts/handover_glitch.md).
`python3 benches/loop/loop.py --full N --behav CELL,...` puts the behavioural models of
benches/behav/ in place of the named cells, and such figures are printed as behav_… and sign
nothing.

In the loop-o1 design runs (o1_tt, o1_ss and o1_ff, the cells as at commit 42a47f3, one word bus
and the walking enable) the reset word reached all four registers and n1 … n4 toggled every cycle:
no register sample off the reset word, and no missed edge and no runt from cycle 13 on, about 6 to
9 minutes wall a corner with its two starts side by side.
