# picoskew loop model

The loop model is a sampled model with one step per update (one ck_upd edge). It takes the line's
delay per code and the TDC's thresholds from block runs made at the same corner, runs the logic's
arithmetic bit for bit, and steps the start-up sequencer exactly as the logic does. The model bench
(`model`) makes the block runs, runs the model and prints the figures of section 3. The code is in
`model/`, and the bench in `benches/model/model_bench.py`.

## 1 Equations

### 1.1 Line

The block run measures one segment's rise and fall delay, D_r(C, F) and D_f(C, F), at F = 0, 32
and 63 for every C. Between those codes the delay is taken as linear in F, because the fine load is
63 equal switched units and a stage's delay is close to linear in its load. Curvature between the
measured codes is not seen. The four segments are equal, so the line delays of the two edges are

    L_r(C, F) = 4 D_r(C, F)        L_f(C, F) = 4 D_f(C, F)

n0 is rx's output inverted by drv0, so it is high for

    H = T (1 - d_rx) + D_drv,f - D_drv,r

where d_rx is rx's duty cycle and D_drv are drv0's delays, all from the same block run.

### 1.2 TDC

The TDC block run gives the instants p_0 … p_7 at which adjacent chain taps cross after one line
edge. Measured from the middle of the chain, x_k = p_k - (p_3 + p_4)/2. Sampler k reads 1 when n4,
delayed by x_k, is still low at ref's rising edge. n4 rises L_r after every n0 rising edge and falls
H + L_f after it, so for a rising edge late by d against ref, sampler k reads 1 when d > -x_k. The
thresholds are θ_k = -x_k, the zero bin is the middle spacing wide, and

    e = (ones in tdc[]) - 4

The TDC step t_TDC is the mean spacing. The model bench's TDC block run does not measure the chain's
offset against ref, and the model takes it as zero, which moves the lock point but not the loop's
dynamics. The loop bench's TDC block run sweeps n4 − n0 and prints the zero bin's centre
(tdc_zero_ps).

### 1.3 Logic

A reading taken at update n belongs to the word set at update n - 1. The logic registers it at
update n and applies it at update n + 1, so the sequencer and the filter act at update n on e[n-1],
the reading taken at the update before. The filter keeps acc in 6.4 fixed point (F + n/16) and, on
a nonzero e[n-1], steps

    acc[n] = sat( acc[n-1] - sgn(e[n-1]) ⌊( |e[n-1]| gain_kf + 8 ) / 16⌋ )

in acc LSBs, with gain_kf = 256 g/K̂f from the sequencer's divider (section 2) and saturation at
0 and 63 + 15/16. In the same update, F < 8 hands down (C - 1, acc + 16 N̂cs) and F > 55 hands up
(C + 1, acc - 16 N̂cs), each saturated again, and C saturates at 0 and 7. A zero reading changes
nothing.

Small-signal, with K = (∂L_r/∂F)/t_TDC the line's gain in TDC steps per fine code, the line error
e_L obeys e_L[n] = e_L[n-1] - G e_L[n-2] with

    G = K gain_kf / 256 = g K / K̂f

so the transfer from the clock period to the line delay is H(z) = G z^-2 / (1 - z^-1 + G z^-2),
stable for 0 < G < 1. Its -3 dB frequency is 1.88 MHz at G = 1/8 and 5.48 MHz at G = 1/4 with
75 MHz updates, which is why g = 1/8 is the default.

## 2 Sequencer

The model's sequencer follows picoskew_seq update for update: the same states, the same word at
every ck_upd edge, the same K̂f and N̂cs registers, flags and causes (the rules are those of
picoskew control logic, section 3). Every restart enters at step 1. In steps 2 and 3 a search or
crossing code is held for three updates and a probe code for two, and only the last registered
reading after it is used. Early is e ≤ -1,
late is every other reading (a zero too). Outside step 4 the word is loaded as a preset, so its
fraction is cleared.

The steps run as the following table states.

