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

RESULTS_TABLE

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
`make loop-o1` runs the loop with every retiming flop started at 1 [O1].

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells (xschem .sch) and the SPICE levels above them (segment, tdc, dll_core) |
| rtl/ | the tracking filter in SystemVerilog |
| benches/ | ngspice benches; benches/loop/ the transistor loop with d_cosim; benches/behav/ behavioural models for loop development, never in a signed figure |
| tests/ | pytest tests of the measurements, the filter's Icarus bench; tests/cases/ inputs the project wrote |
| signoff/ | the configuration, the locked limits (an equal copy), signoff/pending |
| doc/ | blocks.md (ports and timing), failures.md, review.md, design_review.rst, sequencer.md, attempts/ |
