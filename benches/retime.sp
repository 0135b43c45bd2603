* retime: one segment with its register at 600 MHz [B1, O4]. The word steps 0 -> L -> not L -> 0,
* L = (C = 1, F = 16), near the 600 MHz lock point (D = T/4 = 417 ps) at tt; not L toggles all 20
* bits (C = 6, F bits 0, 1 set, thermometer t4..t14 set: any pattern is a legal load). The register
* loads on the segment's own out rising edge; each select (coarse NOR3 outputs sel1..sel8) and switch
* gate (q3..q19) must settle before the next falling edge enters the segment (n0 falling).
* Load events judged: L, loaded on the out edge of a D(0, 0) period, and not L, loaded on the out
* edge of a D(L) period (at ss D(L) exceeds T/4, so that event is harder than lock there). The
* return to 0 is loaded on the out edge of a D(not L) period, longer than T/2: it has no falling edge
* inside its quarter period to race, so it is only run through (runts), not judged.
*   select_margin_ps: worst over the judged loads of t(next n0 fall after the loading out edge)
*                     minus t(last 50 % crossing of any select or switch gate after that edge)
*   settle_ps:        worst over the judged loads of that last crossing minus the loading out edge
*   clk_to_q_ps:      register clock (drv ck branch) rising to q19 rising, at the L -> not L load
*   ck_lag_ps:        out (n1) rising to the register clock rising, at that load
*   runts:            out (n1) pulses, high or low, narrower than T/4 at 50 %, plus any difference
*                     between the numbers of n0 and n1 rising edges, over input edges 3...19 (the
*                     first edges pass the flops' power-up word and are not judged)
* Load events are found by time (the first n1 rise after each word step), not by edge count.
* Driver, supply and n1 load as in benches/seg.sp (drv inverts: the source is low-going).
.include ../cells/segment.sp
.param fclk_mhz=600
.param T={1u/fclk_mhz} t0=1n
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
csup vdd 0 200p
vck ckg 0 pulse({vdd} 0 {t0} 80p 80p {0.5*T-80p} {T})
rck ckg ck_in 50
xdrv ck_in n0 ckdrv vdd 0 drv
* the driving copy's clock branch would clock the previous segment's register: its clock buffer pair
cldck ckdrv 0 6f
xseg n0 n1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 en vdd 0 segment
xnc n1 ncout 0 0 0 vdd vdd vdd vdd 0 coarse
xt1 n1 t1 vdd 0 tap
xt2 n1 t2 vdd 0 tap
ct1 t1 0 10f
ct2 t2 0 10f
ren vdd en 1k
* every word bit through 200 ohm, 80 ps edges; each step 0.8 ns after input edge 6, 11 and 16, so it
* is loaded on the out edge of input edge 7, 12 and 17
vw0 w0 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} {vdd} {t0+11*T+0.8n} {vdd} {t0+11*T+0.8n+80p} 0 {t0+16*T+0.8n} 0 {t0+16*T+0.8n+80p} 0)
rw0 w0 d0 200
vw1 w1 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw1 w1 d1 200
vw2 w2 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw2 w2 d2 200
vw3 w3 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw3 w3 d3 200
vw4 w4 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw4 w4 d4 200
vw5 w5 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} {vdd} {t0+11*T+0.8n} {vdd} {t0+11*T+0.8n+80p} 0 {t0+16*T+0.8n} 0 {t0+16*T+0.8n+80p} 0)
rw5 w5 d5 200
vw6 w6 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} {vdd} {t0+11*T+0.8n} {vdd} {t0+11*T+0.8n+80p} 0 {t0+16*T+0.8n} 0 {t0+16*T+0.8n+80p} 0)
rw6 w6 d6 200
vw7 w7 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} {vdd} {t0+11*T+0.8n} {vdd} {t0+11*T+0.8n+80p} 0 {t0+16*T+0.8n} 0 {t0+16*T+0.8n+80p} 0)
rw7 w7 d7 200
vw8 w8 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} {vdd} {t0+11*T+0.8n} {vdd} {t0+11*T+0.8n+80p} 0 {t0+16*T+0.8n} 0 {t0+16*T+0.8n+80p} 0)
rw8 w8 d8 200
vw9 w9 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw9 w9 d9 200
vw10 w10 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw10 w10 d10 200
vw11 w11 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw11 w11 d11 200
vw12 w12 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw12 w12 d12 200
vw13 w13 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw13 w13 d13 200
vw14 w14 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw14 w14 d14 200
vw15 w15 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw15 w15 d15 200
vw16 w16 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw16 w16 d16 200
vw17 w17 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw17 w17 d17 200
vw18 w18 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw18 w18 d18 200
vw19 w19 0 pwl(0 0 {t0+6*T+0.8n} 0 {t0+6*T+0.8n+80p} 0 {t0+11*T+0.8n} 0 {t0+11*T+0.8n+80p} {vdd} {t0+16*T+0.8n} {vdd} {t0+16*T+0.8n+80p} 0)
rw19 w19 d19 200
.tran 5p {t0+22*T}
.option method=trap
.control
set num_threads=1
run
let vmid = mean(v(vsrc))/2
let tper = 1/600e6
let worst = 1
let wset = 0
let runts = 0
* the two judged load events: the first out edge after the word steps to L and to not L
* (t0 + 6 T + 0.8 ns and t0 + 11 T + 0.8 ns at 600 MHz)
foreach tstep 11.8n 20.1333n
  meas tran tload when v(n1)=$&vmid rise=1 from=$tstep
  let tb = tload + tper
  let tset = tload
  foreach nd xseg.xc.sel1 xseg.xc.sel2 xseg.xc.sel3 xseg.xc.sel4 xseg.xc.sel5 xseg.xc.sel6 xseg.xc.sel7 xseg.xc.sel8 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
    let tl = 0
    meas tran tl when v($nd)=$&vmid cross=LAST from=$&tload to=$&tb
    if tl > tset
      let tset = tl
    end
  end
  meas tran tfall when v(n0)=$&vmid fall=1 from=$&tload
  let m = tfall - tset
  echo "load after word step at $tstep: tload = $&tload settle = $&tset next n0 fall = $&tfall"
  if m < worst
    let worst = m
  end
  if tset - tload > wset
    let wset = tset - tload
  end