| step | action | leaves when |
|---|---|---|
| 1 reset | C = 0, F = 0, acc cleared, K̂f = 64/128, N̂cs = 16 | after 4 updates |
| 2 coarse search | C = 0, 1, 2 … with F = 0 | the first late reading after an early one (C* = C, C1 = C* - 1), or C = 7 without a stop (C1 = 7) |
| 3a first crossing | at C1 from F = 0, F moved toward the crossing by 2\|e\|, by \|e\| from the first change of sign | a zero reading: F1 = F |
| 3b second crossing | at C1 - 1 from F1 + 16, or at C1 + 1 from F1 - 16 when C1 = 0, both limited to 0 … 63; a side whose search reaches F = 0 late or F = 63 early gives way to the other once | a zero reading: F2 = F, N̂cs = \|F2 - F1\| |
| 3c probe | the 17 codes s … s + 16, s = Fc - 8 limited to 0 … 47, Fc the crossing farther from the ends of the fine range | readings with \|e\| ≤ 3, up to the first ±4 after one |
| 3d arithmetic | num and den in 8 updates, K̂f in 1 + 10 + 1, N̂cs = round(8/K̂f) in 10 + 1 more where no pair fitted, g/K̂f in 10 + 1 last | K̂f and N̂cs inside their windows |
| 4 tracking | the filter with g/K̂f and N̂cs, from (C, Fc); a derived N̂cs is measured at the first upward hand-over | lock after 16 updates in a row with \|e\| ≤ 1; 16 in a row with \|e\| = 4 restart at step 1 |

With d = F - s, the slope's sums give num = n Σde - Σd Σe and den = n Σd² - (Σd)², and

    Kf_code = min( q(128 num + ⌊den/2⌋, den), 255 )        N̂cs = min( q(1024 + ⌊Kf_code/2⌋, Kf_code), 127 )

    gain_kf = min( q(2^(15 - gain_sh) + ⌊Kf_code/2⌋, Kf_code), 1023 )

where q is the logic's restoring divider of 10 quotient bits, ⌊a/b⌋ or 1023 when that does not fit.
1024 is 128 times the whole line's designed coarse step of 8 TDC steps (2 t_TDC a segment).

A derived N̂cs is replaced in step 4 by the first upward hand-over. At the update after the
hand-over, C has risen and F = F_h (the word the hand-over set), and the mark F_h + N̂cs, the F
before it, is kept. The reading applied there still belongs to the old coarse code, so it is not
used. The first zero reading after that, at an update where the word's F is F_z, gives
N̂cs = mark - F_z, which is taken, with the flag cleared, when it lies in 8 … 40. A value outside
is dropped and the next upward hand-over measures again, and a downward hand-over before the zero
drops the mark. F_z belongs to the word after the one that read zero, so it can differ from that
word's F by one filter step. The zero is the edge of the zero bin that the loop comes from, so a
measurement can fall up to a bin short or long.

The sequencer stops with cal_fail, the word held, on any of the following:
- the first crossing still early at F = 63 or still late at F = 0 (cause 8),
- fewer than 3 probe readings, or num or den not positive (cause 9),
- Kf_code outside 32 … 127, 0.25 … 0.99 TDC step per code (cause 9),
- N̂cs outside 8 … 40 (cause 10),
- no zero reading within 24 readings of a crossing search (cause 11).

## 3 Figures

The model bench prints the following figures at its corner.

| figure | definition |
|---|---|
| fine_step_tdc | largest whole-line move of one fine code, 4 \|D(C, F + 1) - D(C, F)\| / t_TDC, over C 0 … 7, F 0 … 62 and both edges; step 3 walks the whole fine range, so every code counts |
| lock_time_us | N · 8 / f_clk at 400 MHz, with N the ck_upd edges from the release of reset up to the one at which locked is asserted |
| bandwidth_mhz | -3 dB frequency of H(z) at the update rate f_clk/8 (the first at which \|H\| falls below 1/√2), with G linearised at the lock code after a cold start; highest over 400 … 600 MHz in 2 MHz steps |
| handover_step_ps | largest move of one segment's delay at a hand-over, \|D(C ± 1, F1 ∓ N̂cs) - D(C, F1)\| with F1 < 8 or F1 > 55 the code the step reached, over every coarse code and both edges, with the N̂cs of each cold start over 400 … 600 MHz; clk90 follows segment 1, so this is its step until the loop corrects it |

