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

The cell measures 400.8 × 34.2 µm, 13,725 µm² (fine.area_um2, signoff run of signoff/fine.toml
on e406180).

The fine_ab bench ramps a and then b from 0.2 vdd to 0.8 vdd with the other node held, with every
unit off and then every unit on, and reads each node's load from the charge. The wiring
capacitance of a node is its extracted load less the bare schematic's, which has no wiring.
The table gives both at every corner.

| corner | extracted off, a / b (fF) | extracted on, a / b (fF) | bare schematic off / on (fF) | wiring off, a / b (fF) | wiring on, a / b (fF) | a to b |
|---|---|---|---|---|---|---|
| tt | 67.87 / 68.09 | 195.67 / 196.26 | 5.65 / 145.17 | 62.22 / 62.44 | 50.50 / 51.09 | 0.33 % |
| ss | 68.79 / 68.99 | 209.38 / 209.97 | 5.80 / 158.88 | 62.99 / 63.20 | 50.50 / 51.09 | 0.30 % |
| ff | 67.00 / 67.24 | 181.98 / 182.57 | 5.56 / 131.48 | 61.43 / 61.68 | 50.50 / 51.09 | 0.36 % |

The extracted figures are from `signoff run signoff/fine.toml` (fine_ab at each corner; the
layouts of 395238f and e406180 give the same figures to 0.01 fF), the bare ones from
`signoff sim signoff/fine.toml fine_ab --schematic` (run folders build/sim/fine_ab_tt_sch,
fine_ab_ss_sch and fine_ab_ff_sch). In the extracted netlist a's wiring is 24.9 fF to ground,
6.9 fF to b and about 1 fF to the bottom plates of each of its bits (17 fF), which the on switches
ground. With the switches off those plates float, and the bits' MIMs in series with the plates'
own wiring give about 30 fF in place of the 17 fF. The schematic had estimated 7 fF.

The schematic keeps its estimated wire loads: Cw_a and Cw_b (7 fF each), Cw_ck, Cw_ckb, Cw_en and
Cw_enb (20 fF each) and Cw_eno (10 fF) in the fine cell, and Cw_q (2 fF) in both flops and Cw_qb
(2 fF) in the coarse-bit flop. The benches simulate that schematic, because the extracted cell
breaks the rows of section 5. The layout is matched against the same netlist less those Cw_*
lines (build/lvs/fine.spice, written by make layout), since the drawn cell holds that wiring as
extracted capacitance.

## 3 The segment with the extracted cell

The seg, line and retime benches were run with the extracted fine cell (the layout of 395238f, and
of e406180 for the second retime run) and with the schematic that still carried the estimated wire
loads (c1573b6, in a clean export of that commit). The other cells are schematics in both. The
following table gives the figures side by side at tt, 600 MHz where the bench has a clock.

| figure | schematic with estimated wire loads | extracted fine cell |
|---|---|---|
| D(0,0) (ps) | 187.2 | 325.0 |
| D(7,63) (ps) | 1,030.2 | 1,129.7 |
| Δc, mean coarse step (ps) | 79.63 | 79.85 |
| Δf, mean fine step (ps) | 4.543 | 3.904 |
| fine overlap (at least 1) | 3.091 | 2.634 |
| margin_short (at least 10 %) | 25.19 % | 11.41 % |
| margin_long (at least 10 %) | 48.82 % | 64.15 % |
| rise_fall (at most 10 ps) | 5.049 ps | 7.214 ps |
| rise_fall_lock (at most 5 ps) | 1.135 ps | 1.121 ps |
| lock codes (C, F) at 400 and 600 MHz | (5, 7) and (2, 12) | (3, 13) and (0, 24) |
| runts at n4, C = 0, F = 0 and C = 7, F = 63 | 0 | 0 |
| retime margin (at least 0 ps) | 232.9 ps | fails: the word is not loaded |
| retime clock, clock to q, select (ps) | 283.8, 186.4, 136.8 | fails: the word is not loaded |
| core-minutes: seg, line, retime | 6.2, 5.6, 8.3 | 9.5, 7.6, not measured |

The runs are seg (build/sim/seg_tt_sch and seg_tt_ext), line (line_tt_sch and line_tt_ext) and
retime (retime_tt_sch2; retime_tt_ext_v1 on 395238f and retime_tt_ext on e406180). With every
unit off, a and b each carry about 62 fF of wiring against the 7 fF estimated, so D(0,0) rises by
138 ps, and the fine step falls by 14 %, since the off units gain more wiring (about 62 fF) than
the on units (about 51 fF). In the retime bench's enable run the enable flop xre does not load:
en rises only to 0.58 V (0.73 V with the ck to ckb inverter doubled) at the enabled load, so the
bench stops (design failures, item 62). In runs of 7165f71 with segment 1, its instance line from
dll_core and dll_core's own enable flop taking a one-in-eight pulse, the register takes no word at
tt, 600 MHz either (en peaks at 1.09 V), and takes it at the first pulse at tt, 400 MHz (design
failures, item 93).