end
let select_margin_ps = worst*1e12
let settle_ps = wset*1e12
* clock-to-q at the L -> not L load (q19 rises)
let tw = tload - 0.2n
meas tran tckq trig v(xseg.ck) val=$&vmid rise=1 td=$&tw targ v(q19) val=$&vmid rise=1 td=$&tw
let clk_to_q_ps = tckq*1e12
meas tran tlag trig v(n1) val=$&vmid rise=1 td=$&tw targ v(xseg.ck) val=$&vmid rise=1 td=$&tw
let ck_lag_ps = tlag*1e12
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "ck_lag_ps = $&ck_lag_ps"
echo "settle_ps = $&settle_ps"
echo "select_margin_ps = $&select_margin_ps"
* runts and missing edges over input edges 3...19: n0 rises in [t0 + 3 T - 0.1 ns, t0 + 20 T - 0.1 ns),
* n1 rises in [t0 + 3 T + 0.2 ns, t0 + 20 T + 0.2 ns) (every delay lies between 0.2 ns and T + 0.2 ns)
let wa = 1n + 3*tper
let wb = 1n + 20*tper
let k = 1
let nin = 0
let nout = 0
while k < 25
  let tr = -1
  let tf = -1
  let tr2 = -1
  meas tran tr when v(n1)=$&vmid rise=$&k
  meas tran tf when v(n1)=$&vmid fall=1 from=$&tr
  meas tran tr2 when v(n1)=$&vmid rise=1 from=$&tf
  if tr > wa + 0.2n
    if tr < wb + 0.2n
      let nout = nout + 1
      if tf > tr
        if tf - tr < tper/4
          let runts = runts + 1
        end
        if tr2 > tf
          if tr2 - tf < tper/4
            let runts = runts + 1
          end
        end
      end
    end
  end
  let k = k + 1
end
let k = 1
while k < 25
  let tr = -1
  meas tran tr when v(n0)=$&vmid rise=$&k
  if tr > wa - 0.1n
    if tr < wb - 0.1n
      let nin = nin + 1
    end
  end
  let k = k + 1
end
let runts = runts + abs(nin - nout)
echo "rises in = $&nin out = $&nout"
echo "runts = $&runts"
.endc
.end
