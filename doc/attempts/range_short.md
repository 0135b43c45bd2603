# range_short (seg.margin_short_pct ≥ 10 % at every corner): attempts

The row needs the segment's shortest delay D(0,0) low enough that the 600 MHz lock point (417 ps)
lies at least 10 % of J_max above J = 0. With Δf ≈ 6.9 ps and J_max ≈ 171 at ss that is
D(0,0) ≤ about 300 ps at ss.

| attempt | what changed | D(0,0) tt / ss / ff | margin_short tt / ss / ff | run |
|---|---|---|---|---|
| 1 | first cut: eight stages in the minimum path (input inverter, E, A, B, two fine inverters, two output inverters) | 460 / 657 (2.5 µm unit) / 331 ps | −4.3 / −11.3 / 14.2 % | seg subset runs (76 codes), schematic |
| 2 | six stages: fine keeps one driver into X, drv is one inverting stage of two parallel inverters on X; last coarse stage enlarged | 281.8 / 397.4 / 205.1 ps | 16.8 / 1.6 / 37.2 % | seg bench (93 codes), schematic; ff on the schematic just before the last flop resize |

Analysis: at ss the six stages average 66 ps, against 47 at tt. Meeting 300 ps at ss needs either
fewer stages (the input buffer and the entry NAND could merge if the entry NANDs take the node
directly, at the cost of the node's load [O3]) or faster stages at the same load. Not yet out of
reach; the row stays pending.

## With the extracted fine cell

The schematic with its estimated wire loads meets the row (25.2 % at tt and 11.3 % at ss in
CI's runs). The drawn fine cell loads a and b with about 68 fF each when every unit
is off, against 12.7 fF in that schematic, and D(0,0) passes 417 ps at ss.

| attempt | what changed | D(0,0) tt / ss / ff | margin_short tt / ss / ff | run |
|---|---|---|---|---|
| 1 | the fine cell as drawn (395238f): units in mirrored pairs under their flops, TopMetal1 buses 3.28 µm from the other node's plates, shared register tracks three apart | 325.0 / 461.2 / 233.3 ps | 11.41 / −3.90 / 30.03 % | seg bench, extracted fine cell, build/sim/seg_tt_ext, seg_ss_ext, seg_ff_ext |

Analysis: the buses and tabs (about 32 fF a node with the coupling to the other node) and the off
units' bottom-plate wiring (about 30 fF) are set by the unit array, which spans the register row;
a shorter array moves the length onto the seventeen q wires to the switch gates, which the retime
margin pays for. Meeting 300 ps at ss needs the coarse stages to drive the larger load, or fewer
stages before a and b. Not yet out of reach; the row stays pending.
