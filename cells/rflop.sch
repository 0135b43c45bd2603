v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rflop.sch  Retiming flop with load enable, no reset} -600 -2300 0 0 0.2 0.2 {}
C {ipin.sym} -600 -1960 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -1920 0 0 {name=p2 lab=en}
C {ipin.sym} -600 -1880 0 0 {name=p3 lab=enb}
C {ipin.sym} -600 -1840 0 0 {name=p4 lab=ck}
C {ipin.sym} -600 -1800 0 0 {name=p5 lab=ckb}
C {opin.sym} -600 -1760 0 0 {name=p6 lab=q}
C {iopin.sym} -600 -1720 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -1680 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Tdn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=mi}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {Tdn: load mux, d side: on when en = 1; d is a bit of the word bus} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Tdp l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=d}
C {lab_pin.sym} 20 130 0 0 {name=l14 lab=mi}
C {lab_pin.sym} -20 100 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Thn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=mi}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=q}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
T {Thn: load mux, hold side: on when en = 0, recirculates q} 340 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Thp l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l21 lab=q}
C {lab_pin.sym} 320 130 0 0 {name=l22 lab=mi}
C {lab_pin.sym} 280 100 0 0 {name=l23 lab=en}
C {lab_pin.sym} 320 100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=T1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=mi}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=ckb}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
T {T1n: master TG, open while ck is low; small, every flop's TGs are the register clock's load} 640 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=T1p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=mi}
C {lab_pin.sym} 620 130 0 0 {name=l30 lab=m1}
C {lab_pin.sym} 580 100 0 0 {name=l31 lab=ck}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=I1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l34 lab=m2}
C {lab_pin.sym} 880 0 0 0 {name=l35 lab=m1}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vdd}
T {I1p: master inverter: drives T3 and the master keeper} 940 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=I1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l37 lab=m2}
C {lab_pin.sym} 920 130 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l39 lab=m1}
C {lab_pin.sym} 920 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=K1p l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=m2}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vdd}
T {K1p: master keeper, weak (0.15/1.0): two TGs in series overpower it (0.15/0.4 held m1 at 0.46 V against them, seg bench tt)} 1240 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=K1n l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l45 lab=m1}
C {lab_pin.sym} 1220 130 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l47 lab=m2}
C {lab_pin.sym} 1220 100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=T3n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 1520 30 0 0 {name=l50 lab=m2}
C {lab_pin.sym} 1480 0 0 0 {name=l51 lab=ck}
C {lab_pin.sym} 1520 0 0 0 {name=l52 lab=vss}
T {T3n: slave TG, open while ck is high: sets clock-to-q with I3's gate on s1} 1540 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=T3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 1520 130 0 0 {name=l54 lab=s1}
C {lab_pin.sym} 1480 100 0 0 {name=l55 lab=ckb}
C {lab_pin.sym} 1520 100 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=I3p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l58 lab=q}
C {lab_pin.sym} 1780 0 0 0 {name=l59 lab=s1}
C {lab_pin.sym} 1820 0 0 0 {name=l60 lab=vdd}
T {I3p: q driver: two switch gates (at most 1 um), the hold TG and route; small, so that s1 is light and T3 charges it fast} 1840 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=I3n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1820 130 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l63 lab=s1}
C {lab_pin.sym} 1820 100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=K2p l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 2080 0 0 0 {name=l67 lab=q}
C {lab_pin.sym} 2120 0 0 0 {name=l68 lab=vdd}
T {K2p: slave keeper, weak (0.15/1.0)} 2140 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=K2n l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l69 lab=s1}
C {lab_pin.sym} 2120 130 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l71 lab=q}
C {lab_pin.sym} 2120 100 0 0 {name=l72 lab=vss}
C {capa.sym} 2400 0 0 0 {name=Cw_q m=1 value=2f}
C {lab_pin.sym} 2400 -30 0 0 {name=l73 lab=q}
C {lab_pin.sym} 2400 30 0 0 {name=l74 lab=vss}
T {Cw_q: estimated q route inside the flop row, 10 um x 0.2 fF/um} 2430 -10 0 0 0.15 0.15 {}
