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
 word[19:0] ─► reg1 @n1 (once in 8 edges) ─► reg2 @n2 ─► reg3 @n3 ─► reg4 @n4      [picoskew_ctrl]
 segment = coarse (8 NAND-tapped stages entered from the input node, one-level select decode)
         → fine (63 switched cap_cmim steps, half on each coarse exit node a and b; 20 retiming flops)
         → drv (out to the next node; ck loads the segment's own register on its falling edge)
```

Ports, the code word and the retiming and read-out timing are in doc/blocks.md; the logic in
doc/sequencer.md and doc/registers.md; the model in doc/model.md; the plan's reasons in the
specification's architecture; what is not built yet in signoff/pending.

## Results

Every figure is from a schematic simulation (no block is drawn or extracted yet). The run named
is `bench, corner`: seg figures come from the sign-off run (`signoff run signoff/picoskew.toml`,
which is what CI runs), the others from `signoff sim` runs of the bench named. Random jitter is not
estimated yet (the noise bench is pending).

### Transistor loop (bench loop)

The loop bench follows the specification's two-run scheme. At its own corner it first makes block
runs (rx, drv0 and one segment over 24 codes, rise and fall, and the TDC chain's step), and takes the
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
| locked | 1 | **0** | **0** | **0** | **0** | **0** | **0** |
| settling run locked / its cosim reversals | | 1 / 2,703 | 1 / 2,886 | 1 / 3,083 | 1 / 3,313 | 1 / 2,188 | 1 / 2,383 |
| static error, rising (ps) | ≤ 20 (stretch ≤ 10) | 10.0 | 3.9 | 3.5 | 14.4 | 10.5 | 5.1 |
| static error, falling (ps) | stretch ≤ 20 | 118.2 | 87.9 | 125.6 | 14.4 | 77.3 | 85.5 |
| DJ, rising, pp (ps) | ≤ 10 | **12.0** | 5.0 | 8.0 | 8.2 | **12.2** | 3.2 |
| power, analog supply (mW) | ≤ 4 at tt, 600 MHz | 2.53 | 3.36 | 2.06 | 2.40 | 2.97 | 4.35 |
| segments 1…4 (ps) | T/4 | 620.9, 631.1, 627.7, 625.2 | 411.6, 417.1, 413.0, 406.0 | 612.5, 621.7, 616.2, 603.4 | 405.5, 402.9, 402.6, 403.1 | 625.1, 634.7, 630.5, 630.3 | 411.0, 417.8, 413.4, 406.5 |
| segment 1 − line/4 (ps) | | −5.3 | −0.4 | −0.9 | +2.0 | −5.1 | −1.2 |
| t_TDC (ps) / K / N_cs, block runs | | 40.9 / 0.429 / 17.5 | 40.9 / 0.429 / 17.2 | 57.4 / 0.480 / 15.4 | 57.4 / 0.480 / 15.4 | 30.0 / 0.378 / 19.9 | 30.0 / 0.378 / 19.8 |
| what failed | | count in lock, runts at the hand-over | runts above lock | runts above lock, one count at the hand-over | count in lock, hand-down 10 t_TDC late | count in lock | runts and one count above lock |

Every co-simulated run replayed with no differing word, the sign of every correction was right,
and every start loaded each new word into all four registers bit for bit, except at ss, 600 MHz,
where reg4 differed in one sample of the start above lock and in two of the hand-down start, and
ff, 600 MHz, where it differed in one sample of the hand-over start. The misses have three causes, each in
doc/failures.md: the segment's fall delay exceeds its rise delay, which narrows n4's low pulse
below T/4 when the line is long and puts clk90's falling edge 88 to 126 ps off (29); the TDC reads
about one step high against n0 and n4 at tt, 400 MHz, where n0 and n4 carry edges of different slew
(31), and at ff, 400 MHz likewise; and at ss, 600 MHz the line's shortest delay (4·D(0,0) = 1,613 ps) leaves lock at C = 0, F = 1,
outside the tracking region (range_short). A loop run at one corner and clock takes about 33
core-minutes: block runs 3, the settling run 8 to 11, and three starts of 6 to 9 minutes each, run
side by side (2,752 MOS on one thread each). In CI, with all six runs and the three seg runs sharing
eight cores, a loop run took 22 to 30 minutes and the whole of CI 33 minutes (232 core-minutes).

### Blocks

| figure | limit or aim | tt | ss | ff | run |
|---|---|---|---|---|---|
| seg margin_short (%) | ≥ 10 | 16.8 | **1.6** | 37.2 | seg |
| seg margin_long (%) | ≥ 10 | 57.8 | 80.7 | 26.4 | seg |
| fine overlap 63·Δf/Δc, worst C | ≥ 1 (budget ≥ 2.3) | 3.58 | 4.03 | 3.16 | seg |
| D(0,0) (ps) | ≤ 330 at ss | 281.8 | **397.4** | 205.0 | seg |
| Δc / Δf (ps) | | 76.32 / 4.382 | 106.9 / 6.904 | 55.83 / 2.828 | seg |
| fine INL, C = 0 row (LSB) | | 1.17 | 2.40 | 0.97 | seg |
| t_TDC (ps) | ≈ Δc/2 | 41.0 | 58.4 | 30.5 | tdc |
| Δc / t_TDC (Δc of the real coarse cell) | ≈ 2 (1.8–2.2) | 1.84 | 1.82 | 1.80 | tdc |
| K = 4·Δf/t_TDC | 0.4–0.6 | 0.43 | 0.47 | 0.37 | seg and tdc runs together |
| TDC zero-bin centre (ps) | ≈ 0 | −2.2 | −13.1 | +1.2 | tdc |
| TDC bins, least / most (ps) | within ±25 % of t_TDC | 38.2 / 45.4 | 51.6 / 67.4 | 28.5 / 33.6 | tdc |
| sense-amplifier clock-to-q (ps) | ≤ 150 | 149.8 | 210.8 | 107.2 | tdc |
| register clock-to-q / select margin at 600 MHz (ps) | margin > 0 | 132.6 / +23.2 | 186.6 / −299.7 | 96.7 / +253.7 | retime |
| runts at out, word stepped at 600 MHz | 0 | 0 | 2 | 0 | retime |
| loads missed / spurious, en pulsed as in dll_core, 600 MHz | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | retime |
| en, enb at 50 % ahead of the capture edge, worst (ps) | | 1,182 | 987 | 1,321 | retime |
| div8: count errors, spurious edges after a 2 µs park | 0, 0 | 0, 0 | 0, 0 | 0, 0 | div8 |
| div8 settle (ps) | ≤ 0.6 T at 600 MHz (1,000 ps) | 557 | 777 | 408 | div8 |
| rx delay rise / fall at 500 MHz (ps) | | 183.5 / 184.0 | 258.6 / 249.1 | 136.1 / 137.6 | rx |
| rx duty at its output (%) | 50 | 50.02 | 49.52 | 50.07 | rx |
| rx output transitions while parked | 0 | 0 | 0 | 0 | rx |
| tap + taper delay into the sampler load, 600 MHz (ps) | | 226.3 | 323.3 | 162.1 | taper |
| clk0/clk90 slew 10–90 % (ps) | | 76.9 | 113.6 | 52.3 | taper |
| devices in dll_core | ≈ 2,600 | 2,752 MOS, 69 cap_cmim, 1 rppd | | | counted from the netlists |

The rx bench loads rx with a 2/4 µm inverter, the first drv's input; the second drv's input is
16.5 µm of gate, which only the loop bench carries.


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
The sign-off runs the benches that its rows read (seg, line, model, logic and loop); retime, tdc,
div8, rx and taper are design benches, run with `signoff sim`, whose figures are quoted here and in
doc/design_review.rst with their runs. `make logic-params` remakes the logic bench's corner files from
the model bench's block runs. `make loop-full` runs the whole core on transistors from 6 fine codes off lock for 24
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
