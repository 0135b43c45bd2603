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

Ports, the code word and the retiming and read-out timing are in doc/blocks.md, the logic in
doc/sequencer.md and doc/registers.md, the model in doc/model.md, and the benches' methods with
each run's figures in doc/verification.md. What is not met or not built yet is listed in
signoff/pending.

## Results

The sign-off's results are given in the following table: every row of the specification and of the
project's own, and the drawn fine cell's rows, each with its limit, its worst figure over the corners
and clocks and where that lies, the range of its figures, whether it is met, its source and its run.
The table has the form that doc/results.py prints from a sign-off run (`python3 doc/results.py
--run NAME`, reading build/signoff/picoskew and build/signoff/fine after `make test`). Its figures
are those of the runs named in its last column. CI 77ca498 and CI 7fbc2c9 are CI's runs on clean
clones of those commits; the others are design runs of benches that CI's run of 77ca498 did not
include (doc/verification.md, section 5). CI's run of 77ca498 had the present cells except the
fine cell's ck-to-ckb inverter, since doubled for the drawn cell's clock route.

| row | limit | worst | where | range | status | source | run |
|---|---|---|---|---|---|---|---|
| range_short | ≥ 10 % | 11.34 % | ss | 11.34 … 46.25 | met | schematic | CI 77ca498 |
| range_long | ≥ 10 % | 17.43 % | ff | 17.43 … 71.53 | met | schematic | CI 77ca498 |
| fine_overlap | ≥ 1 | 2.626 | ff | 2.626 … 3.475 | met | schematic | CI 77ca498 |
| fine_step | ≤ 1 | 0.501 | ss | 0.397 … 0.501 | met | model on schematic block runs | CI 77ca498 |
| lock_tt | ≥ 1 | 1 | tt, 400 MHz | 1 … 1 | met | schematic | CI 77ca498 |
| lock | ≥ 1 | 1 | tt, 400 MHz | 1 … 1 | met | schematic | CI 77ca498 |
| static_error | ≤ 20 ps | 4.45 ps | ss, 400 MHz | 0.01 … 4.45 | met | schematic | CI 77ca498 |
| static_error_10ps | ≤ 10 ps (stretch) | 4.45 ps | ss, 400 MHz | 0.01 … 4.45 | met (stretch) | schematic | CI 77ca498 |
| static_error_fall | ≤ 20 ps (stretch) | 11.84 ps | ss, 400 MHz | 0.46 … 11.84 | met (stretch) | schematic | CI 77ca498 |
| dj | ≤ 10 ps | 2.06 ps | ff, 400 MHz | 0.35 … 2.06 | met | schematic | CI 77ca498 |
| power | ≤ 4 mW | 3.41 mW | tt, 600 MHz | | met | schematic | CI 77ca498 |
| seg1_mismatch | −15 … 15 ps, mean ± 3σ of 20 samples | **−18.24 ps** | tt, 3sigma of 20 samples | −18.24 … 13.03 | **not met** | schematic, kit mismatch models | design runs mm_tt, 87bae09 to 9f24e58 |
| ripple | ≤ 20 ps | **25 ps** | ss, 400 MHz | 13.4 … 25 | **not met** | schematic | design runs path90_*, 46524dc |
| rj | ≤ 1 ps (stretch) | 0.678 ps | ss | 0.283 … 0.678 | met (stretch) | estimate from schematic sensitivities and device noise | design runs noise_*, 5a17856 |
| lock_time | ≤ 3 µs | 2.58 µs | ff | 2.2 … 2.58 | met | model on schematic block runs | CI 77ca498 |
| bandwidth | ≤ 5 MHz | 1.96 MHz | ss | 1.9 … 1.96 | met | model on schematic block runs | CI 77ca498 |
| agreement | ≤ 20 % | 15.4 % | ff | 0 … 15.4 | met | model and schematic | CI 77ca498 |
| logic_bench | 0 | 0 | tt | 0 … 0 | met | RTL against the model on schematic block runs | CI 77ca498 |
| reset_unknowns | 0 | 0 | tt | | met | RTL against the model on schematic block runs | CI 77ca498 |
| setup_slack | ≥ 0 ns | 0.031 ns | tt | | met | routed logic | CI 7fbc2c9 |
| hold_slack | ≥ 0 ns | 0.058 ns | tt | | met | routed logic | CI 7fbc2c9 |
| route_violations | 0 | 0 | tt | | met | routed logic | CI 7fbc2c9 |
| logic_power | ≤ 0.5 mW | **3.808 mW** | tt | | **not met** | routed logic | CI 7fbc2c9 |
| fine_area | reported (stretch) | 13,725 µm² | the bounding box of fine | | measured | drawn layout | fine configuration, e406180 |
| rise_fall | ≤ 10 ps | 5.05 ps | tt | 3.77 … 5.05 | met | schematic | CI 77ca498 |
| rise_fall_lock | ≤ 5 ps | 3.78 ps | ss | 1.14 … 3.78 | met | schematic | CI 77ca498 |
| line_runts | 0 | 0 | tt, 600 MHz | 0 … 0 | met | schematic | CI 77ca498 |
| retime_margin | ≥ 0 ps | 23.3 ps | ss | 23.3 … 399.9 | met | schematic | CI 77ca498 |
| retime_runts | 0 | 0 | tt | 0 … 0 | met | schematic | CI 77ca498 |
| handover_step | ≤ 10 ps | **39.7 ps** | ss | 18.1 … 39.7 | **not met** | model on schematic block runs | CI 77ca498 |
| handover_glitch | ≤ 5 ps | **59.1 ps** | ss, 600 MHz | 11.5 … 59.1 | **not met** | schematic | CI 77ca498 |
| ab_balance | ≤ 2 % | 0.36 % | ff | 0.30 … 0.36 | met | extracted layout | fine configuration, e406180 |
| drc | no violation | no violation | | | met | drawn layout | fine configuration, e406180 |
| lvs | layout matches schematic | match | | | met | drawn layout | fine configuration, e406180 |

