* seg: one segment between a real driver and its next-stage load. Codes swept (93, one a period):
* every F at C = 0 (64), F = 0, 4, 8 ... 60 and 63 at C = 7 (17), then C = 1..6 at F = 0 and at
* F = 63 (12): so every C at F = 0 and F = 63, every F at C = 0, and every fourth F at C = 7 (every
* F at C = 7 as well would take the run past 15 minutes a corner on one thread). Each code is loaded
* through the segment's own register (en = 1), one code a period. The clock: a pulse with 80 ps
* edges through 50 ohm into a drv copy (as in dll_core, n0; drv inverts, so the source is low-going
* and n0 rises at t0 + n T).
* T/2 = 2 ns exceeds the longest delay (C = 7, F = 63, about 1.6 ns at ss) plus the register's
* settling, so the code changes while the whole line is high. Code n (list below) is at d during
* [tc + n T, tc + (n+1) T), is loaded at the out edge of input edge n, and is measured on input edge
* n + 1 (rise n + 2). Delay in -> out (n0 -> n1) on rising edges at vdd/2.
* The table goes to seg_delays.txt ("C F D"); benches/seg_post.py turns it into the figures.
* Load of n1: the next segment's coarse input (C = 0 selected) and two taps, as every n_k carries.
* Word bits: w0..w2 C binary; w3, w4 F bits 0, 1; w5..w19 the fine thermometer, t_i = 1 iff (F >> 2) > i.
* The step is capped at 20 ps (tmax); on the edges the truncation-error control sets it.
.include ../cells/segment.sp
.param T=4n t0=1n
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
csup vdd 0 200p
vck ckg 0 pulse({vdd} 0 {t0} 80p 80p {0.5*T-80p} {T})
rck ckg ck_in 50
xdrv ck_in n0 ckdrv vdd 0 drv
* the driving copy's clock branch clocks the previous segment's register: 20 flops (1.3 um of gate each)
* and its ckb inverter (9 um), about 50 fF
cldck ckdrv 0 50f
xseg n0 n1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 en vdd 0 segment
xnc n1 ncout 0 0 0 vdd vdd vdd vdd 0 coarse
xt1 n1 t1 vdd 0 tap
xt2 n1 t2 vdd 0 tap
* tap outputs: the inputs of the taper and TDC stages behind them, about 10 fF each
ct1 t1 0 10f
ct2 t2 0 10f
ren vdd en 1k
* code word through 200 ohm with 80 ps edges; the code list in order is
* 0,0 0,1 0,2 0,3 0,4 0,5 0,6 0,7 0,8 0,9 0,10 0,11 0,12 0,13 0,14 0,15 0,16 0,17 0,18 0,19 0,20 0,21 0,22 0,23 0,24 0,25 0,26 0,27 0,28 0,29 0,30 0,31 0,32 0,33 0,34 0,35 0,36 0,37 0,38 0,39 0,40 0,41 0,42 0,43 0,44 0,45 0,46 0,47 0,48 0,49 0,50 0,51 0,52 0,53 0,54 0,55 0,56 0,57 0,58 0,59 0,60 0,61 0,62 0,63 7,0 7,4 7,8 7,12 7,16 7,20 7,24 7,28 7,32 7,36 7,40 7,44 7,48 7,52 7,56 7,60 7,63 1,0 2,0 3,0 4,0 5,0 6,0 1,63 2,63 3,63 4,63 5,63 6,63
vw0 w0 0 pwl(0 0 256.700n 0 256.780n {vdd} 328.700n {vdd} 328.780n 0 332.700n 0 332.780n {vdd}
+ 336.700n {vdd} 336.780n 0 340.700n 0 340.780n {vdd} 344.700n {vdd} 344.780n 0 348.700n 0
+ 348.780n {vdd} 352.700n {vdd} 352.780n 0 356.700n 0 356.780n {vdd} 360.700n {vdd} 360.780n 0
+ 364.700n 0 364.780n {vdd} 368.700n {vdd} 368.780n 0)
rw0 w0 d0 200
vw1 w1 0 pwl(0 0 256.700n 0 256.780n {vdd} 324.700n {vdd} 324.780n 0 328.700n 0 328.780n {vdd}
+ 336.700n {vdd} 336.780n 0 344.700n 0 344.780n {vdd} 348.700n {vdd} 348.780n 0 352.700n 0
+ 352.780n {vdd} 360.700n {vdd} 360.780n 0 368.700n 0 368.780n {vdd})
rw1 w1 d1 200
vw2 w2 0 pwl(0 0 256.700n 0 256.780n {vdd} 324.700n {vdd} 324.780n 0 336.700n 0 336.780n {vdd}
+ 348.700n {vdd} 348.780n 0 360.700n 0 360.780n {vdd})
rw2 w2 d2 200
vw3 w3 0 pwl(0 0 4.700n 0 4.780n {vdd} 8.700n {vdd} 8.780n 0 12.700n 0 12.780n {vdd} 16.700n
+ {vdd} 16.780n 0 20.700n 0 20.780n {vdd} 24.700n {vdd} 24.780n 0 28.700n 0 28.780n {vdd}
+ 32.700n {vdd} 32.780n 0 36.700n 0 36.780n {vdd} 40.700n {vdd} 40.780n 0 44.700n 0 44.780n
+ {vdd} 48.700n {vdd} 48.780n 0 52.700n 0 52.780n {vdd} 56.700n {vdd} 56.780n 0 60.700n 0
+ 60.780n {vdd} 64.700n {vdd} 64.780n 0 68.700n 0 68.780n {vdd} 72.700n {vdd} 72.780n 0 76.700n
+ 0 76.780n {vdd} 80.700n {vdd} 80.780n 0 84.700n 0 84.780n {vdd} 88.700n {vdd} 88.780n 0
+ 92.700n 0 92.780n {vdd} 96.700n {vdd} 96.780n 0 100.700n 0 100.780n {vdd} 104.700n {vdd}
+ 104.780n 0 108.700n 0 108.780n {vdd} 112.700n {vdd} 112.780n 0 116.700n 0 116.780n {vdd}
+ 120.700n {vdd} 120.780n 0 124.700n 0 124.780n {vdd} 128.700n {vdd} 128.780n 0 132.700n 0
+ 132.780n {vdd} 136.700n {vdd} 136.780n 0 140.700n 0 140.780n {vdd} 144.700n {vdd} 144.780n 0
+ 148.700n 0 148.780n {vdd} 152.700n {vdd} 152.780n 0 156.700n 0 156.780n {vdd} 160.700n {vdd}
+ 160.780n 0 164.700n 0 164.780n {vdd} 168.700n {vdd} 168.780n 0 172.700n 0 172.780n {vdd}
+ 176.700n {vdd} 176.780n 0 180.700n 0 180.780n {vdd} 184.700n {vdd} 184.780n 0 188.700n 0
+ 188.780n {vdd} 192.700n {vdd} 192.780n 0 196.700n 0 196.780n {vdd} 200.700n {vdd} 200.780n 0
+ 204.700n 0 204.780n {vdd} 208.700n {vdd} 208.780n 0 212.700n 0 212.780n {vdd} 216.700n {vdd}
+ 216.780n 0 220.700n 0 220.780n {vdd} 224.700n {vdd} 224.780n 0 228.700n 0 228.780n {vdd}
+ 232.700n {vdd} 232.780n 0 236.700n 0 236.780n {vdd} 240.700n {vdd} 240.780n 0 244.700n 0
+ 244.780n {vdd} 248.700n {vdd} 248.780n 0 252.700n 0 252.780n {vdd} 256.700n {vdd} 256.780n 0
+ 320.700n 0 320.780n {vdd} 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw3 w3 d3 200
vw4 w4 0 pwl(0 0 8.700n 0 8.780n {vdd} 16.700n {vdd} 16.780n 0 24.700n 0 24.780n {vdd} 32.700n
+ {vdd} 32.780n 0 40.700n 0 40.780n {vdd} 48.700n {vdd} 48.780n 0 56.700n 0 56.780n {vdd}
+ 64.700n {vdd} 64.780n 0 72.700n 0 72.780n {vdd} 80.700n {vdd} 80.780n 0 88.700n 0 88.780n
+ {vdd} 96.700n {vdd} 96.780n 0 104.700n 0 104.780n {vdd} 112.700n {vdd} 112.780n 0 120.700n 0
+ 120.780n {vdd} 128.700n {vdd} 128.780n 0 136.700n 0 136.780n {vdd} 144.700n {vdd} 144.780n 0
+ 152.700n 0 152.780n {vdd} 160.700n {vdd} 160.780n 0 168.700n 0 168.780n {vdd} 176.700n {vdd}
+ 176.780n 0 184.700n 0 184.780n {vdd} 192.700n {vdd} 192.780n 0 200.700n 0 200.780n {vdd}
+ 208.700n {vdd} 208.780n 0 216.700n 0 216.780n {vdd} 224.700n {vdd} 224.780n 0 232.700n 0
+ 232.780n {vdd} 240.700n {vdd} 240.780n 0 248.700n 0 248.780n {vdd} 256.700n {vdd} 256.780n 0
+ 320.700n 0 320.780n {vdd} 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw4 w4 d4 200
vw5 w5 0 pwl(0 0 16.700n 0 16.780n {vdd} 256.700n {vdd} 256.780n 0 260.700n 0 260.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw5 w5 d5 200
vw6 w6 0 pwl(0 0 32.700n 0 32.780n {vdd} 256.700n {vdd} 256.780n 0 264.700n 0 264.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw6 w6 d6 200
vw7 w7 0 pwl(0 0 48.700n 0 48.780n {vdd} 256.700n {vdd} 256.780n 0 268.700n 0 268.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw7 w7 d7 200
vw8 w8 0 pwl(0 0 64.700n 0 64.780n {vdd} 256.700n {vdd} 256.780n 0 272.700n 0 272.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw8 w8 d8 200
vw9 w9 0 pwl(0 0 80.700n 0 80.780n {vdd} 256.700n {vdd} 256.780n 0 276.700n 0 276.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw9 w9 d9 200
vw10 w10 0 pwl(0 0 96.700n 0 96.780n {vdd} 256.700n {vdd} 256.780n 0 280.700n 0 280.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw10 w10 d10 200
vw11 w11 0 pwl(0 0 112.700n 0 112.780n {vdd} 256.700n {vdd} 256.780n 0 284.700n 0 284.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw11 w11 d11 200
vw12 w12 0 pwl(0 0 128.700n 0 128.780n {vdd} 256.700n {vdd} 256.780n 0 288.700n 0 288.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw12 w12 d12 200
vw13 w13 0 pwl(0 0 144.700n 0 144.780n {vdd} 256.700n {vdd} 256.780n 0 292.700n 0 292.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw13 w13 d13 200
vw14 w14 0 pwl(0 0 160.700n 0 160.780n {vdd} 256.700n {vdd} 256.780n 0 296.700n 0 296.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw14 w14 d14 200
vw15 w15 0 pwl(0 0 176.700n 0 176.780n {vdd} 256.700n {vdd} 256.780n 0 300.700n 0 300.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw15 w15 d15 200
vw16 w16 0 pwl(0 0 192.700n 0 192.780n {vdd} 256.700n {vdd} 256.780n 0 304.700n 0 304.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw16 w16 d16 200
vw17 w17 0 pwl(0 0 208.700n 0 208.780n {vdd} 256.700n {vdd} 256.780n 0 308.700n 0 308.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw17 w17 d17 200
vw18 w18 0 pwl(0 0 224.700n 0 224.780n {vdd} 256.700n {vdd} 256.780n 0 312.700n 0 312.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw18 w18 d18 200
vw19 w19 0 pwl(0 0 240.700n 0 240.780n {vdd} 256.700n {vdd} 256.780n 0 316.700n 0 316.780n {vdd}
+ 324.700n {vdd} 324.780n 0 348.700n 0 348.780n {vdd})
rw19 w19 d19 200
.tran 10p {t0+94*T} 0 20p
.option method=trap
.control
set num_threads=1
run
let vmid = mean(v(vsrc))/2
compose cc values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 1 2 3 4 5 6 1 2 3 4 5 6
compose ff values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63 0 0 0 0 0 0 63 63 63 63 63 63
echo "# C F D(s): seg bench, rising edges n0 -> n1" > seg_delays.txt
let n = 0
while n < 93
  let r = n + 2
  let c = cc[n]
  let f = ff[n]
  let dd = 0
  meas tran dd trig v(n0) val=$&vmid rise=$&r targ v(n1) val=$&vmid rise=$&r
  echo "$&c $&f $&dd" >> seg_delays.txt
  let n = n + 1
end
.endc
.end
