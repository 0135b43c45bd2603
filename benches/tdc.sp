* tdc bench: the tdc between two clock paths as in dll_core (source, 80 ps edges, 50 ohm, two
* taps to an n-like node that also carries a second tap and a segment input, then the branch tap).
* The line's edge walks from -260 ps to +262 ps against the reference (500 MHz), one step a cycle:
* 10 ps a step over the ends (outside +-200 ps, where the code is saturated at every corner), 3 ps a
* step across the bins.  en runs as in the loop: high around one ckr edge in eight.
* Prints dc_ps (the real coarse cell's step: in -> b delay at C = 1 minus C = 0, driven by a tap
* from n0, out loaded by 10 fF), t_tdc_ps, dc_over_ttdc, offset_ps (centre of the bin ones = 4, n4
* delay relative to n0), bin_min_ps, bin_max_ps, bubbles (cycles whose word is no thermometer),
* register_errors, reg_hold_margin_ps (the lone saff's clock-to-q with full-swing inputs, its
* fastest, minus the register's closing time: ckb at vdd/2, both from ckr), and a lone saff's clock-to-q and systematic input offset, clocked by ckr.
* After the sweep the line jumps back to -260 ps, so one more load turns every register bit from 1 to
* 0. reg_ckq_rise_ps and reg_ckq_fall_ps are the register's slowest clock-to-q (ckr to q at vdd/2,
* q loaded by its wire estimate), rising over the sweep's loads and falling at that last load.
.include ../cells/tdc.sp
.param tper = 2n
.param t0 = 2n
* sweep: 6 cycles of 10 ps, 134 of 3 ps, 6 of 10 ps, then 5 cycles early for the falling load
.param ncyc = 146
.param nxcyc = 151
.param tend = {t0 + (nxcyc+2)*tper}
* C of the coarse cell goes 0 -> 1 between cycle 72 and 73
.param tsw = {t0 + 72*tper + tper/4}
* the control section reads these
.csparam ncyc = {ncyc}
.csparam nxcyc = {nxcyc}
.csparam tper = {tper}
.csparam vddc = {vdd}

vsup vsrc 0 {vdd}
rsup vsrc vdd 1
csup vdd 0 200p

* ---- reference side: n0 ---------------------------------------------------------------------
vr sr 0 pulse(0 {vdd} {t0} 80p 80p {tper/2-80p} {tper})
rr sr pr 50
xr1 pr n0b vdd 0 tap
xr2 n0b n0 vdd 0 tap
* n0's other loads: the second (dummy) tap, and a segment input, estimated 10 fF
xr3 n0 n0x vdd 0 tap
c_n0seg n0 0 10f
xr4 n0 ref vdd 0 tap

* ---- line side: n4, its rising edge at t0 + k tper + dl(k), dl from the pwl (volts = ns) ------
* The jump back is placed 1.5 ns into cycle 147, where the line is low at both ends and between.
vdel del 0 pwl(0 -0.26 {t0+6*tper} -0.2 {t0+140*tper} 0.202 {t0+146*tper} 0.262
+ {t0+147*tper+1.475n} 0.262 {t0+147*tper+1.525n} -0.26 {t0+200*tper} -0.26)
bl sl 0 v = (time - {t0} - v(del)*1e-9) < 0 ? 0 :
+ ( ((time - {t0} - v(del)*1e-9)/{tper} - floor((time - {t0} - v(del)*1e-9)/{tper}))*{tper} < {tper/2} ?
+   {vdd}*min(1, ((time - {t0} - v(del)*1e-9)/{tper} - floor((time - {t0} - v(del)*1e-9)/{tper}))*{tper}/80e-12) :
+   {vdd}*max(0, 1 - (((time - {t0} - v(del)*1e-9)/{tper} - floor((time - {t0} - v(del)*1e-9)/{tper}))*{tper} - {tper/2})/80e-12) )
rl sl pl 50
xl1 pl n4b vdd 0 tap
xl2 n4b n4 vdd 0 tap
xl3 n4 n4x vdd 0 tap
c_n4seg n4 0 10f
xl4 n4 in vdd 0 tap

* ---- en: high from T/2 before a ckr edge to T/2 after it, one edge in eight -------------------
ve se 0 pulse(0 {vdd} {t0+7*tper-tper/2} 80p 80p {tper-80p} {8*tper})
re se pe 50
xe1 pe eb vdd 0 tap
xe2 eb en vdd 0 tap

xt in ref en q0 q1 q2 q3 q4 q5 q6 q7 ckr vdd 0 tdc
* ckr also clocks div8 and the retiming decode in dll_core
c_ckrext ckr 0 30f

