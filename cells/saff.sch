v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mt l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=t}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {tail: 4x the pair, the common node falls in about 20 ps (sa bench, tt)} 20 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=d}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=t}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
T {input pair: 0.8u, about 1.2 fF on a chain node; 0.6u cost 10 ps of clock-to-q} 320 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=x2}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=db}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=t}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vss}
T {input pair, matched to M1} 620 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l13 lab=on1}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=on2}
C {lab_pin.sym} 920 230 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vss}
T {nmos latch: small, the on nodes carry little cap} 920 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l17 lab=on2}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=on1}
C {lab_pin.sym} 1220 230 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 1220 200 0 1 {name=l20 lab=vss}
T {nmos latch, matched} 1220 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l21 lab=on1}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=on2}
C {lab_pin.sym} 1520 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=vdd}
T {pmos latch: restores the high side} 1520 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l25 lab=on2}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=on1}
C {lab_pin.sym} 1820 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l28 lab=vdd}
T {pmos latch, matched} 1820 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l29 lab=on1}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 2120 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l32 lab=vdd}
T {output precharge: on1 back at vdd well inside the low half cycle} 2120 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=on2}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vdd}
T {output precharge, matched} 20 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l37 lab=x1}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 320 470 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 500 0 1 {name=l40 lab=vdd}
T {pair-drain precharge: clears the last decision} 320 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 580 500 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 620 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l44 lab=vdd}
T {pair-drain precharge, matched} 620 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=Mi1p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l45 lab=o1b}
C {lab_pin.sym} 880 500 0 0 {name=l46 lab=on1}
C {lab_pin.sym} 920 470 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 920 500 0 1 {name=l48 lab=vdd}
T {on1 inverter: drives the qb pull-down} 920 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mi1n l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l49 lab=o1b}
C {lab_pin.sym} 1180 500 0 0 {name=l50 lab=on1}
C {lab_pin.sym} 1220 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l52 lab=vss}
T {on1 inverter} 1220 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=Mi2p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 1 {name=l53 lab=o2b}
C {lab_pin.sym} 1480 500 0 0 {name=l54 lab=on2}
C {lab_pin.sym} 1520 470 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 500 0 1 {name=l56 lab=vdd}
T {on2 inverter: drives the q pull-down; on1 and on2 see equal loads} 1520 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=Mi2n l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l57 lab=o2b}
C {lab_pin.sym} 1780 500 0 0 {name=l58 lab=on2}
C {lab_pin.sym} 1820 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l60 lab=vss}
T {on2 inverter} 1820 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=Mqp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l61 lab=q}
C {lab_pin.sym} 2080 500 0 0 {name=l62 lab=on1}
C {lab_pin.sym} 2120 470 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 500 0 1 {name=l64 lab=vdd}
T {q pull-up straight from on1 (one stage)} 2120 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mqn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=q}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=o2b}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
T {q pull-down from on2 through its inverter} 20 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Mbp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=on2}
C {lab_pin.sym} 320 770 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 320 800 0 1 {name=l72 lab=vdd}
T {qb pull-up from on2, mirror of q} 320 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=Mbn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 580 800 0 0 {name=l74 lab=o1b}
C {lab_pin.sym} 620 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l76 lab=vss}
T {qb pull-down from on1 through its inverter} 620 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Mk1p l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l77 lab=q}
C {lab_pin.sym} 880 800 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 920 770 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 800 0 1 {name=l80 lab=vdd}
T {keeper: holds q while on1 and on2 precharge; minimum so the drivers win} 920 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Mk1n l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l81 lab=q}
C {lab_pin.sym} 1180 800 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1220 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l84 lab=vss}
T {keeper} 1220 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=Mk2p l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 1480 800 0 0 {name=l86 lab=q}
C {lab_pin.sym} 1520 770 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 800 0 1 {name=l88 lab=vdd}
T {keeper, qb side} 1520 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Mk2n l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 1780 800 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1820 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l92 lab=vss}
T {keeper, qb side} 1820 845 0 0 0.15 0.15 {}
C {capa.sym} 2100 800 0 0 {name=Cw_q m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 770 0 1 {name=l93 lab=q}
C {lab_pin.sym} 2100 830 0 1 {name=l94 lab=vss}
T {wire estimate: 10 um to the output register at 0.2 fF/um} 2120 845 0 0 0.15 0.15 {}
C {capa.sym} 0 1100 0 0 {name=Cw_qb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1070 0 1 {name=l95 lab=qb}
C {lab_pin.sym} 0 1130 0 1 {name=l96 lab=vss}
T {wire estimate: 10 um, matched to q} 20 1145 0 0 0.15 0.15 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=db}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=ck}
C {opin.sym} -300 -280 0 0 {name=p4 lab=q}
C {opin.sym} -300 -240 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
