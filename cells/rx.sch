v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx: AC-coupled self-biased receiver. in (pad) -C1- a; inv1 a->b biased at its own trip point by R1;
inv2..inv4 restore the swing; out in phase with in. Keeper MK1/MK2 (d -> a) gives a small hysteresis:
with no clock, a settles off the trip point on the side of the last level (a - b = R1 x keeper current,
-449 / +255 mV parked low / high, rx bench tt) instead of sitting at the trip point, so out holds the
pad's parked level. A fixed offset was not used: it parks at one level whatever the pad does, so a pad
parked at the other level gives one late edge at out. While clocking, the keeper pulls each way for
half a period; what its unequal pmos / nmos currents leave on the duty was trimmed with inv2.} -420 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C1 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
T {C1 300 fF: ~18x the ~17 fF at a (pad
sees rx_cin_ff 16.2, rx bench tt), so a
keeps ~95% of the pad swing; with R1
tau ~ 15 ns >> T/2 = 1.25 ns at 400 MHz,
and the duty settles in ~10 cycles after
a park (rx_restart_duty_pct)} -560 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -400 30 0 0 {name=l2 lab=a}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1 ~49.5 kOhm (190 sq at 260 Ohm/sq):
droop of a per 400 MHz half period
~0.1 V of its ~0.55 V overdrive (estimate)} -340 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -30 0 1 {name=l3 lab=a}
C {lab_pin.sym} -300 30 0 1 {name=l4 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inv1: L=0.2u raises gain and cuts
the crowbar current at the trip
point (parked); 2.5:1 sets the trip
near vdd/2} -40 120 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=b}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inv2: small, loads b lightly; nmos
0.65u (not 0.5u) trims the duty: at
0.5u rx_duty_pct was 50.55, rx bench tt} 160 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -60 0 0 {name=l13 lab=b}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=b}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=c}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=c}
C {lab_pin.sym} 220 -90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inv3: drives inv4 and the keeper's
gates (~7 fF of long channel)} 360 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -60 0 0 {name=l21 lab=c}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=c}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=d}
C {lab_pin.sym} 420 30 0 1 {name=l24 lab=d}
C {lab_pin.sym} 420 -90 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 420 90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M7 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inv4: drives drv (~10 fF) + Cw_out,
fan-out ~2; at 1u/2u (inv3 0.5u/1u) out
rose in 86 ps (rx bench, tt)} 560 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -60 0 0 {name=l29 lab=d}
C {lab_pin.sym} 580 60 0 0 {name=l30 lab=d}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=out}
C {lab_pin.sym} 620 30 0 1 {name=l32 lab=out}
C {lab_pin.sym} 620 -90 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 620 90 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MK1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MK2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper d -> a: long and narrow, so it
only tips a parked a off the trip point
(9.1 uA nmos / 5.2 uA pmos parked, rx
bench tt: nmos 2x longer, still stronger).
Its gates load d: at L 2u/4u, with inv3
and inv4 at 2/3 size, out rose in 86 ps
(now 61 ps, rx bench tt)} 760 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -60 0 0 {name=l37 lab=d}
C {lab_pin.sym} 780 60 0 0 {name=l38 lab=d}
C {lab_pin.sym} 820 -30 0 1 {name=l39 lab=a}
C {lab_pin.sym} 820 30 0 1 {name=l40 lab=a}
C {lab_pin.sym} 820 -90 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 820 -60 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 820 90 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l44 lab=vss}
C {capa.sym} 1000 0 0 0 {name=Cw_out m=1 value=2f}
T {Cw_out: ~10 um of route to drv
at 0.2 fF/um} 1020 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1000 30 0 1 {name=l46 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {opin.sym} 200 -200 0 0 {name=p2 lab=out}
C {iopin.sym} 200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} 200 -120 0 0 {name=p4 lab=vss}
