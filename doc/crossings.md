# picoskew crossing corners

## 1 Corners

The sign-off corners pair slow devices with a low supply and heat, and fast devices with a high
supply and cold. The crossing corners turn one of those pairings round, so that a block which relies
on speed and leakage moving together is caught. Each takes the passives of the opposite process
corner.

| corner | process | supply | temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.26 V | −40 °C | bcs |
| ff_hot | ff | 1.14 V | 125 °C | wcs |

`make crossings` runs each block's shortest bench once at both corners, through
`benches/crossings.toml`, which includes no limits: the figures are printed and read here, not
judged by the sign-off. They are design runs on the schematic.

## 2 Results

The figures below are from `make crossings` runs (schematic), with the sign-off corners' figures
of the same benches beside them where picoskew verification (section 4) gives them.

| bench | figure | ss_cold | ff_hot |
|---|---|---|---|
| rx | delay rise / fall at 500 MHz (ps) | 193.3 / 188.1 | 175.6 / 173.1 |
| rx | duty at its output (%) | 49.74 | 49.87 |
| rx | output transitions while parked, edges missed at restart | 0, 0 | 0, 0 |
| div8 | count errors, spurious edges after a 2 µs park | 0, 0 | 0, 0 |
| div8 | settle (ps), limit 0.6 T at 600 MHz (1,000 ps) | 749.7 | 549.0 |
| taper | tap and taper delay, rise / fall (ps) | 237.3 / 238.6 | 211.7 / 212.7 |
| taper | clk0/clk90 slew 10–90 %, rise / fall (ps) | 72.0 / 67.5 | 78.1 / 79.1 |
| line | runts at n4, four segments at C = 0, F = 0 and C = 7, F = 63, 600 MHz | 0 | 0 |
| retime | margin_ps, worst of 400 and 600 MHz (ps) | 193.4 | 290.8 |
| retime | clock / clock-to-q / select (ps) | 302.0 / 205.7 / 143.6 | 251.8 / 159.6 / 123.8 |
| retime | runts (pulses shorter than T/2 − 40 ps), longest shortfall (ps) | **2**, 58.7 | **3**, 98.4 |
| tdc | t_TDC, Δc / t_TDC | 42.87 ps, 2.27 | 38.62 ps, 2.27 |
| tdc | offset, zero bin (ps) | 18.4, 36.67 to 47.95 | 16.1, 30.2 to 44.95 |
| tdc | chain's first and last edge against the reference (ps) | −126.97, 173.1 | −114.71, 155.6 |
| tdc | bubbles, register errors in 17 loads, register hold margin (ps) | 0, 0, 97.1 | 0, 0, 72.42 |
| tdc | saff clock-to-q rise / fall (ps), offset and hysteresis (mV) | 165.6 / 165.8, 0.05, 2.20 | 129.4 / 129.4, −0.02, −2.86 |

The first div8 run at ff_hot failed: 2 count errors and 8 spurious edges on s0, s1, s2 and out,
about 250 ns into the parked window. A TSPC stage whose clock parks in its evaluate phase holds its
precharge node only on charge, and at 125 °C on fast devices the off precharge pmos lifts it past the
evaluate nmos threshold. Both TSPC stages now have a weak keeper on that node (design failures,
item 48). The table gives the mended cell. At the sign-off corners the mended div8 settles
in 640.7 ps (tt), 885.4 ps (ss) and 479.7 ps (ff) with no count error or spurious edge (div8 bench,
design runs).

## 3 Not run

The tdc bench ran at both crossing corners one at a time on a loaded machine (31.7 minutes wall at
ss_cold, 23.9 at ff_hot, one ngspice thread each; design runs tdc_ss_cold and tdc_ff_hot). The line
bench ran on the present cells (one word bus and the walking enable), 5.8 and 5.6 core-minutes at
ss_cold and ff_hot. None of these benches has been rerun with the drawn fine cell's extraction.

## 4 Open findings

The retime bench kept every register load right at both crossing corners (no load missed or
spurious, no wrong cycle, margin 193.4 ps at ss_cold and 290.8 ps at ff_hot), but its runts figure
is 2 at ss_cold and 3 at ff_hot, all in its 400 MHz walk, with pulses short of T/2 by up to 58.7 and
98.4 ps. At the sign-off corners it is 0. That walk loads deliberate jumps of one to two coarse
steps besides the tracking moves, and a load that changes the segment's delay between a rising and
a falling edge shortens one pulse by that change. Whether these pulses are that, or a select
settling into an edge, has not been traced yet, so the finding stays open in the sign-off's pending
list under crossings. Runs retime_ss_cold and retime_ff_hot (`make crossings
CROSS_BENCHES=retime`, schematic, about 11 core-minutes each).