Six rows are not met. Five are measured and missed above (seg1_mismatch, ripple, logic_power,
handover_step and handover_glitch). The sixth is range_short, which the specification judges with
the extracted fine cell: with the drawn cell's wiring D(0,0) reaches 461.2 ps at ss and margin_short
−3.90 % (seg bench, extracted cell, design run seg_ss_ext on the layout of 395238f), so the benches
still simulate the fine cell's schematic with its estimated wire loads. With the drawn fine cell the
segment's register does not load at tt, 600 MHz, at ss at either clock, or at 1.14 V with ss
transistors at −40 °C or tt transistors at 125 °C, and loads at ff. A line of drawn cells therefore
does not lock there, and where it does lock (tt, 400 MHz and ff, 600 MHz) DJ is missed (25.0 and
22.2 ps pp against 10 ps), as is the power row at tt, 600 MHz (4.18 mW against 4 mW). These figures
come from runs of 7165f71 with the extracted cell of e406180 in every segment and every other cell a
schematic. The reasons and the attempts made are given in the datasheet, section 8, and in
signoff/pending.

## Using it

Tools the project needs, all on this machine's image: `signoff` (the sign-off command), ngspice 45
with d_cosim, xschem, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under
$FLOW_HOME (default /opt/orfs/flow), Magic, Python 3, and the IHP SG13G2 kit under $PDK_ROOT. The
Python packages numpy, scipy, pytest, cocotb and matplotlib come from PyPI (`.ci/run` installs them).

On a fresh machine:

    make          # every netlist, the logic and the fine cell's layout, then `signoff run` on every configuration in signoff/
    make test     # the project's own tests (measurements, tracking filter, d_cosim), then the same sign-off

`.ci/run` installs the Python packages and calls `make test`, then prints signoff/pending. The
sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in signoff/pending with its reason.

