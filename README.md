# picoskew

picoskew is a quarter-cycle delay-locked loop for the forwarded clock of a die-to-die link, on IHP
SG13G2 at 1.2 V. A master line of four identical segments locks to one period of the 400 to 600 MHz
clock, so the first segment's output (clk90) sits a quarter cycle after the input (clk0) and the
receiving die centre-samples DDR data at 800 to 1,200 Mb/s a lane. The loop is all-digital: a TDC of
one NAND stage a step measures the line's output against the next clock edge as a number, the logic
forms the error arithmetically, with a zero bin one TDC step wide, and normalises it by a digital
estimate of the line's gain, as in the all-digital phase-domain synthesizer (Staszewski et al.,
ISSCC 2004). It is delivered as circuits (xschem schematics and SPICE), synthesisable
SystemVerilog, and, later, a sampled loop model and a datasheet.

## Block diagram

```
 ck_in ─50Ω─┬─[rx]─[drv]─n0──[seg1]──n1──[seg2]──n2──[seg3]──n3──[seg4]──n4──[dummy segment input]
   250 fF ──┘            │            │           │           │           │
                 tap─taper─clk0  tap─taper─clk90 tap─dummy  tap─dummy   tap─[tdc chain]─┐
                 tap─ref─────────────────────────────────────────────────────► [tdc] ─┴─► tdc[7:0]
                          └─ ckr ─► [div8] ─► ck_upd, s[2:0] (load enables)
 word[19:0] ─► reg1 @n1 (once in 8 edges) ─► reg2 @n2 ─► reg3 @n3 ─► reg4 @n4      [picoskew_track]
 segment = coarse (input buffer, 8 NAND-tapped stages, one-level select decode)
         → fine (one driver into a node of 63 switched cap_cmim units; 20 retiming flops)
         → drv (out to the next node, ck to the segment's own register)
```

Ports, the code word and the retiming and read-out timing are in doc/blocks.md; the plan's reasons
in the specification's architecture; the parts not built yet in doc/sequencer.md and
signoff/pending.

## Results

Every figure is from a schematic simulation (no block is drawn or extracted yet). The run named
is `bench, corner`: loop and seg figures come from the sign-off run (`signoff run
signoff/picoskew.toml`, which is what CI runs), the others from `signoff sim` design runs of the
bench named. Random jitter is not estimated yet (the noise bench is pending).

### Transistor loop (bench loop: dll_core on transistors, the tracking filter through d_cosim)

From the last sign-off run that held the loop bench (`signoff run signoff/picoskew.toml` in a clean
clone, all six runs at once). "no figure": the bench rejected the run. Since a run without a figure
can't be left open, the loop bench now runs as `make loop` (benches/loop/loop.toml) and its rows
stand in signoff/pending until its runs complete cleanly.

| figure | limit | tt 400 | tt 600 | ss 400 | ss 600 | ff 400 | ff 600 |
|---|---|---|---|---|---|---|---|
| locked | 1 | no figure (a) | no figure (b) | no figure (a) | 0 | no figure (a) | 1 |
| static error, rising (ps) | ≤ 20 (stretch ≤ 10) | no figure | no figure | no figure | 4.2 (out of lock) | no figure | 0.25 |
| static error, falling (ps) | stretch ≤ 20 | no figure | no figure | no figure | 38.0 | no figure | 30.7 |
| DJ, rising, pp (ps) | ≤ 10 | no figure | no figure | no figure | 32.3 | no figure | 0.06 |
| power, analog supply (mW) | ≤ 4 at tt, 600 MHz | no figure | no figure | no figure | 2.43 | no figure | 3.43 |
| segments 1…4 (ps) | T/4 | | | | 421.9, 420.1, 419.2, 418.2 | | 415.4, 416.6, 416.2, 415.0 |

(a) two co-simulation time reversals at 1.45 ns, the first ck_upd edge during start-up (tt), dozens
at ss 400 MHz (one at every ck_upd edge), 18 at ff 400 MHz; the bench counts every ngspice error
line as a failed run (doc/failures.md 25). (b) reg1 did
not take the word when its enable pulsed: fine's shared enable inverter is too slow at tt, 600 MHz
(doc/failures.md 24).

Read offline from the waveforms of the rejected tt, 400 MHz run, with the bench's own measurement
code (these sign nothing): locked 1 after settling from 11 fine codes off, static error 0.30 ps
rising and 66.8 ps falling, DJ 1.9 ps pp, power 2.21 mW, segments 618.3, 623.6, 623.1, 621.7 ps
(segment 1 − line/4 = −3.4 ps).

Each loop run took 45 to 80 minutes on one thread (2,714 MOS) with the six sharing eight cores.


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
| devices in dll_core | ≈ 2,600 | 2,714 MOS, 69 cap_cmim, 1 rppd | | | counted from the netlists |

The rx bench loads rx with a 2/4 µm inverter, the first drv's input; the second drv's input is
16.5 µm of gate, which only the loop bench carries.


## Using it

Tools the project needs, all on this machine's image: `signoff` (the sign-off command), ngspice 45
with d_cosim, xschem, Icarus Verilog, Yosys, Python 3 with numpy and pytest, and the IHP SG13G2 kit
under $PDK_ROOT.

On a fresh machine:

    make          # build every netlist and the logic, then `signoff run` on every configuration in signoff/
    make test     # the project's own tests (measurements, tracking filter, d_cosim), then the same sign-off

`.ci/run` installs the Python packages and calls `make test`, then prints signoff/pending. The
sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is listed in signoff/pending with its reason.

Design runs: `signoff sim signoff/picoskew.toml BENCH --corner tt` runs one bench at one corner.
The sign-off runs the benches that its rows read (seg; the loop bench is out of it for now, see
Results); retime, tdc, div8, rx and taper
are design benches, run with `signoff sim`, whose figures are quoted here and in doc/review.md with
their runs. `make loop` runs the transistor loop at tt (400 and 600 MHz), `make loop-o1` with every retiming
flop started at 1 [O1]. The loop bench
takes `--behav CELL,...` for design runs on the behavioural models of benches/behav/ (each fitted at
tt to its block's bench); such figures are printed as behav_… and sign nothing.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells (xschem .sch) and the SPICE levels above them (segment, tdc, dll_core) |
| rtl/ | the tracking filter in SystemVerilog |
| benches/ | ngspice benches; benches/loop/ the transistor loop with d_cosim; benches/behav/ behavioural models for loop development, never in a signed figure |
| tests/ | pytest tests of the measurements, the filter's Icarus bench; tests/cases/ inputs the project wrote |
| signoff/ | the configuration, the locked limits (an equal copy), signoff/pending |
| doc/ | blocks.md (ports and timing), failures.md, review.md, design_review.rst, sequencer.md, attempts/ |
