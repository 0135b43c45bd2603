v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=t0}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=a0}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {p-latch input pmos, 0.5u: X rises in ~30 ps at ss} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=a0}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=x0}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vdd}
T {p-latch clock pmos, in series with M0a} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M0c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=x0}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=t0}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vss}
T {p-latch input nmos, 0.3u: ratio 1.7 for the weaker pmos pair} 640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M0d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 920 230 0 1 {name=l15 lab=y0}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vdd}
T {precharge of y0 while ck is low} 940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M0e l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l17 lab=y0}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=x0}
C {lab_pin.sym} 1220 230 0 1 {name=l19 lab=b0}
C {lab_pin.sym} 1220 200 0 1 {name=l20 lab=vss}
T {evaluate nmos, 0.5u pair in series discharges y0 in ~25 ps} 1240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M0f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=b0}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1520 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=vss}
T {evaluate clock nmos} 1540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M0g l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=y0}
C {lab_pin.sym} 1820 230 0 1 {name=l27 lab=t0}
C {lab_pin.sym} 1820 200 0 1 {name=l28 lab=vdd}
T {output pull-up when y0 falls} 1840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M0h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l29 lab=t0}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 2120 230 0 1 {name=l31 lab=e0}
C {lab_pin.sym} 2120 200 0 1 {name=l32 lab=vss}
T {output clocked pull-down} 2140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M0i l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=e0}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=y0}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vss}
T {output pull-down when y0 stays high} 40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M0j l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=t0}
C {lab_pin.sym} 320 530 0 1 {name=l39 lab=s0}
C {lab_pin.sym} 320 500 0 1 {name=l40 lab=vdd}
T {s0 = not t0, drives the logic and the keeper} 340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M0k l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l41 lab=s0}
C {lab_pin.sym} 580 500 0 0 {name=l42 lab=t0}
C {lab_pin.sym} 620 530 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l44 lab=vss}
T {s0 inverter nmos} 640 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M0l l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l46 lab=s0}
C {lab_pin.sym} 920 530 0 1 {name=l47 lab=t0}
C {lab_pin.sym} 920 500 0 1 {name=l48 lab=vdd}
T {weak keeper on t0 (l=1u, ~3 uA): holds t0 while ck parks low} 940 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M0m l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l49 lab=t0}
C {lab_pin.sym} 1180 500 0 0 {name=l50 lab=s0}
C {lab_pin.sym} 1220 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l52 lab=vss}
T {weak keeper on t0, nmos side} 1240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=M1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l54 lab=t1}
C {lab_pin.sym} 1520 530 0 1 {name=l55 lab=a1}
C {lab_pin.sym} 1520 500 0 1 {name=l56 lab=vdd}
T {as M0a} 1540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=M1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l57 lab=a1}
C {lab_pin.sym} 1780 500 0 0 {name=l58 lab=t0}
C {lab_pin.sym} 1820 530 0 1 {name=l59 lab=x1}
C {lab_pin.sym} 1820 500 0 1 {name=l60 lab=vdd}
T {as M0b, clocked by t0} 1840 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l61 lab=x1}
C {lab_pin.sym} 2080 500 0 0 {name=l62 lab=t1}
C {lab_pin.sym} 2120 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=l64 lab=vss}
T {as M0c} 2140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=t0}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=y1}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
T {as M0d} 40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M1e l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l69 lab=y1}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=x1}
C {lab_pin.sym} 320 830 0 1 {name=l71 lab=b1}
C {lab_pin.sym} 320 800 0 1 {name=l72 lab=vss}
T {as M0e} 340 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M1f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l73 lab=b1}
C {lab_pin.sym} 580 800 0 0 {name=l74 lab=t0}
C {lab_pin.sym} 620 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l76 lab=vss}
T {as M0f} 640 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M1g l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l78 lab=y1}
C {lab_pin.sym} 920 830 0 1 {name=l79 lab=t1}
C {lab_pin.sym} 920 800 0 1 {name=l80 lab=vdd}
T {as M0g} 940 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M1h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l81 lab=t1}
C {lab_pin.sym} 1180 800 0 0 {name=l82 lab=t0}
C {lab_pin.sym} 1220 830 0 1 {name=l83 lab=e1}
C {lab_pin.sym} 1220 800 0 1 {name=l84 lab=vss}
T {as M0h} 1240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M1i l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l85 lab=e1}
C {lab_pin.sym} 1480 800 0 0 {name=l86 lab=y1}
C {lab_pin.sym} 1520 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l88 lab=vss}
T {as M0i} 1540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M1j l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l90 lab=t1}
C {lab_pin.sym} 1820 830 0 1 {name=l91 lab=s1}
C {lab_pin.sym} 1820 800 0 1 {name=l92 lab=vdd}
T {s1 = not t1} 1840 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=M1k l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l93 lab=s1}
C {lab_pin.sym} 2080 800 0 0 {name=l94 lab=t1}
C {lab_pin.sym} 2120 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l96 lab=vss}
T {s1 inverter nmos} 2140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M1l l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l98 lab=s1}
C {lab_pin.sym} 20 1130 0 1 {name=l99 lab=t1}
C {lab_pin.sym} 20 1100 0 1 {name=l100 lab=vdd}
T {weak keeper on t1} 40 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M1m l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l101 lab=t1}
C {lab_pin.sym} 280 1100 0 0 {name=l102 lab=s1}
C {lab_pin.sym} 320 1130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 1100 0 1 {name=l104 lab=vss}
T {weak keeper on t1, nmos side} 340 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l106 lab=t1}
C {lab_pin.sym} 620 1130 0 1 {name=l107 lab=cb}
C {lab_pin.sym} 620 1100 0 1 {name=l108 lab=vdd}
T {local clock cb = not t1} 640 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=M2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l109 lab=cb}
C {lab_pin.sym} 880 1100 0 0 {name=l110 lab=t1}
C {lab_pin.sym} 920 1130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 1100 0 1 {name=l112 lab=vss}
T {local clock inverter nmos} 940 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=M2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l114 lab=cb}
C {lab_pin.sym} 1220 1130 0 1 {name=l115 lab=cd}
C {lab_pin.sym} 1220 1100 0 1 {name=l116 lab=vdd}
T {local clock cd = t1, delayed} 1240 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=M2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l117 lab=cd}
C {lab_pin.sym} 1480 1100 0 0 {name=l118 lab=cb}
C {lab_pin.sym} 1520 1130 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1520 1100 0 1 {name=l120 lab=vss}
T {local clock inverter nmos} 1540 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=M2e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l121 lab=m}
C {lab_pin.sym} 1780 1100 0 0 {name=l122 lab=cb}
C {lab_pin.sym} 1820 1130 0 1 {name=l123 lab=sl}
C {lab_pin.sym} 1820 1100 0 1 {name=l124 lab=vss}
T {master input gate, open while t1 is low (data = sl, so the stage toggles)} 1840 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=M2f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l125 lab=sl}
C {lab_pin.sym} 2080 1100 0 0 {name=l126 lab=cd}
C {lab_pin.sym} 2120 1130 0 1 {name=l127 lab=m}
C {lab_pin.sym} 2120 1100 0 1 {name=l128 lab=vdd}
T {master input gate, pmos half} 2140 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M2g l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l130 lab=m}
C {lab_pin.sym} 20 1430 0 1 {name=l131 lab=mb}
C {lab_pin.sym} 20 1400 0 1 {name=l132 lab=vdd}
T {master inverter} 40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=M2h l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l133 lab=mb}
C {lab_pin.sym} 280 1400 0 0 {name=l134 lab=m}
C {lab_pin.sym} 320 1430 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 320 1400 0 1 {name=l136 lab=vss}
T {master inverter nmos} 340 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=M2i l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 580 1400 0 0 {name=l138 lab=mb}
C {lab_pin.sym} 620 1430 0 1 {name=l139 lab=mf}
C {lab_pin.sym} 620 1400 0 1 {name=l140 lab=vdd}
T {master feedback inverter, minimum: only holds} 640 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M2j l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l141 lab=mf}
C {lab_pin.sym} 880 1400 0 0 {name=l142 lab=mb}
C {lab_pin.sym} 920 1430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l144 lab=vss}
T {master feedback inverter nmos} 940 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M2k l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l145 lab=m}
C {lab_pin.sym} 1180 1400 0 0 {name=l146 lab=cd}
C {lab_pin.sym} 1220 1430 0 1 {name=l147 lab=mf}
C {lab_pin.sym} 1220 1400 0 1 {name=l148 lab=vss}
T {master feedback gate, closed while t1 is high: static hold} 1240 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=M2l l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l149 lab=mf}
C {lab_pin.sym} 1480 1400 0 0 {name=l150 lab=cb}
C {lab_pin.sym} 1520 1430 0 1 {name=l151 lab=m}
C {lab_pin.sym} 1520 1400 0 1 {name=l152 lab=vdd}
T {master feedback gate, pmos half} 1540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=M2m l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l153 lab=sl}
C {lab_pin.sym} 1780 1400 0 0 {name=l154 lab=cd}
C {lab_pin.sym} 1820 1430 0 1 {name=l155 lab=mb}
C {lab_pin.sym} 1820 1400 0 1 {name=l156 lab=vss}
T {slave input gate, open while t1 is high} 1840 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=M2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l157 lab=mb}
C {lab_pin.sym} 2080 1400 0 0 {name=l158 lab=cb}
C {lab_pin.sym} 2120 1430 0 1 {name=l159 lab=sl}
C {lab_pin.sym} 2120 1400 0 1 {name=l160 lab=vdd}
T {slave input gate, pmos half} 2140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M2o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l162 lab=sl}
C {lab_pin.sym} 20 1730 0 1 {name=l163 lab=q2}
C {lab_pin.sym} 20 1700 0 1 {name=l164 lab=vdd}
T {slave inverter, q2 = count bit 2} 40 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1700 0 0 {name=M2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l165 lab=q2}
C {lab_pin.sym} 280 1700 0 0 {name=l166 lab=sl}
C {lab_pin.sym} 320 1730 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 320 1700 0 1 {name=l168 lab=vss}
T {slave inverter nmos} 340 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=M2q l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 580 1700 0 0 {name=l170 lab=q2}
C {lab_pin.sym} 620 1730 0 1 {name=l171 lab=sf}
C {lab_pin.sym} 620 1700 0 1 {name=l172 lab=vdd}
T {slave feedback inverter, minimum: only holds} 640 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=M2r l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l173 lab=sf}
C {lab_pin.sym} 880 1700 0 0 {name=l174 lab=q2}
C {lab_pin.sym} 920 1730 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 920 1700 0 1 {name=l176 lab=vss}
T {slave feedback inverter nmos} 940 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=M2s l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l177 lab=sl}
C {lab_pin.sym} 1180 1700 0 0 {name=l178 lab=cb}
C {lab_pin.sym} 1220 1730 0 1 {name=l179 lab=sf}
C {lab_pin.sym} 1220 1700 0 1 {name=l180 lab=vss}
T {slave feedback gate, closed while t1 is low: static hold} 1240 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1700 0 0 {name=M2t l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 1 {name=l181 lab=sf}
C {lab_pin.sym} 1480 1700 0 0 {name=l182 lab=cd}
C {lab_pin.sym} 1520 1730 0 1 {name=l183 lab=sl}
C {lab_pin.sym} 1520 1700 0 1 {name=l184 lab=vdd}
T {slave feedback gate, pmos half} 1540 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1700 0 0 {name=M2u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1780 1700 0 0 {name=l186 lab=sl}
C {lab_pin.sym} 1820 1730 0 1 {name=l187 lab=s2}
C {lab_pin.sym} 1820 1700 0 1 {name=l188 lab=vdd}
T {s2 = not sl = q2, separate so the logic's load stays off the latch} 1840 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1700 0 0 {name=M2v l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 1 {name=l189 lab=s2}
C {lab_pin.sym} 2080 1700 0 0 {name=l190 lab=sl}
C {lab_pin.sym} 2120 1730 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2120 1700 0 1 {name=l192 lab=vss}
T {s2 inverter nmos} 2140 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M2w l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l194 lab=q2}
C {lab_pin.sym} 20 2030 0 1 {name=l195 lab=ob}
C {lab_pin.sym} 20 2000 0 1 {name=l196 lab=vdd}
T {out buffer stage 1 (fan-out ~4 from q2)} 40 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=M2x l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l197 lab=ob}
C {lab_pin.sym} 280 2000 0 0 {name=l198 lab=q2}
C {lab_pin.sym} 320 2030 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 320 2000 0 1 {name=l200 lab=vss}
T {out buffer stage 1 nmos} 340 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=M2y l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 580 2000 0 0 {name=l202 lab=ob}
C {lab_pin.sym} 620 2030 0 1 {name=l203 lab=out}
C {lab_pin.sym} 620 2000 0 1 {name=l204 lab=vdd}
T {out buffer stage 2: 2u pmos drives ck_upd's 20 fF in ~30 ps} 640 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=M2z l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l205 lab=out}
C {lab_pin.sym} 880 2000 0 0 {name=l206 lab=ob}
C {lab_pin.sym} 920 2030 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l208 lab=vss}
T {out buffer stage 2 nmos} 940 2045 0 0 0.2 0.2 {}
C {capa.sym} 1200 2000 0 0 {name=Cw_s0 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1970 0 1 {name=l209 lab=s0}
C {lab_pin.sym} 1200 2030 0 1 {name=l210 lab=vss}
T {wire estimate: 20 um to the retiming decode at 0.2 fF/um} 1240 2045 0 0 0.2 0.2 {}
C {capa.sym} 1500 2000 0 0 {name=Cw_s1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1970 0 1 {name=l211 lab=s1}
C {lab_pin.sym} 1500 2030 0 1 {name=l212 lab=vss}
T {wire estimate: 20 um to the retiming decode} 1540 2045 0 0 0.2 0.2 {}
C {capa.sym} 1800 2000 0 0 {name=Cw_s2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1970 0 1 {name=l213 lab=s2}
C {lab_pin.sym} 1800 2030 0 1 {name=l214 lab=vss}
T {wire estimate: 20 um to the retiming decode} 1840 2045 0 0 0.2 0.2 {}
C {capa.sym} 2100 2000 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1970 0 1 {name=l215 lab=out}
C {lab_pin.sym} 2100 2030 0 1 {name=l216 lab=vss}
T {wire estimate: 100 um to the logic's clock root} 2140 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=M0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} -20 2300 0 0 {name=l301 lab=y0}
C {lab_pin.sym} 20 2330 0 1 {name=l302 lab=yb0}
C {lab_pin.sym} 20 2300 0 1 {name=l303 lab=vdd}
T {yb0 = not y0, a minimum inverter for the keeper} 40 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2300 0 0 {name=M0o l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l304 lab=yb0}
C {lab_pin.sym} 280 2300 0 0 {name=l305 lab=y0}
C {lab_pin.sym} 320 2330 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 320 2300 0 1 {name=l307 lab=vss}
T {minimum inverter, nmos side} 340 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2300 0 0 {name=M0p l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 580 2300 0 0 {name=l309 lab=yb0}
C {lab_pin.sym} 620 2330 0 1 {name=l310 lab=y0}
C {lab_pin.sym} 620 2300 0 1 {name=l311 lab=vdd}
T {weak keeper on y0: a parked clock at 125 C leaks y0 in about 250 ns} 640 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=M0q l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2270 0 1 {name=l312 lab=y0}
C {lab_pin.sym} 880 2300 0 0 {name=l313 lab=yb0}
C {lab_pin.sym} 920 2330 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 920 2300 0 1 {name=l315 lab=vss}
T {weak keeper on y0, nmos side; the precharge and evaluate pairs overpower both} 940 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=M1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 1180 2300 0 0 {name=l317 lab=y1}
C {lab_pin.sym} 1220 2330 0 1 {name=l318 lab=yb1}
C {lab_pin.sym} 1220 2300 0 1 {name=l319 lab=vdd}
T {as M0n} 1240 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2300 0 0 {name=M1o l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 1 {name=l320 lab=yb1}
C {lab_pin.sym} 1480 2300 0 0 {name=l321 lab=y1}
C {lab_pin.sym} 1520 2330 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 1520 2300 0 1 {name=l323 lab=vss}
T {as M0o} 1540 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2300 0 0 {name=M1p l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 1780 2300 0 0 {name=l325 lab=yb1}
C {lab_pin.sym} 1820 2330 0 1 {name=l326 lab=y1}
C {lab_pin.sym} 1820 2300 0 1 {name=l327 lab=vdd}
T {as M0p, on y1} 1840 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2300 0 0 {name=M1q l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2270 0 1 {name=l328 lab=y1}
C {lab_pin.sym} 2080 2300 0 0 {name=l329 lab=yb1}
C {lab_pin.sym} 2120 2330 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 2120 2300 0 1 {name=l331 lab=vss}
T {as M0q, on y1} 2140 2345 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {opin.sym} -300 -120 0 0 {name=p3 lab=s0}
C {opin.sym} -300 -80 0 0 {name=p4 lab=s1}
C {opin.sym} -300 -40 0 0 {name=p5 lab=s2}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
