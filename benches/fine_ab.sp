* fine_ab.sp  Loads on a and b of the fine cell
* ------------------------------------------------------------------------------------------------
* The register is loaded with every unit off (don = 0), then on (don = 1). Each node in turn is
* ramped from 0.2 vdd to 0.8 vdd in 1 ns while the other is held, and the charge its source gives
* over the ramp and 0.3 ns after it, over the swing, is its load. Prints ca_off_ff, cb_off_ff,
* ca_on_ff, cb_on_ff and ab_mismatch_pct, the larger of |ca - cb| over their mean, off and on.
.param don=0

vsup vdd 0 {vdd}
xf a b ckt eni eno d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb0 qb1 qb2 vdd 0 fine

* register clock: three rising edges; the first sets en, the second loads the word
vckt ckt 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0
+ 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0)
veni eni 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 {don*vdd}
vd4 d4 0 {don*vdd}
vd5 d5 0 {don*vdd}
vd6 d6 0 {don*vdd}
vd7 d7 0 {don*vdd}
vd8 d8 0 {don*vdd}
vd9 d9 0 {don*vdd}
vd10 d10 0 {don*vdd}
vd11 d11 0 {don*vdd}
vd12 d12 0 {don*vdd}
vd13 d13 0 {don*vdd}
vd14 d14 0 {don*vdd}
vd15 d15 0 {don*vdd}
vd16 d16 0 {don*vdd}
vd17 d17 0 {don*vdd}
vd18 d18 0 {don*vdd}
vd19 d19 0 {don*vdd}

* ramps: a at 8 ns with b held low, b at 10 ns with a held high
va a 0 pwl(0 {0.2*vdd} 8n {0.2*vdd} 9n {0.8*vdd})
vb b 0 pwl(0 {0.2*vdd} 10n {0.2*vdd} 11n {0.8*vdd})

.control
set num_threads=1

* units off
tran 20p 11.5n
meas tran qa integ i(va) from=7.9n to=9.3n
meas tran qb integ i(vb) from=9.9n to=11.3n
meas tran va1 find v(a) at=7.9n
meas tran va2 find v(a) at=9.3n
meas tran vb1 find v(b) at=9.9n
meas tran vb2 find v(b) at=11.3n
meas tran qoff find v(q19) at=7.9n
let ca_off_ff = -qa / (va2 - va1) * 1e15
let cb_off_ff = -qb / (vb2 - vb1) * 1e15

* units on
alterparam don=1
reset
tran 20p 11.5n
meas tran qa integ i(va) from=7.9n to=9.3n
meas tran qb integ i(vb) from=9.9n to=11.3n
meas tran va1 find v(a) at=7.9n
meas tran va2 find v(a) at=9.3n
meas tran vb1 find v(b) at=9.9n
meas tran vb2 find v(b) at=11.3n
meas tran qon find v(q19) at=7.9n
let ca_on_ff = -qa / (va2 - va1) * 1e15
let cb_on_ff = -qb / (vb2 - vb1) * 1e15

* the word must have loaded: q19 low in the first run and high in the second
if tran1.qoff gt 0.1 or qon lt 0.9
  echo fine_ab: the register did not load the word
  quit 1
end
let ca_off_ff = tran1.ca_off_ff
let cb_off_ff = tran1.cb_off_ff
let mm_off = abs(ca_off_ff - cb_off_ff) / (ca_off_ff + cb_off_ff) * 200
let mm_on = abs(ca_on_ff - cb_on_ff) / (ca_on_ff + cb_on_ff) * 200
let ab_mismatch_pct = mm_off * (mm_off ge mm_on) + mm_on * (mm_on gt mm_off)
print ca_off_ff
print cb_off_ff
print ca_on_ff
print cb_on_ff
print ab_mismatch_pct
.endc
.end