A cold start that raises cal_fail, does not lock within 400 updates, or locks with the line more
than 5 % away from one period fails. The bench then prints no bandwidth_mhz, nor lock_time_us if
the start at 400 MHz failed, so those rows fail. The bench also prints t_TDC, the zero bin's width,
the gains and codes reached at 400 MHz, the largest K̂f error against K at the lock code, and the
number of clock frequencies that used the N̂cs fallback. Two floors of handover_step_ps follow
from the line alone: handover_floor_ps takes for each coarse step the whole N̂cs in 8 … 40 that
moves the line least there, and handover_one_ncs_floor_ps takes the one N̂cs that does best over
every step. No rule for N̂cs can do better than the first, and no rule with one N̂cs better than
the second.

## 4 Limits of the model

- The segments are equal and carry no mismatch.
- A word acts on the line from the update after it is set; the timing of the load within the
  update is not modelled.
- handover_step_ps takes the fine axis as linear between F = 0, 32 and 63, so a coarse step that is
  uneven along F is seen only at those codes.
- n0's duty cycle comes from the line block run, whose clock is 250 MHz.
- The clock watch, the registers, hold, bypass and override are not modelled. A restart ordered by
  the clock watch or the registers enters the model as an input.
- With n0 high for half a period, a line of 3T/2 puts n4's falling edge on ref's edge and reads
  zero. The point is unstable, because the falling edge's reading has the opposite slope, but the
  zero bin holds it: a loop stepped onto it (for example locked at 400 MHz and resumed at 600 MHz)
  stays there with locked high. The restart on a clock count that moves by more than 15 % keeps the
  logic off it.

## 5 Logic bench

The logic bench (`benches/logic/run.py`, `make logic`) runs picoskew_ctrl in Icarus under cocotb,
with pclk at 100 MHz. At every ck_upd edge the model's line and TDC turn the logic's word into the
next reading, and the model's sequencer, fed the same reading and the logic's restart requests,
must give the same word, state, lock and failure flags, cause, K̂f, N̂cs and g/K̂f. An update that
differs fails its case. The bench runs at one corner: it first makes the same line and TDC block
runs as the model bench at that corner (through $SIGNOFF_HEADER and $SIGNOFF_NETLIST) and reads no
stored table. Every case is limited by a count of updates.

The cases are listed below.

| case | passes when |
|---|---|
| cold start at 400, 500, 600 MHz | lock within 400 updates at 1 ± 0.05 T with \|K̂f/K - 1\| ≤ 15 %, and the locked output follows |
| 400 … 600 MHz in 2 MHz steps | as a cold start |
| 4 D(C, 0) = T for every C inside the band | as a cold start |
| 500 → 550 and 550 → 500 MHz after the first judged window | no restart or loss, \|e\| ≤ 1 from at most 30 updates after the step, locked output high two windows later |
| 600 → 400 MHz before a window is judged | lock kept at one period, or one loss of lock, step 1 and lock again at one period |
| 16 readings of -4 in lock | one loss of lock (cause 1), step 1, lock again at one period |
| 16 readings of -4 in step 4 before lock | one restart at step 1 (cause 1), no loss counted, lock at one period |
| ck_upd at 50, 62.5, 75 MHz | no cal_fail, locked output high after two windows |
| ck_upd at 0, 45, 80, 125 MHz | cal_fail set, locked output low after two windows |
| ck_upd stopped 2 µs inside a window | no cal_fail or restart, locked output low while stopped and high a window after the return |
| the corner's line scaled to 0.8 T at its longest code, 400 MHz | cal_fail, locked output low |
| the corner's line scaled to one period at 600 MHz, C 0 and half its first coarse step in F; after lock the clock falls over 500 updates until C 0, F 60 is one period, then 100 updates, all before the clock watch judges its second window | lock at C 0 with N̂cs derived, a hand-over to C 1, N̂cs measured after it within a zero bin and one code of the line's step across it, lock kept without a restart |

The bench prints one line a case and then `failures` (failed cases) and `reset_unknown_outputs`
(output bits X or Z with rst_n and presetn asserted and every input driven). It exits non-zero only
when it can't run: cocotb or Icarus missing, a compile error, or a simulation that stops before
every case has reported.