* ---- dc: the real coarse cell, driven from n0 by a tap, a and b loaded by 10 fF; C = 0, then 1 --
xdr n0 cin vdd 0 tap
vs0 ss0 0 pulse(0 {vdd} {tsw} 80p 80p 1u 2u)
vsb0 ssb0 0 pulse({vdd} 0 {tsw} 80p 80p 1u 2u)
rs0 ss0 cs0 1k
rsb0 ssb0 csb0 1k
* the exit node b is inverted from in
xco cin ca cout cs0 0 0 csb0 vdd vdd vdd 0 coarse
c_ca ca 0 10f
c_cout cout 0 10f

* ---- lone saff on ckr: clock-to-q with full-swing inputs that swap every cycle -----------------
vdd_ sdd 0 pulse(0 {vdd} {t0+tper/2} 80p 80p {tper-80p} {2*tper})
rdd sdd pdd 50
xdd1 pdd sd vdd 0 tap
xdd2 sd sdb vdd 0 tap
xsk sd sdb ckr qk qkb vdd 0 saff
c_qk qk 0 3f

* ---- lone saff on ckr: input offset, d - db ramps -20 -> +20 -> -20 mV about 0.6 V ----------
vcm vcm 0 {vdd/2}
vdp sdp vcm pwl(0 -10m 10n -10m {t0+70*tper} 10m {t0+140*tper} -10m)
vdn sdn vcm pwl(0 10m 10n 10m {t0+70*tper} -10m {t0+140*tper} 10m)
rdp sdp dp 1k
rdn sdn dn 1k
xso dp dn ckr qo qob vdd 0 saff

.options method=trap trtol=1
* 50 ps maximum step in the quiet half cycles; edges are resolved by the truncation-error control,
* tightened (trtol = 1): with the default trtol a tune run (tt) read the coarse step 88.6 ps at a
* 50 ps maximum step against 75.8 ps at 5 ps; with trtol = 1 at 50 ps it read 76.1 ps
.tran 50p {tend}

.control
set num_threads=1
run
let n = ncyc
let vh = vddc/2
let tp = tper
let tmid = 2n + 70*tper
let tlast = 2n + 140*tper
* per cycle k: delay of n4's rise after n0's rise; ones of the 8 saffs read T/2 after ckr's rise
let dl = vector(n)
let ones = vector(n)
let code = vector(n)
let bub = 0
let k = 0
while k lt n
  let kp = k + 1
  meas tran ta when v(n0)=$&vh rise=$&kp
  meas tran tb when v(n4)=$&vh rise=$&kp
  meas tran tc when v(ckr)=$&vh rise=$&kp
  let dl[k] = tb - ta
  let tr = tc + tp/2
  let o = 0
  let cw = 0
  let prev = 0
  let bad = 0
  foreach b 0 1 2 3 4 5 6 7
    meas tran sv find v(xt.s$b) at=$&tr
    let bit = sv gt vh
    let o = o + bit
    let cw = cw + bit * 2^$b
    if (bit eq 0) and (prev eq 1)
      let bad = 1
    end
    let prev = bit
  end
  let ones[k] = o
  let code[k] = cw
  let bub = bub + bad
  let k = k + 1
end
* bin edges by counting: edge m = delay below which ones <= m, robust to a bubble
* (the sweep is monotonic: edge m lies between the last cycle with ones <= m and the next one)
let edge = vector(8)
let m = 0
while m lt 8
  let cnt = mean(ones le m)*n
  let ka = cnt - 1
  let kb = cnt
  let edge[m] = (dl[ka] + dl[kb])/2
  let m = m + 1
end
let e0 = edge[0]
let e3 = edge[3]
let e4 = edge[4]
let e7 = edge[7]
let ttdc = (e7 - e0)/7
let offs = (e3 + e4)/2
let bmin = 1
let bmax = 0
let m = 1
while m lt 8
  let ea = edge[m-1]
  let eb = edge[m]
  let w = eb - ea
  let wps = w*1e12
  echo "bin ones=$&m width_ps = $&wps"
  if w lt bmin
    let bmin = w
  end
  if w gt bmax
    let bmax = w
  end
  let m = m + 1
end

* register: loads the saff word on the ckr edge when en = 1, holds otherwise; clock-to-q of each bit
* that a load turns
let nx = nxcyc
let regerr = 0
let loads = 0
let rlast = 0
let qnow = vector(8)
let qlast = vector(8)
let cqrise = 0
let cqfall = 0
let nrise = 0
let nfall = 0
let nbad = 0
let k = 1
while k le nx
  let kp = k + 1
  meas tran tc when v(ckr)=$&vh rise=$&kp
  meas tran te find v(en) at=$&tc
  let tr = tc + tp/2
  let rw = 0
  foreach b 0 1 2 3 4 5 6 7
    meas tran rv find v(q$b) at=$&tr
    let rw = rw + (rv gt vh) * 2^$b
    let qnow[$b] = rv gt vh
  end
  if (k gt 8) and (te gt vh)
    foreach b 0 1 2 3 4 5 6 7
      if qnow[$b] ne qlast[$b]
        let tq = 0
        meas tran tq when v(q$b)=$&vh cross=1 from=$&tc to=$&tr
        let cq = tq - tc
        if cq le 0
          let nbad = nbad + 1
        else
          if qnow[$b] gt 0
            let nrise = nrise + 1
            if cq gt cqrise
              let cqrise = cq
            end
          else
            let nfall = nfall + 1
            if cq gt cqfall
              let cqfall = cq
            end
          end
        end
      end
    end
  end
  let qlast = qnow
  if (k ge n) and (te gt vh) and (rw ne 0)
    let regerr = regerr + 1
  end
  if (k gt 8) and (k lt n)
    if te gt vh
      let loads = loads + 1
      let cprev = code[k-1]
      if rw ne cprev
        let regerr = regerr + 1
      end
    else
      if rw ne rlast
        let regerr = regerr + 1
      end
    end
  end
  let rlast = rw
  let k = k + 1
