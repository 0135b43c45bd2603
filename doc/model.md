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

The TDC step t_TDC is the mean spacing. The chain's offset against ref is not measured by the block
run and is taken as zero, which moves the lock point but not the loop's dynamics.

### 1.3 Logic

A reading taken at update n belongs to the word set at update n - 1. The filter keeps acc in 6.4
fixed point (F + n/16) and, on a nonzero reading, steps

    acc[n] = sat( acc[n-1] - sgn(e) round( |e| 2^(11 - gain_sh) / Kf_code ) )

in acc LSBs, with halves rounded away from zero, Kf_code = 128 K̂f (a code of 0 is read as 1), and
saturation at 0 and 63 + 15/16. In the same update, F < 8 hands down (C - 1, acc + 16 N̂cs) and
F > 55 hands up (C + 1, acc - 16 N̂cs), each saturated again, and C saturates at 0 and 7. A zero
reading changes nothing.

Small-signal, with K = (∂L_r/∂F)/t_TDC the line's gain in TDC steps per fine code and g = 2^-gain_sh,
the line error e_L obeys e_L[n] = (1 - G) e_L[n-1] with

    G = g K / K̂f

so the transfer from the clock period to the line delay is H(z) = G / (1 - (1 - G) z^-1).

## 2 Sequencer

Every restart enters at step 1. In steps 2 and 3 each new code is held for two updates and only the
second reading after it is used. Early is e ≤ -1, late is every other reading (a zero too).

The steps run as the following table states.

| step | action | leaves when |
|---|---|---|
| 1 reset | C = 0, F = 0, acc cleared, K̂f = 64/128 | after 4 updates |
| 2 coarse search | C = 0, 1, 2 … with F = 0 | the first late reading after an early one (C* = C), or C = 7 without a stop |
| 3a first crossing | at C_a = C* - 1 (7 without a stop) from F = 0, the filter without hand-over and with the default K̂f | a zero reading: F1 = F |
| 3b slope | probes 13 codes F1 - 6 … F1 + 6, shifted inside 0 … 63 | K̂f = least-squares slope of e over F, readings with \|e\| ≤ 3 only |
| 3c second crossing | at C_a - 1 from F1 + N̂p if F1 + N̂p ≤ 59, else at C_a + 1 from F1 - N̂p if F1 - N̂p ≥ 4, with N̂p = round(8/K̂f) | a zero reading: N̂cs = \|F2 - F1\| |
| 3c fallback | no pair fits: N̂cs = N̂p | at once, tracking from (C_a, F1) |
| 4 tracking | the filter with K̂f and N̂cs, from the last crossing found | lock after 16 updates in a row with \|e\| ≤ 1; 16 in a row with \|e\| = 4 restarts at step 1 |

The slope is computed in integers as

    Kf_code = floor( (256 (n ΣFe - ΣF Σe) + D) / (2 D) ),   D = n ΣF² - (ΣF)²

so it is rounded to the nearest 1/128 with halves up. N̂p uses the chain's designed coarse step of
2 t_TDC a segment: K̂f counts the whole line, so a coarse step is 8 TDC steps of the line.

The sequencer raises cal_fail, and freezes the codes, on any of the following:
- a crossing search still early at F = 63 or still late at F = 0,
- no zero reading within 32 held codes of a crossing search,
- fewer than 5 probe readings with |e| ≤ 3,
- Kf_code outside 32 … 127 (0.25 … 0.99 TDC step per code),
- N̂cs outside 8 … 48, the range in which every hand-over lands inside F 8 … 55.

## 3 Figures

The model bench prints the following figures at its corner.

| figure | definition |
|---|---|
| fine_step_tdc | largest whole-line move of one fine code, 4 \|D(C, F + 1) - D(C, F)\| / t_TDC, over C 0 … 7, F 0 … 62 and both edges; step 3 walks the whole fine range, so every code counts |
| lock_time_us | N · 8 / f_clk at 400 MHz, with N the ck_upd edges from the release of reset up to the one at which locked is asserted |
| bandwidth_mhz | -3 dB frequency of H(z) at the update rate f_clk/8, with G linearised at the lock code after a cold start; highest over 400 … 600 MHz in 2 MHz steps |

A cold start that raises cal_fail, does not lock within 400 updates, or locks with the line more
than 5 % away from one period fails the bench. The bench also prints t_TDC, the zero bin's width,
the gains and codes reached at 400 MHz, the largest K̂f error against K at the lock code, and the
number of clock frequencies that used the N̂cs fallback.

## 4 Limits of the model

- The segments are equal and carry no mismatch.
- A word acts on the line from the update after it is set; the timing of the load within the
  update is not modelled.
- n0's duty cycle comes from the line block run, whose clock is 250 MHz.
- The clock watch, hold, bypass and override are not modelled, nor is the measurement of N̂cs at the
  first upward hand-over after the fallback.
- With n0 high for half a period, a line of 3T/2 puts n4's falling edge on ref's edge and reads
  zero. The point is unstable, because the falling edge's reading has the opposite slope, but the
  zero bin holds it: a loop stepped onto it (for example locked at 400 MHz and resumed at 600 MHz)
  stays there with locked high. The restart on a clock count that moves by more than 15 % keeps the
  logic off it.
