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

The loop bench follows the specification's two-run scheme. At its own corner it first makes block
runs (rx, drv0 and one segment over 24 codes, rise and fall, the TDC chain's step and, in the
600 MHz run, a sweep of n4 − n0 across the TDC's zero bin), and takes the
line's table, K̂f and N̂cs from them. A settling run follows: the line as an event-driven model fitted
to that table, the taps, tapers, TDC, div8 and load enables on transistors, the tracking filter
co-simulated, starting 6 fine codes above the fitted lock code and running 24 updates. Three starts
of the whole dll_core on transistors then run 24 cycles each: in lock at the settled word, about
4 t_TDC above lock, and at a hand-over (F = 56 with the line early, or F = 7 with it late where lock
lies near C = 0). locked is 1 only when the settling run held |e| ≤ 1 for its last 16 updates and
every start read the right count against n4 − n0, moved the word the right way, loaded it into all
four registers bit for bit, showed no runt at n1…n4 or clk90 (no pulse under T/4 or over T) and
replayed bit for bit through the RTL in Icarus alone. Static error, DJ, power and the segment delays
come from the start in lock.

The figures are from the sign-off run of CI (`.ci/run` in a clean clone, schematic).

| figure | limit | tt 400 | tt 600 | ss 400 | ss 600 | ff 400 | ff 600 |
|---|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| settling run locked / its cosim reversals | | 1 / 1,783 | 1 / 1,148 | 1 / 1,171 | 1 / 1,885 | 1 / 197 | 1 / 678 |
| static error, rising (ps) | ≤ 20 (stretch ≤ 10) | 8.4 | 6.5 | 4.9 | 0.8 | 10.6 | 3.4 |
| static error, falling (ps) | stretch ≤ 20 | 9.3 | 9.7 | 12.7 | 6.6 | 13.3 | 3.2 |
| DJ, rising, pp (ps) | ≤ 10 | 9.0 | 8.9 | 7.5 | 7.7 | **10.5** | 5.8 |
| power, analog supply (mW) | ≤ 4 at tt, 600 MHz | 2.40 | 3.53 | 2.15 | 2.76 | 2.80 | 4.04 |
| segments 1…4 (ps) | T/4 | 626.7, 632.6, 631.8, 633.6 | 415.9, 421.8, 422.3, 422.7 | 618.9, 627.4, 628.0, 628.3 | 411.5, 415.2, 415.5, 416.1 | 630.1, 637.0, 632.7, 635.7 | 415.1, 419.8, 420.0, 420.8 |
| segment 1 − line/4 (ps) | | −4.5 | −4.8 | −6.7 | −3.1 | −3.7 | −3.8 |
| t_TDC (ps) / K / N_cs, block runs | | 40.8 / 0.445 / 16.9 | 40.8 / 0.444 / 20.3 | 57.4 / 0.492 / 18.1 | 57.4 / 0.492 / 18.1 | 30.0 / 0.386 / 19.5 | 30.0 / 0.385 / 18.4 |
| TDC zero-bin centre, n4 − n0 (ps), block sweep | | | +6.0 | | −5.9 | | +6.0 |

Every run locked: every settling run held |e| ≤ 1 for its last 16 updates, and in every start each
reading lay within a step of n4 − n0, every correction had the right sign, all four registers held
each word bit for bit, no node showed a runt and every run replayed bit for bit through the RTL.
Two changes made that so (doc/failures.md 31 and 38). The TDC's zero bin sat off centre, so it read
high against n0 and n4: the ref path's taper is trimmed, and the loop bench's TDC block run now
sweeps n4 − n0 across the bin and prints its centre. And reg(k)'s copy of reg(k − 1) raced when the
segment's delay came near the flop's clock-to-q plus setup (at ss, 600 MHz, reg3 and reg4 missed
words): each segment then passed its word on through lock-up latches, so the word walked down the
line one segment a period; the present cells walk an enable instead (doc/blocks.md), and the loop
figures here are from the cells with the latches. DJ is 10.5 ps at ff, 400 MHz (limit 10), where the transistor line at
the settled word was 59 ps longer than the fitted line model had it: the first reading was two steps
high and the word moved by two fine codes inside the measured window. Power at ff, 600 MHz is 4.04
mW; the limit is stated at tt, 600 MHz (3.53 mW). The figures of this table are from the sign-off
run of CI. A loop run at one corner and clock took 28 to 37 minutes of wall time there, sharing
eight cores with the other benches, and about 41 core-minutes (the total less the other benches'
own counts). The whole of CI took 47.1 minutes and 337 core-minutes, over the 45 minutes and 300
core-minutes it is held to (signoff/pending `ci_budget`).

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
| lock time from reset, 400 MHz (µs) | ≤ 3 | 1.90 | 1.78 | 2.08 | model |
| bandwidth, highest over 400 to 600 MHz (MHz) | ≤ 5 | 3.50 | 3.59 | 3.39 | model |
| logic bench failures / outputs unknown after reset | 0 / 0 | 0 / 0 (343 cases against the model at tt, ss and ff) | | | logic |
| div8: count errors, spurious edges after a 2 µs park | 0, 0 | 0, 0 | 0, 0 | 0, 0 | div8 |
| div8 settle (ps) | ≤ 0.6 T at 600 MHz (1,000 ps) | 557 | 777 | 408 | div8 |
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
39). The tdc, div8, rx and taper rows are from design runs of the earlier segment; those benches
were not rerun, and the taper bench does not carry the register clock buffer (about 4.5 fF) that
t0a and t1a now drive besides the tapers.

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
doc/design_review.rst with their runs. `make logic-params` remakes the logic bench's corner files from
the model bench's block runs. `make loop-o1` runs the whole core at 600 MHz, tt, ss and ff, from
every retiming flop, enable flop and enable latch at 1 and then at 0 with the logic held in reset
[O1]: the reset word reached all four registers and n1…n4 toggled every cycle in every run (design
run, schematic, on the cells with the copy latches; not rerun on the present cells).
`make loop-full` runs the whole core on transistors from 6 fine codes off lock for 24
updates at tt, 400 and 600 MHz (about an hour a run on one thread); `python3 benches/loop/loop.py
--full N --behav CELL,...` in the same bench puts the behavioural models of benches/behav/ in place of
the named cells, and such figures are printed as behav_… and sign nothing.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells (xschem .sch) and the SPICE levels above them (segment, tdc, dll_core) |
| rtl/ | the logic in SystemVerilog: picoskew_ctrl (top), the sequencer, the tracking filter, the clock watch, the APB registers and their clock-domain crossings |
| model/ | the sampled loop model (numpy, scipy) and model/params/, the logic bench's line and TDC of each corner (written by `make logic-params`) |
| benches/ | the seg, line and retime benches and the block decks; benches/loop/ the loop bench (block runs, the fitted line model, the settling run, the transistor starts, the Icarus replay); benches/model/ the model bench; benches/logic/ the logic bench (cocotb); benches/behav/ behavioural models for design runs, never in a signed figure |
| tests/ | pytest tests of the measurements, the model and the logic bench; tests/logic/ the logic's Icarus benches (make rtl-test); tests/cases/ inputs the project wrote |
| signoff/ | the configuration, the locked limits (an equal copy), signoff/pending |
| doc/ | blocks.md (ports and timing), failures.md, design_review.rst (the review findings and what covers them), sequencer.md, registers.md, model.md, attempts/ |
