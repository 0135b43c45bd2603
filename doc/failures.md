# Design failures: cause and fix

Each failure met while building picoskew, a few lines each, with the run that showed it. Figures are
from schematic runs (`signoff sim … --corner CORNER`) unless a line says otherwise.

## Delay line (segment)

1. **The short end of the range was out of reach.** First cut, seg subset run: D(0,0) = 460 ps at
   tt and 657 ps at ss, so one segment could not reach 417 ps (600 MHz) even at tt. Cause: eight gate
   stages in the minimum path (input inverter, three NANDs, two fine inverters, two output inverters).
   Fix: six stages; the fine cell keeps one driver into the switched node X, and drv is one inverting
   stage whose two inverters (out and the register clock) take X directly.
2. **Fine overlap misread (337 ps instead of 515 ps at tt).** The tuning deck's 1 ns low phase was
   shorter than X's recovery at high F. Fix: 50 % duty with T/2 longer than the longest delay.
3. **The sweep lost the register clock.** With a 0.6 ns low phase the slow X edge at high F swallowed
   the low pulse, out and the register clock became runts and the code froze. Fix: the same 50 % duty.
4. **Fine unit too large.** A 2.5 µm cap_cmim unit gave overlap 6.8 and ≈ 10.5 ps a code (K ≈ 1.1).
   Fix: 1.8 µm unit, overlap 3.83 and 5.4 ps a code at tt (first cut).
5. **Benches ten times slower than needed.** `.tran 2p` caps ngspice's time step at 2 ps when no
   tmax is given. A 10 ps step matched 5 ps within 0.5 ps. The same held for the TDC bench (1 ps).
6. **`{vdd/2}` inside a control-section `meas` is not evaluated.** The benches take the mid level
   from the supply source's value instead.

## Phase detector (tdc, saff) and divider

7. **Comparing adjacent chain nodes gave paired bits** (bins 6/120/9/117 ps at tt): the two nodes
   cross at a high common-mode level for one polarity and a low one for the other. Fix: each bit
   compares chain c at position k with the same position on a complementary chain b.
8. **Comparing each node with vdd/2 scrambled the bit order** (7, 5, 6, 3, 4, 1, 2, 0 at tt): the
   sense amplifier's long evaluation window read rising nodes ≈ 1.6 stages late. Fixed by item 7.
9. **Zero-bin centre off by 137 ps, then by 115 ps,** while tuning the reference path against the
   chain's lead-in; two NANDs and the taper brought it to −10 ps at tt (first cut).
10. **The TDC step was matched to a wrong replica.** The first cut's bench measured Δc on a replica
   loaded more than the real line (141 ps against the line's 75.8 ps), so t_TDC came out 65.7 ps and
   Δc/t_TDC 1.15 instead of ≈ 2 (K 0.28). Fix: the tdc bench measures Δc on the real coarse cell.

## Clock path (rx, tap, taper)

11. **rx output slow** (86 ps rise, 207/219 ps delay at tt): the keeper's long gates loaded node d,
   driven by a small inverter. Fix: keeper length halved, the last two inverters upsized.
12. **rx duty 50.55 % at tt:** rise and fall delays differed by 11 ps. Fix: the second inverter's
   nmos from 0.5 to 0.65 µm (50.02 %).
13. **clk slew 155 ps at ss** with the first taper. Fix: every stage 1.5 times wider (113.6 ps).
14. **"timestep too small" in the rx bench:** the park waveform's corners fell on the clock pulse's
   corners. Fix: moved to 0.35 of a period.

## Loop bench

15. **The whole core has no operating point.** The transistor loop's transient stopped at its
   initial point (gmin and source stepping failed) after 4.5 minutes. Fix: the loop starts from zero
   with ramped supplies (uic) and the clock starting after the ramp.
16. **The transistor loop was far too slow to simulate:** 0.14 s a time point (3,800 MOS at about
   10 µs each per Newton iteration, 3.5 iterations a point) with the step pinned at T/200 by the
   .tran step: over two hours a lock run. Fix: fewer devices (the line's register shares its clock
   and enable buffers, the TDC's register is a lean custom one) and 100 points a cycle at most.