`signoff sim signoff/picoskew.toml BENCH --corner tt` runs one bench at one corner as a design run.
The design benches and the make targets of recorded runs are listed in doc/verification.md,
section 8.

## CI

After the sign-off, CI prints each bench's wall minutes and core-minutes for all its runs
(`python3 benches/cost.py table build/signoff`), from the cost line that every command bench adds to
its output. A deck bench's core time is taken as its single-thread wall time. CI's run on a clean
clone of 9775a8b (8 cores, nothing beside it)
exited 0 after 119.5 minutes wall, with the load at 10 to 12 while the flow's two threads ran. It
signed off the fine cell (SIGNOFF PASS, both its faults caught) and ended SIGNOFF OPEN on
signoff/picoskew.toml: the spec check met 22 of 27 rows in 108.4 minutes, the five it missed are
all in signoff/pending, and the faults check caught both faults in 8.7 minutes. A clean clone of
6efc183 took 67 minutes wall on another machine of the same kind.

Each bench's core-minutes for all its runs in those two runs are listed below against its budget
on the schematic.

| bench | runs | core-minutes, 9775a8b | core-minutes, 6efc183 | budget |
|---|---|---|---|---|
| loop | 6 | 290.6 (37.4 to 64.5 a run) | 163 | 90 |
| agree | 3 | 93.8 (22.6 to 28.9 minutes wall a run) | 52 | 35 |
| path90 | 6 | 89.2 | 55 | 20 |
| mismatch | 20 samples at tt | 65.3 | 36 | 20 |
| seg, line, retime | 3 each | 26.6, 19.2 and 31.1 | 39 | 45 with a glitch bench |
| model, logic | 3 each | 27.6 and 23.4 | about 40 | 25 |
| noise | 3 | 31.0 | 18 | 10 |
| flow, fine | 1 and 1 | 54.4 (38.2 minutes wall) and under 1 | 29 | 20 |
| faults | 6 reruns | about 45 (8.7 minutes wall) | about 35 | 20 |
| in all | | about 800 | about 470 | 285 |

Core-minutes are the user and system time of a bench's simulations as it prints them (for the model
and logic benches, the core-seconds of their block runs and Icarus given in their logs; for the flow,
its own total). The same benches' core-minutes were 5 to 20 % lower in design runs on a quieter
machine than on 9775a8b's loaded one. A 2-core machine would not finish CI within its 120 minutes.

## Layout of the repository

The folders are listed below.

| folder | what |
|---|---|
| cells/ | leaf cells (xschem .sch) and the SPICE levels above them (segment, tdc, dll_core) |
| rtl/ | the logic in SystemVerilog: picoskew_ctrl (top), the sequencer, the tracking filter, the clock watch, the APB registers and their clock-domain crossings |
| model/ | the sampled loop model (numpy, scipy) |
| layout/ | the fine cell's layout script (Magic) and its plot |
| benches/ | the seg, line, retime, path90, mismatch, noise and glitch benches and the block decks; benches/loop/ the loop bench (block runs, the fitted line model, the settling run, the transistor starts, the Icarus replay); benches/model/ the model bench and the agree bench (agree.py); benches/logic/ the logic bench (cocotb); benches/flow/ the flow bench; benches/behav/ behavioural models for design runs, never in a signed figure |
| tests/ | pytest tests of the measurements, the model, the logic bench and the results table; tests/logic/ the logic's Icarus benches (make rtl-test); tests/faults/ the planted faults; tests/cases/ inputs the project wrote |
| signoff/ | the configurations, the locked limits (equal copies), signoff/pending |
| doc/ | datasheet.md, verification.md (the benches' methods and figures), blocks.md (ports and timing), sequencer.md, registers.md, model.md, noise.md, fine_layout.md, crossings.md, loop_reltol.md, failures.md, design_review.rst (the review findings and what covers them), attempts/, plots/, results.py (the results table) |