end

* dc: coarse in -> out at C = 1 (cycle 100) minus C = 0 (cycle 20), rising and falling
meas tran ci0 when v(cin)=$&vh rise=20
meas tran cj0 when v(cin)=$&vh fall=20
meas tran ci1 when v(cin)=$&vh rise=100
meas tran cj1 when v(cin)=$&vh fall=100
meas tran co0 when v(cout)=$&vh fall=1 from=$&ci0
meas tran cp0 when v(cout)=$&vh rise=1 from=$&cj0
meas tran co1 when v(cout)=$&vh fall=1 from=$&ci1
meas tran cp1 when v(cout)=$&vh rise=1 from=$&cj1
let dr0 = co0 - ci0
let df0 = cp0 - cj0
let dr1 = co1 - ci1
let df1 = cp1 - cj1
let dc = (dr1 - dr0 + df1 - df0)/2
* ref path at cycle 20 (n0 rising; ref falling)
meas tran tref when v(ref)=$&vh fall=20
meas tran tck when v(ckr)=$&vh rise=20
let ref_ckr = (tck - tref)*1e12
* register closing time: its master gates shut when ckb has fallen (their pmos halves take ck itself)
meas tran tcb when v(xt.xreg.ckb)=$&vh fall=1 from=$&tck
let tclose = (tcb - tck)*1e12

* lone saff clock-to-q from ckr, q rising and falling, after 20 cycles
meas tran tqr when v(qk)=$&vh rise=10
meas tran tqf when v(qk)=$&vh fall=10
let tqr0 = tqr - tp
let tqf0 = tqf - tp
meas tran tkr when v(ckr)=$&vh rise=1 from=$&tqr0
meas tran tkf when v(ckr)=$&vh rise=1 from=$&tqf0
let cqr = (tqr - tkr)*1e12
let cqf = (tqf - tkf)*1e12
let cqmin = cqr
if cqf lt cqr
  let cqmin = cqf
end
let holdm = cqmin - tclose
* lone saff offset: the differential input when qo first flips each way
meas tran tup when v(qo)=$&vh rise=1 from=10n to=$&tmid
meas tran tdn when v(qo)=$&vh fall=1 from=$&tmid to=$&tlast
let vup = -20m + 40m*(tup - 10n)/(tmid - 10n)
let vdn = 20m - 40m*(tdn - tmid)/(tlast - tmid)
let offmv = 1e3*(vup + vdn)/2
let hystmv = 1e3*(vup - vdn)

let ttdc_ps = ttdc*1e12
let offs_ps = offs*1e12
let bmin_ps = bmin*1e12
let bmax_ps = bmax*1e12
let e0_ps = e0*1e12
let e7_ps = e7*1e12
let dc_ps = dc*1e12
let ratio = dc/ttdc
echo "dc_ps = $&dc_ps"
echo "t_tdc_ps = $&ttdc_ps"
echo "dc_over_ttdc = $&ratio"
echo "offset_ps = $&offs_ps"
echo "bin_min_ps = $&bmin_ps"
echo "bin_max_ps = $&bmax_ps"
echo "edge0_ps = $&e0_ps"
echo "edge7_ps = $&e7_ps"
echo "bubbles = $&bub"
echo "register_loads = $&loads"
echo "register_errors = $&regerr"
* a register bit that never turned both ways, or a turn not found, leaves no clock-to-q
let cqr_ps = cqrise*1e12
let cqf_ps = cqfall*1e12
echo "reg_ckq_edges: $&nrise rising, $&nfall falling, $&nbad not found"
if (nrise ge 8) and (nfall ge 8) and (nbad eq 0)
  echo "reg_ckq_rise_ps = $&cqr_ps"
  echo "reg_ckq_fall_ps = $&cqf_ps"
end
echo "reg_close_ps = $&tclose"
echo "reg_hold_margin_ps = $&holdm"
echo "ref_to_ckr_ps = $&ref_ckr"
echo "saff_ckq_rise_ps = $&cqr"
echo "saff_ckq_fall_ps = $&cqf"
echo "saff_offset_mv = $&offmv"
echo "saff_hysteresis_mv = $&hystmv"
.endc
.end
