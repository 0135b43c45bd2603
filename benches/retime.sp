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
* Enable case: a second copy (its own supply, the same clock source) with en made as dll_core
* makes it: a kit flop clocked on n1's second tap (n1 falling) whose D plays div8's (c = 6) window,
* one period in eight, then a second one clocked on n1 rising (the tap inverted). Enabled edges: the
* out edges of input edges 2 (power-up, not judged), 10 and 18. The word steps 0 -> L 0.8 ns after input edge 4, L -> W 0.8 ns after edge 12 and W -> L
* 0.8 ns after edge 19, each while en is low, so it reaches q only at the next enabled edge.
* W = (C = 2, F = 15) uses thermometer bits t4..t6, none of L's, so 11 bits toggle at edge 18
* (every unit is equal, so the delay is F's). q is read as a word 50 ps before each register clock
* rise (a bit between vdd/4 and 3 vdd/4 reads as a bad word).
*   en_missed_loads:   enabled edges (10, 18) after which q is not the word at d
*   en_spurious_loads: edges 3...20 with en low after which q changed
*   en_settle_ps:      worst over edges 10 and 18 of the register clock rise minus en's and enb's
*                      50 % crossing before it, for the leading (en rising) and trailing (en
*                      falling, judged at the next edge) transitions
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

* enable case
* its supply ramps up from 0 over the first 0.5 ns: with the enable flop and 20 more flops held at
* the operating point, Newton found none at ff and tt; the copy powers up before input edge 0
vsupe vsrce 0 pwl(0 0 0.5n {vdd})
rsupe vsrce vdde 1
csupe vdde 0 200p
rcke ckg cke_in 50
xdrve cke_in ne0 ckdrve vdde 0 drv
cldcke ckdrve 0 6f
xsege ne0 ne1 de0 de1 de2 de3 de4 de5 de6 de7 de8 de9 de10 de11 de12 de13 de14 de15 de16 de17 de18 de19
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 qe9 qe10 qe11 qe12 qe13 qe14 qe15 qe16 qe17 qe18 qe19 ene vdde 0 segment
xnce ne1 ncoute 0 0 0 vdde vdde vdde vdde 0 coarse
xt1e ne1 te1 vdde 0 tap
ct1e te1 0 10f
xt2e ne1 te2 vdde 0 tap
* load enable as in dll_core: (c = 6) high from 0.8 ns after input edge k - 2 to 0.8 ns after edge
* k - 1, k = 2, 10, 18, taken on n1 falling, then on n1 rising
ven6 en6 0 pulse(0 {vdd} {t0+0.8n} 80p 80p {T-80p} {8*T})
xena ena enab te2 en6 vdde vdde 0 sg13g2_dfrbp_1
xt1re t1re te2 vdde 0 sg13g2_inv_1
xenff ene eneb t1re ena vdde vdde 0 sg13g2_dfrbp_2
* word: L bits, W bits, the rest at 0, each bit through 200 ohm
vwl wl 0 pwl(0 0 {t0+4*T+0.8n} 0 {t0+4*T+0.8n+80p} {vdd} {t0+12*T+0.8n} {vdd} {t0+12*T+0.8n+80p} 0 {t0+19*T+0.8n} 0 {t0+19*T+0.8n+80p} {vdd})
vww ww 0 pwl(0 0 {t0+12*T+0.8n} 0 {t0+12*T+0.8n+80p} {vdd} {t0+19*T+0.8n} {vdd} {t0+19*T+0.8n+80p} 0)
rwe0 wl de0 200
rwe1 ww de1 200
rwe2 0 de2 200
rwe3 ww de3 200
rwe4 ww de4 200
rwe5 wl de5 200
rwe6 wl de6 200
rwe7 wl de7 200
rwe8 wl de8 200
rwe9 ww de9 200
rwe10 ww de10 200
rwe11 ww de11 200
rwe12 0 de12 200
rwe13 0 de13 200
rwe14 0 de14 200
rwe15 0 de15 200
rwe16 0 de16 200
rwe17 0 de17 200
rwe18 0 de18 200
rwe19 0 de19 200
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
* enable case: register clock rises, q words, loads
let ewl = 481
let eww = 3610
let missed = 0
let spurious = 0
let prev = -2
let k = 3
while k < 22
  let tfrom = 1n + k*tper
  meas tran tck when v(xsege.ck)=$&vmid rise=1 from=$&tfrom
  let ts = tck - 50p
  let code = 0
  let wgt = 1
  let bad = 0
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    meas tran qv find v(qe$b) at=$&ts
    if qv > vmid
      let code = code + wgt
    end
    if qv > vmid/2
      if qv < 1.5*vmid
        let bad = 1
      end
    end
    let wgt = 2*wgt
  end
  if bad > 0
    let code = -1
  end
  echo "enable case: word before edge $&k reads $&code"
  if k eq 11
    if abs(code - ewl) > 0.5
      let missed = missed + 1
    end
  end
  if k eq 19
    if abs(code - eww) > 0.5
      let missed = missed + 1
    end
  end
  if k > 3
    if k ne 11
      if k ne 19
        if abs(code - prev) > 0.5
          let spurious = spurious + 1
        end
      end
    end
  end
  let prev = code
  let k = k + 1
end
let en_missed_loads = missed
let en_spurious_loads = spurious
* en and enb against the enabled edge (leading) and the edge after it (trailing); a missing crossing
* counts as a whole period late
let wen = 1
foreach ke 10 18
  let tfrom = 1n + ($ke - 1)*tper
  meas tran tck0 when v(xsege.ck)=$&vmid rise=1 from=$&tfrom
  let tfrom = 1n + $ke*tper
  meas tran tck1 when v(xsege.ck)=$&vmid rise=1 from=$&tfrom
  let tfrom = 1n + ($ke + 1)*tper
  meas tran tck2 when v(xsege.ck)=$&vmid rise=1 from=$&tfrom
  let ten_rise = -1
  let tenb_fall = -1
  let ten_fall = -1
  let tenb_rise = -1
  meas tran ten_rise when v(ene)=$&vmid rise=1 from=$&tck0
  meas tran tenb_fall when v(xsege.xf.enb)=$&vmid fall=1 from=$&tck0
  meas tran ten_fall when v(ene)=$&vmid fall=1 from=$&tck1
  meas tran tenb_rise when v(xsege.xf.enb)=$&vmid rise=1 from=$&tck1
  let m1 = -tper
  let m2 = -tper
  let m3 = -tper
  let m4 = -tper
  if ten_rise > 0
    let m1 = tck1 - ten_rise
  end
  if tenb_fall > 0
    let m2 = tck1 - tenb_fall
  end
  if ten_fall > 0
    let m3 = tck2 - ten_fall
  end
  if tenb_rise > 0
    let m4 = tck2 - tenb_rise
  end
  let p1 = m1*1e12
  let p2 = m2*1e12
  let p3 = m3*1e12
  let p4 = m4*1e12
  echo "enable case, edge $ke: margins (ps) en rise $&p1, enb fall $&p2, en fall $&p3, enb rise $&p4"
  foreach mv m1 m2 m3 m4
    if $mv < wen
      let wen = $mv
    end
  end
end
let en_settle_ps = wen*1e12
echo "en_missed_loads = $&en_missed_loads"
echo "en_spurious_loads = $&en_spurious_loads"
echo "en_settle_ps = $&en_settle_ps"
.endc
.end
