# seg1_mismatch (mismatch.seg1_error_ps within ±15 ps at mean ± 3 sigma, every corner): attempts

The figure is segment 1's rising delay less a quarter of the line's, at the corner's 600 MHz lock
code, before trim. Each sample is one run of rx, drv0 and the four segments as dll_core chains
them, on the kit's mismatch models (mismatch bench). The same run on the nominal models
(mismatch_nominal) gives the systematic part. All figures here are from the schematic.

## 1. Present state

The bench and its runs are listed below by corner. Segment sigma is the spread of a single
segment's rising delay about its nominal value, pooled over the four segments of every sample.

| corner | lock code | nominal part (rise / fall) | samples | mean | sigma | mean − 3 sigma | mean + 3 sigma | segment sigma | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | C 0, F 51 | −3.89 / −6.37 ps | 20 | −2.60 ps | 5.21 ps | −18.24 ps | +13.03 ps | 5.58 ps | build/sim/mm_tt (87bae09 to 9f24e58), build/sim/nom_tt |
| ss | C 0, F 24 | −3.02 / −5.61 ps | 10 | −0.87 ps | 5.65 ps | −17.80 ps | +16.07 ps | 4.52 ps | build/sim/mm_ss (ea380f7), build/sim/nom_ss |
| ff | C 2, F 51 | −2.94 / −4.26 ps | 10 | −3.38 ps | 3.98 ps | −15.33 ps | +8.56 ps | 4.54 ps | build/sim/mm_ff (ea380f7), build/sim/nom_ff |

The nominal parts are mismatch_nominal runs, whose searches found the lock codes then kept in the bench (since taken out, as a committed result of block runs)
(ss at 87bae09, ff at 9f24e58, tt at ea380f7). Samples 1 to 8 at tt solved the operating point by
source stepping, the rest by ngspice's own sequence (failure 74). The limit is missed at tt by 3.2
ps. The figure is (3 s1 − s2 − s3 − s4)/4 for segment delays s1 … s4, so with independent segments
its sigma is √12/4 = 0.87 of a segment's, which the tt figures bear out within the sampling error
(0.87 × 5.58 = 4.85 ps against 5.21 ps over 20 samples). To meet ±15 ps with the mean at zero, the
figure's sigma must fall below 5.0 ps.

## 2. Attempts

| attempt | what changed | figure | run |
|---|---|---|---|
| 1 | a load on rx's output, so drv0's input edge is as slow as a segment's exit node b (copy of the line run deck, tt, nominal) | nominal part −3.89 ps with none, −3.02 ps with 30 fF, −1.41 ps with 60 fF, +0.29 ps with 90 fF, +1.96 ps with 120 fF | build/exp/rxo30 … rxo120 |
| 2 | mismatch kept in one block's devices only (mm_ok = 0 on all others, tt, three samples each) | segment sigma: coarse 5.24 ps, drv 2.00 ps, fine 0.29 ps (all: 5.58 ps) | build/exp/g_coarse_s*, g_drv_s*, g_fine_s* |
| 3 | the kit's length term alone against its threshold and mobility terms alone (tt, three samples each), then the coarse cell's first stages E1, A1 and B1 at twice the length and width on a copy | segment sigma: length term alone 3.56 ps, threshold and mobility alone 2.79 ps; E1, A1 and B1 at 2 W and 2 L: 2.64 ps, segment 1 − line/4 of the three samples +2.53, −2.49 and −2.06 ps, nominal part −2.00 ps, but each segment 70 ps slower at C 0, F 51 | build/exp/g_dlonly_s*, g_vtonly_s*, g_longl_* |

**Attempt 1.** drv0 copies a segment's output stage, so n0 carries n1 … n4's load, but rx drives
drv0 with a sharper edge than the exit node b of a segment with its fine load (failure 70), and
segment 1's entry stage switches sooner on the sharper n0 edge. A capacitor on rx's output slows
drv0's input and brings segment 1 towards the others; segments 2 to 4 do not move (within 0.3 ps).
At 90 fF n0's 10–90 % rise is 120.7 ps against 77.6 ps bare, near the 115 ps of n1 … n4, and the
nominal part is +0.29 ps, so about 85 fF would null it at tt. The cost is 141 ps more from the pad
to n0 and about 78 µW at 600 MHz. With the random part unchanged, the tt samples would then lie at
a mean of about +1.6 ps with a sigma of 5.21 ps, so mean + 3 sigma is about +17.2 ps: the
systematic part alone does not meet the row. The load belongs on rx's output in dll_core, which
this bench copies, so it was not landed. drv itself was not changed, because it is also every
segment's output stage, and any change to it moves every segment and every row.

**Attempt 2.** The coarse cell sets the spread. At C 0 the edge passes the entry NAND E1, the
row's NAND A1 and the exit stage B1, which hold 12 devices at the minimum length of 0.13 µm;
the fine cell's switches and capacitors add almost nothing, since a node's load is spread over
many units, and drv adds about an eighth of the variance.

**Attempt 3.** The kit draws, for every device, a threshold offset and a mobility factor that
shrink as 1/√(W·L) (3.9 mV·µm and 0.5 %·µm for the nmos, 2.2 mV·µm and 0.33 %·µm for the pmos), and
a length and width offset of fixed size (2 nm and 4 nm one sigma) whatever the device's area. At
0.13 µm the length offset alone moves a device's length by 1.5 %, against about 0.9 % of current
from the threshold term of a 4.5 µm nmos at 0.8 V of overdrive, so a wider device helps only the
smaller terms. Runs with the length term alone and with the threshold and mobility terms alone bear
this out roughly (3.56 and 2.79 ps from 12 segments each, 4.5 ps together against 5.6 ps with every
term). On a copy of the netlist with E1, A1 and B1 at twice the length and twice the width, so
their drive stays near the same, a segment's sigma fell to 2.64 ps (three samples, 12 segments),
which gives a figure sigma of about 0.87 × 2.64 = 2.3 ps. The cost is delay: each segment took
70 ps more at C 0, F 51 (492 to 495 ps), so the line lay 310 ps off the period at the tt lock code,
and the lock code would move down by about 17 fine codes at tt (4.6 ps a code in row 0). At ss,
where the lock sits at F 24 with 6.5 ps a code, the same 70 ps would move it to about F 13, near the
row's tracking end (F 8), which leaves the short end of the range (range_short) little margin;
this was not run. The four times larger gates of these 12 devices switch about 180 fF more a
segment, roughly 0.6 mW more for the line at 600 MHz (an estimate from the gate area, not
measured). The change is in the coarse cell and was not landed.

Not yet out of reach: attempts 1 and 3 together would meet the row on these figures, but each
is a change to a cell outside the mismatch bench (dll_core, the coarse cell), and the coarse change
moves every other row. The row stays in signoff/pending.
