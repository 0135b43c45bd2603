* ------------------------------------------------------------------------------------------------
* tdc.sp  Phase detector: two NAND chains and their flops
* ------------------------------------------------------------------------------------------------
* tdc: the phase detector of picoskew.  Two complementary chains of NAND2 stages (other input tied
* high) carry the line's edge (in = n4 through a tap, inverted): chain c from in through a
* transmission gate, chain b from in through an inverter, so that c(k) and b(k) switch together in
* opposite directions.  Saff k compares c(k) with b(k) on ckr, the buffered reference edge (ref = n0
* through a tap, inverted; ckr rises when n0 rises); the crossing of c(k) and b(k) is the mean of a
* rising and a falling edge, so NAND rise/fall asymmetry cancels and the bins are even.
* tdcreg loads the thermometer on ckr rising when en = 1 and holds it when en = 0.
* ones(q) - 4 = e, positive when n4 rises after n0 (line late).
* [B2] t_TDC = one chain stage: a NAND2 loaded by the next NAND2 and one saff input (0.8u) and a
* short wire.  The coarse line's step dc is two NAND2 each loaded by one NAND input; the saff load
* is made small against the stage by scaling the chain NAND 3x (tune run, tt, schematic: stage 53 ps
* at 1x with a 1u saff input, 44 ps at 2x, 39.8 ps at 3x with a 0.6u input; dc = 75.8 ps).
* Zero bin: ones = 4 is centred between the crossings of stages 3 and 4; the ref path (chain NANDs
* and a three-inverter taper) puts the saffs' sampling instant there.

