* div8 bench: the divider clocked through two taps at 600 and 400 MHz (one copy each), 80 ps
* source edges through 50 ohm; each clock runs 48 edges, parks HIGH for 2 us, runs 24 edges,
* parks LOW for 2 us, runs 24 edges.  Prints count_errors, settle_ps (ck edge at the divider's
* input to the last count bit at 90 % of its swing, worst edge, both clocks), spurious_edges
* (crossings of out or any count bit inside the two parks) and the out fraction that
* follows s2.
.param ta = 1n
.param t6 = {1e-6/600}
.param t4 = {1e-6/400}
.param park = 2u
* the control section reads vddc
.csparam vddc = {vdd}

* supply: 1 ohm and 200 pF, as every bench of the project
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
csup vdd 0 200p

* ---- 600 MHz copy -------------------------------------------------------------
* burst 1, 48 pulses
va6 a6 0 pulse(0 {vdd} {ta} 80p 80p {t6/2-80p} {t6} 48)
* park high: one pulse 2 us long, starting one period after burst 1
vb6 b6 a6 pulse(0 {vdd} {ta+48*t6} 80p 80p {park} 1 1)
* burst 2 (24 pulses) after the park, then parked low until burst 3
vc6 c6 b6 pulse(0 {vdd} {ta+49*t6+park+t6} 80p 80p {t6/2-80p} {t6} 24)
vd6 src6 c6 pulse(0 {vdd} {ta+74*t6+2*park+t6} 80p 80p {t6/2-80p} {t6} 24)
rs6 src6 p6 50
xt6a p6 q6 vdd 0 tap
xt6b q6 ck6 vdd 0 tap
xd6 ck6 out6 s06 s16 s26 vdd 0 div8

* ---- 400 MHz copy -------------------------------------------------------------
va4 a4 0 pulse(0 {vdd} {ta} 80p 80p {t4/2-80p} {t4} 48)
vb4 b4 a4 pulse(0 {vdd} {ta+48*t4} 80p 80p {park} 1 1)
vc4 c4 b4 pulse(0 {vdd} {ta+49*t4+park+t4} 80p 80p {t4/2-80p} {t4} 24)
vd4 src4 c4 pulse(0 {vdd} {ta+74*t4+2*park+t4} 80p 80p {t4/2-80p} {t4} 24)
rs4 src4 p4 50
xt4a p4 q4 vdd 0 tap
xt4b q4 ck4 vdd 0 tap
xd4 ck4 out4 s04 s14 s24 vdd 0 div8

.options method=trap
* 20 ps maximum step: edges are resolved by the truncation-error control
.tran 20p {ta+100*t4+2*park+2n}

.control
set num_threads=1
run
let vh = vddc/2
let v90 = 0.9*vddc
let v10 = 0.1*vddc
let errs = 0
let settle = 0
let spur = 0
let outmis = 0
foreach f 6 4
  let per = 1e-6/($f*100)
  * 97 rising edges: 48 + the park-high edge + 24 + 24
  let tk = vector(99)
  let k = 1
  while k le 97
    let tx = 0
    meas tran tx when v(ck$f)=$&vh rise=$&k
    let tk[k] = tx
    let k = k + 1
  end
  * count after each edge, read 20 ps before the next edge (0.9 T after the last one)
  let cprev = -1
  let k = 1
  while k le 97
    let tke = tk[k]
    if k lt 97
      let ts = tk[k+1] - 20p
      let tn = tk[k+1]
    else
      let ts = tke + per*0.9
      let tn = tke + per
    end
    meas tran b0 find v(s0$f) at=$&ts
    meas tran b1 find v(s1$f) at=$&ts
    meas tran b2 find v(s2$f) at=$&ts
    meas tran bo find v(out$f) at=$&ts
    let c = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh)
    if cprev ge 0
      let cexp = (cprev + 1) % 8
      if c ne cexp
        let errs = errs + 1
        echo "count error at $f 00 MHz, edge $&k: $&cprev -> $&c"
      end
    end
    if (bo gt vh) ne (b2 gt vh)
      let outmis = outmis + 1
    end
    let cprev = c
    * settle: latest 90 % point of any bit that moved on this edge, before the next edge
    foreach b s0 s1 s2
      let tr = 0
      let tf = 0
      meas tran tr when v($b$f)=$&v90 rise=1 from=$&tke to=$&tn
      meas tran tf when v($b$f)=$&v10 fall=1 from=$&tke to=$&tn
      foreach tt tr tf
        let d = $tt - tke
        if (d gt 0) and (d lt per) and (d gt settle)
          let settle = d
        end
      end
    end
    let k = k + 1
  end
  * spurious: any crossing of out or a count bit inside a park (from one period after the
  * park's own edge to 10 ps before the next edge)
  let h0 = tk[49] + per
  let h1 = tk[50] - 10p
  let l0 = tk[73] + per
  let l1 = tk[74] - 10p
  foreach b out s0 s1 s2
    let nh1 = 0
    meas tran nh1 when v($b$f)=$&vh cross=1 from=$&h0 to=$&h1
    if nh1 gt 0
      let spur = spur + 1
      echo "spurious crossing of $b at $f 00 MHz, park high, t = $&nh1"
    end
    let nl1 = 0
    meas tran nl1 when v($b$f)=$&vh cross=1 from=$&l0 to=$&l1
    if nl1 gt 0
      let spur = spur + 1
      echo "spurious crossing of $b at $f 00 MHz, park low, t = $&nl1"
    end
  end
end
* stage delays at 600 MHz (50 % points, after edge 16), for the behavioural model
let tk16 = 1e-9 + 16e-6/600 - 0.3e-9
meas tran tcka when v(ck6)=$&vh rise=1 from=$&tk16
meas tran ts0a when v(s06)=$&vh cross=1 from=$&tcka
meas tran ts0f when v(s06)=$&vh fall=1 from=$&tcka
meas tran ts1a when v(s16)=$&vh cross=1 from=$&ts0f
meas tran ts1f when v(s16)=$&vh fall=1 from=$&ts0f
meas tran ts2a when v(s26)=$&vh cross=1 from=$&ts1f
meas tran touta when v(out6)=$&vh cross=1 from=$&ts2a
let d01 = (ts0a - tcka)*1e12
let d12 = (ts1a - ts0f)*1e12
let d23 = (ts2a - ts1f)*1e12
let d3o = (touta - ts2a)*1e12
echo "d_ck_s0_ps = $&d01"
echo "d_s0_s1_ps = $&d12"
echo "d_s1_s2_ps = $&d23"
echo "d_s2_out_ps = $&d3o"
let settle_ps = settle*1e12
let settle_frac = settle/(0.6e-6/600)
echo "count_errors = $&errs"
echo "out_mismatch = $&outmis"
echo "settle_ps = $&settle_ps"
echo "settle_over_0p6T_600 = $&settle_frac"
echo "spurious_edges = $&spur"
.endc
.end
