# picoskew fine cell layout

## 1 Layout

The fine cell (its switched load, its register of twenty flops, the enable flop and latch, and the
register's clock buffers) is drawn by one Magic script, `layout/fine.tcl`, which `make layout` runs
to write `build/layout/fine.gds`. Every transistor and MIM unit comes from Magic's own generators
for the kit, and every wire is drawn by coordinates.

The register lies in one row 18.1 µm high: the control cell (clock buffers, enable inverter and
latch, with the enable flop's transistors), the three coarse-bit flops (cflop) and the seventeen
fine-bit flops (rflop). Each flop is drawn once and placed as often as needed. Inside a row cell
the pmos devices stand above the nmos devices, and a channel of Metal3 tracks lies between them:
nmos pins rise to their tracks on Metal4 and pmos pins fall to theirs on Metal2. The four shared
nets (en, enb, ck, ckb) take tracks 0, 3, 6 and 9 in every cell and run the length of the row.

Under each fine-bit flop lie its two switches and its load units. The units of a and b stand in
one row, in pairs mirrored from one flop to the next (a a b b, b b a a), so the two nodes share a
centroid over every two flops and meet once a flop. The a bus (TopMetal1) runs below the row and
the b bus above it, each 3.28 µm from the other node's plates, with its own node's bottom-plate
line (Metal4) beneath it. a's switch and ground rail lie below the units and b's above them,
mirrored, so both nodes see the same wiring. Unit 3 is one 1.2 µm unit a node, unit 4 one 1.7 µm
unit and units 5 to 19 two 1.7 µm units, as in the schematic.

![The fine cell: register row above, switches and load units below](fine_layout.png)

The picture is made by `layout/plot_fine.py` from the built GDS.

The ports are labelled on metal in the top cell, as the following table gives them.

| port | layer | place |
|---|---|---|
| a, b | TopMetal1 | left end of the a and b buses |
| d0 … d19 | Metal2 | top edge, above each flop |
| q0 … q19, qb0 … qb2 | Metal2 | below each flop (q3 … q19 run on to the switch gates) |
| ckt, eni, eno | Metal2 | top edge of the control cell |
| vdd, vss | Metal1 | rails of the register row |

## 2 Figures of the drawn cell

The cell measures 398.6 × 34.2 µm, 13,649 µm² (fine.area_um2, signoff run of signoff/fine.toml).

The fine_ab bench ramps a and then b from 0.2 vdd to 0.8 vdd with the other node held, with every
unit off and then every unit on, and reads each node's load from the charge. The wiring
capacitance of a node is its extracted load less the bare schematic's, which has no wiring.
The table gives both at every corner.

| corner | extracted off, a / b (fF) | extracted on, a / b (fF) | bare schematic off / on (fF) | wiring off, a / b (fF) | wiring on, a / b (fF) | a to b |
|---|---|---|---|---|---|---|
| tt | 67.87 / 68.09 | 195.67 / 196.26 | 5.65 / 145.17 | 62.22 / 62.44 | 50.50 / 51.09 | 0.33 % |
| ss | 68.79 / 68.99 | 209.38 / 209.97 | 5.80 / 158.88 | 62.99 / 63.20 | 50.50 / 51.09 | 0.30 % |
| ff | 67.00 / 67.24 | 181.98 / 182.57 | 5.56 / 131.48 | 61.43 / 61.68 | 50.50 / 51.09 | 0.36 % |

The extracted figures are from `signoff run signoff/fine.toml` (fine_ab at each corner, layout of
395238f), the bare ones from `signoff sim signoff/fine.toml fine_ab --schematic` (run folders
build/sim/fine_ab_tt_sch, fine_ab_ss_sch and fine_ab_ff_sch). With the units on, a's wiring is
24.9 fF to ground, 6.9 fF to b and about 1 fF to each pair of its own units' bottom plates, from
the extracted netlist's capacitors. With them off, each unit's MIM in series with its bottom
plate's wiring adds about 2 fF a bit more. The schematic had estimated 7 fF.

The estimated wire loads that the schematic carried until the layout existed were removed with
it: Cw_a and Cw_b (7 fF each), Cw_ck, Cw_ckb, Cw_en and Cw_enb (20 fF each) and Cw_eno (10 fF) in
the fine cell, and Cw_q (2 fF) in both flops and Cw_qb (2 fF) in the coarse-bit flop. The segment's
SPICE level carried none.

## 3 The segment with the extracted cell

The seg, line and retime benches were run with the extracted fine cell (the layout of 395238f) and
with the schematic that still carried the estimated wire loads (c1573b6). The other cells are
schematics in both. The following table gives the figures side by side at tt.

SIDE_TABLE

EXT_CORNERS

## 4 Sign-off of the cell

`signoff run signoff/fine.toml` (kind analog, the locked fine.limits.toml) checks the layout with
the kit's KLayout deck, matches it with netgen against build/sch/fine.spice, extracts it
(capacitance only: signoff's pex has no setting that drops small coupling capacitors), reports the
area, and judges the project's row ab_balance, at most 2 % between the loads on a and b, with
every unit off and on, at tt, ss and ff. The planted fault switch_gate_via leaves out the via from
q11 to its b switch's gate bar, and lvs fails on it.

SIGNOFF_RESULT

## 5 Open

OPEN_TEXT