* tdc_nd: chain NAND2, input b tied high, 3x the coarse line's NAND (2 x nmos 0.84u series,
* 2 x pmos 0.84u parallel): t_TDC tracks dc and the saff input is a small part of the stage load.
* The signal drives the nmos next to the output (as a coarse stage's chain input).
.subckt tdc_nd a y vdd vss
XMp1 y a vdd vdd sg13_lv_pmos w=2.52u l=0.13u ng=1 m=1
XMp2 y vdd vdd vdd sg13_lv_pmos w=2.52u l=0.13u ng=1 m=1
XMn1 y a ns vss sg13_lv_nmos w=2.52u l=0.13u ng=1 m=1
XMn2 ns vdd vss vss sg13_lv_nmos w=2.52u l=0.13u ng=1 m=1
.ends tdc_nd

.subckt tdc in ref en q0 q1 q2 q3 q4 q5 q6 q7 ckr vdd vss
* ---- front: c side through an always-on transmission gate, b side through an inverter.  The
* inverter is sized so that c(k) and b(k) cross near vdd/2 (probe run, tt, tdc at a fixed delay:
* at 2.52u/1.26u b led c by 25 ps, c(k) and b(k) crossed at 0.27 V on even k and 0.86 V on odd k,
* and the saffs read bins alternating 21-25 / 60-64 ps; at 1.8u/0.9u b led by 2-5 ps and they
* crossed at 0.52-0.66 V; at 1.4u/0.7u b lagged by 6-11 ps) ---------------------------------------
XMtn ia vdd in vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMtp ia vss in vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMip ib in vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 m=1
XMin ib in vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
* ---- chain c: ia -> c0 ... c8; c8 only loads c7 like the others ------------------------------
Xn0 ia c0 vdd vss tdc_nd
Xn1 c0 c1 vdd vss tdc_nd
Xn2 c1 c2 vdd vss tdc_nd
Xn3 c2 c3 vdd vss tdc_nd
Xn4 c3 c4 vdd vss tdc_nd
Xn5 c4 c5 vdd vss tdc_nd
Xn6 c5 c6 vdd vss tdc_nd
Xn7 c6 c7 vdd vss tdc_nd
Xn8 c7 c8 vdd vss tdc_nd
* wire estimate per chain node: 3 um from a stage to the next and to its saff at 0.2 fF/um
Cw_c0 c0 vss 0.6f
Cw_c1 c1 vss 0.6f
Cw_c2 c2 vss 0.6f
Cw_c3 c3 vss 0.6f
Cw_c4 c4 vss 0.6f
Cw_c5 c5 vss 0.6f
Cw_c6 c6 vss 0.6f
Cw_c7 c7 vss 0.6f
Cw_c8 c8 vss 0.6f
* ---- chain b: the complement, from ib, loaded alike -------------------------------------------
Xm0 ib b0 vdd vss tdc_nd
Xm1 b0 b1 vdd vss tdc_nd
Xm2 b1 b2 vdd vss tdc_nd
Xm3 b2 b3 vdd vss tdc_nd
Xm4 b3 b4 vdd vss tdc_nd
Xm5 b4 b5 vdd vss tdc_nd
Xm6 b5 b6 vdd vss tdc_nd
Xm7 b6 b7 vdd vss tdc_nd
Xm8 b7 b8 vdd vss tdc_nd
Cw_b0 b0 vss 0.6f
Cw_b1 b1 vss 0.6f
Cw_b2 b2 vss 0.6f
Cw_b3 b3 vss 0.6f
Cw_b4 b4 vss 0.6f
Cw_b5 b5 vss 0.6f
Cw_b6 b6 vss 0.6f
Cw_b7 b7 vss 0.6f
Cw_b8 b8 vss 0.6f
* ---- saff k compares c(k) with b(k).  Before the line's edge c(k) = (k odd); the high one goes to
* d, so every bit reads 1 while the edge has not reached it -------------------------------------
Xs0 b0 c0 ckr s0 sb0 vdd vss saff
Xs1 c1 b1 ckr s1 sb1 vdd vss saff
Xs2 b2 c2 ckr s2 sb2 vdd vss saff
Xs3 c3 b3 ckr s3 sb3 vdd vss saff
Xs4 b4 c4 ckr s4 sb4 vdd vss saff
Xs5 c5 b5 ckr s5 sb5 vdd vss saff
Xs6 b6 c6 ckr s6 sb6 vdd vss saff
Xs7 c7 b7 ckr s7 sb7 vdd vss saff
* ---- ref path: NANDs as the chain's + a three-inverter taper (odd count: ckr rises with n0); the
* NANDs track the chain over corners --------------------------------------------------------------
Xr0 ref r0 vdd vss tdc_nd
Xr1 r0 r1 vdd vss tdc_nd
* wire estimate per ref node: as a chain node
Cw_r0 r0 vss 0.6f
Cw_r1 r1 vss 0.6f
* taper: r1 -> t1 -> t2 -> ckr into the ckr load (8 saff clocks about 30 fF, the register's ckb
* inverter and master gates about 13 fF, div8's clock input, Cw_ckr 16 fF); t2 and t3 at fan-out
* about 3 and 4, t1 small on purpose (fan-out about 6 into t2): its delay is the trim below
* t1 trims the zero bin. Design runs of the loop bench's TDC sweep (n0 and n4 each from a drv,
* ckr loading div8 as here), bin centre tt / ss / ff: 0.9u/0.45u -9 / -25.5 / -5 ps (ckr early);
* 0.7u/0.35u +6 / -4.5 / +5.5 ps. n4's slower edge in the loop (a segment's b node behind its
* drv) moves the centre by about -4 (tt) and -8 ps (ss), so 0.7u/0.35u leaves it within 0.25 t_TDC
* at every corner. A NAND2 in t1's place tracked ss no better.
XMt1p t1 r1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
XMt1n t1 r1 vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XMt2p t2 t1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMt2n t2 t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMt3p ckr t2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1
XMt3n ckr t2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
* wire estimate: ckr spans the 8 saffs and the register, about 80 um
Cw_ckr ckr vss 16f

* ---- output register: 8 static flops with a hold mux (cells/tdcreg.sch) -----------------------
Xreg ckr en s0 s1 s2 s3 s4 s5 s6 s7 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss tdcreg
* wire estimate: tdc[] to the logic, 50 um each
Cw_q0 q0 vss 10f
Cw_q1 q1 vss 10f
Cw_q2 q2 vss 10f
Cw_q3 q3 vss 10f
Cw_q4 q4 vss 10f
Cw_q5 q5 vss 10f
Cw_q6 q6 vss 10f
Cw_q7 q7 vss 10f
.ends tdc
