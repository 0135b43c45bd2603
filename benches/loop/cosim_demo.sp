* cosim_demo: picoskew_track co-simulated in ngspice through d_cosim (Icarus, ivlng).
* Run from the project's root after `make build/loop/track_cosim.vvp` (presets C = 3, F = 32,
* Kf = 32/128 = 0.25, Ncs = 24, g = 1/8, so g/Kf = 0.5): a reading of +-2 moves F by -+1 code,
* one update after the edge that registers it.
* ck_upd: 50 MHz, rising at 20, 40, ... ns; rst_n rises at 15 ns; the first edge (20 ns) loads
* the preset. The fake TDC holds q0 q1 high, q6 q7 low, and drives q2 q3 from va, q4 q5 from vb,
* changing 10 ns after each edge; readings at the edges of 20 ... 160 ns:
*   +2(preset edge) +2 +2 0(bubble: q4 q5 high, q2 q3 low) -2 -2 -2 0(plain)
* so F: 32 -> 32 31 30 29 29 30 31 32 while C stays 3, each reading shown on e from its own edge
* and applied at the next; the word is the preset one from time 0.

.param vdd=1.2
vck  ck_upd 0 pulse(0 {vdd} 20n 50p 50p 9.95n 20n)
vrst rst_n  0 pwl(0 0 15n 0 15.05n {vdd})
vhi  hi     0 {vdd}
vlo  lo     0 0
* va: q2 q3; vb: q4 q5; they change at 70, 90 and 150 ns, mid-way between edges
va   va 0 pwl(0 {vdd}  70n {vdd}  70.05n 0   110n 0    110.05n 0    150n 0    150.05n {vdd})
vb   vb 0 pwl(0 {vdd}  70n {vdd}  70.05n {vdd} 90n {vdd} 90.05n 0   150n 0    150.05n 0)

* Analog to digital: a plain threshold at vdd/2, 10 ps delays (the defaults are 1 ns).
abr_in [rst_n ck_upd lo lo vb vb va va hi hi] [d_rst d_ck t7 t6 t5 t4 t3 t2 t1 t0] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* The filter: one input vector {rst_n, ck_upd, tdc[7:0]}, one output vector {e[3:0], word[19:0]},
* each listed MSB first. delay is d_cosim's output delay (default 1 ns).
atrack [d_rst d_ck t7 t6 t5 t4 t3 t2 t1 t0]
+      [e3 e2 e1 e0 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+      track
.model track d_cosim simulation="ivlng" sim_args=["build/loop/track_cosim.vvp"] delay=10p

* Digital to analog, to read the word as voltages.
abr_out [e3 e2 e1 e0 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+       [ve3 ve2 ve1 ve0 v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0]
+       bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f
+      t_rise=10p t_fall=10p

.control
set num_threads=1
tran 50p 175n
* C, F and e as numbers (a bit is 1 V)
let cc = v(v0) + 2*v(v1) + 4*v(v2)
let ff = v(v3) + 2*v(v4) + 4*(v(v5)+v(v6)+v(v7)+v(v8)+v(v9)+v(v10)+v(v11)+v(v12)+v(v13)+v(v14)+v(v15)+v(v16)+v(v17)+v(v18)+v(v19))
let ee = v(ve0) + 2*v(ve1) + 4*v(ve2) - 8*v(ve3)
* Sampled 10 ns after the reset's start and after each edge
let tchk = vector(9)
let tchk = 10n + 20n*tchk
let fexp = vector(9)
let fexp[0] = 32
let fexp[1] = 32
let fexp[2] = 31
let fexp[3] = 30
let fexp[4] = 29
let fexp[5] = 29
let fexp[6] = 30
let fexp[7] = 31
let fexp[8] = 32
let eexp = vector(9)
let eexp[0] = 0
let eexp[1] = 2
let eexp[2] = 2
let eexp[3] = 2
let eexp[4] = 0
let eexp[5] = -2
let eexp[6] = -2
let eexp[7] = -2
let eexp[8] = 0
let bad = 0
let k = 0
while k < 9
  let tk = tchk[k]
  meas tran c_k find cc at=$&tk
  meas tran f_k find ff at=$&tk
  meas tran e_k find ee at=$&tk
  let fe = fexp[k]
  let ex = eexp[k]
  let ok = abs(c_k - 3) lt 0.01 and abs(f_k - fe) lt 0.01 and abs(e_k - ex) lt 0.01
  if ok
    echo "t = $&tk: C = $&c_k F = $&f_k e = $&e_k"
  else
    echo "MISS t = $&tk: C = $&c_k F = $&f_k e = $&e_k, expected C = 3 F = $&fe e = $&ex"
    let bad = bad + 1
  end
  let k = k + 1
end
* ngspice reads < and > on a command line as redirections: the tests use lt, gt, eq.
if bad eq 0
  echo "cosim-demo: PASS (9 samples)"
else
  echo "cosim-demo: FAIL ($&bad of 9 samples)"
  quit 1
end
quit 0
.endc
.end