The extracted cell was also run at ss and ff, where the following table gives its figures. The
schematic's figures at those corners were not run here.

| figure | ss | ff |
|---|---|---|
| D(0,0) (ps) | 461.2 | 233.3 |
| D(7,63) (ps) | 1,631.2 | 797.8 |
| Δc, Δf (ps) | 112.0, 6.118 | 58.57, 2.452 |
| fine overlap | 2.974 | 2.216 |
| margin_short, margin_long | **−3.90 %**, 87.47 % | 30.03 %, 30.97 % |
| rise_fall, rise_fall_lock (ps) | 7.566, 3.900 | 4.225, 1.881 |
| runts at n4 | 0 | 0 |
| retime margin (ps) | fails: the word is not loaded | 112.3 (clock 316.5, clock to q 333.6, select 102.6) |

The runs are seg_ss_ext, seg_ff_ext, line_ff_ext and retime_ff_ext (layout of 395238f) and
line_ss_ext (e406180). The retime entry at ss comes from the runs of 7165f71 with segment 1 and
dll_core's enable flop (layout of e406180) rather than from the retime bench: the register takes no
word at ss, 600 and 400 MHz (en peaks at 0.35 and 1.15 V). At ss D(0,0) lies above T/4 at 600 MHz
(417 ps), so the short end of the range is out of reach there (design failures, item 59).

The model bench ran once on the extracted cell, at tt (e406180, build/sim/model_tt_ext): its
block runs load the registers by .ic, and it gave fine_step 0.388 TDC steps, lock time 2.26 µs,
bandwidth 1.91 MHz and handover_step 23.4 ps, which stays pending (20.8 ps on the schematic in CI's
sign-off run of 77ca498).

## 4 Sign-off of the cell

`signoff run signoff/fine.toml` (kind analog, the locked fine.limits.toml) checks the layout with
the kit's KLayout deck, matches it with netgen against build/lvs/fine.spice, extracts it
(capacitance only: signoff's pex has no setting that drops small coupling capacitors), reports the
area, and judges the project's row ab_balance, at most 2 % between the loads on a and b, with
every unit off and on, at tt, ss and ff. The planted fault switch_gate_via leaves out the via from
q11 to its b switch's gate bar, and lvs fails on it. The planted fault b_unit_on_a joins b's pair of units for q19 to a in
the schematic and the drawn cell alike, so lvs matches and ab_balance fails on it (9.79 to 10.17 %
at tt, ss and ff, extracted layout, `signoff run signoff/fine.toml` on 6e5be69).

On e406180 every check passed (SIGNOFF PASS): drc, lvs, pex, the area, ab_balance (0.33, 0.30
and 0.36 % at tt, ss and ff) and the fault.

## 5 Open

Three rows of the specification fail with the extracted cell: range_short at ss (−3.90 %), and
retime_margin and retime_runts, because the segment's register does not load at tt, 600 MHz. At ss
the register does not load either, nor at 1.14 V with ss transistors at −40 °C (en 0.35 V, and no
code even with the enable held high) or tt transistors at 125 °C (0.83 V). It loads at ff, at ff,
1.26 V, 125 °C and at tt, 400 MHz. The sign-off's benches therefore still simulate the schematic
with its estimated wire loads, and the extracted cell stands in signoff/pending (fine_extracted)
until those rows are mended. The agree, logic and loop benches, and the model bench at ss and ff,
were not run on the extracted cell; the loop's starts clock every segment's register through the
same enable flop. In runs of 7165f71 with the extracted cell in all four segments and picoskew_ctrl
co-simulated, the line does not lock at tt, 600 MHz (segment 1 stays at D(0,0), 325.7 ps, while the
TDC reads +4 at every update), and it can't lock at ss, where the register does not load. Where it
locks (tt, 400 MHz and ff, 600 MHz) clk0 moves 25.0 and 22.2 ps pp at the updates against DJ's 10
ps. The analog supply draws 4.18 mW at tt, 600 MHz against the power row's 4 mW (3.06 mW with the
schematic in the same deck). The extracted segment costs about 1.5 times the schematic's
core-minutes (seg 9.5 against 6.2, line 7.6 against 5.6 at tt).
