v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {coarse.sch  NAND-tapped coarse delay with one-level select decode} -600 -2300 0 0 0.2 0.2 {}
C {ipin.sym} -600 -1960 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -1920 0 0 {name=p2 lab=a}
C {iopin.sym} -600 -1880 0 0 {name=p3 lab=b}
C {ipin.sym} -600 -1840 0 0 {name=p4 lab=s0}
C {ipin.sym} -600 -1800 0 0 {name=p5 lab=s1}
C {ipin.sym} -600 -1760 0 0 {name=p6 lab=s2}
C {ipin.sym} -600 -1720 0 0 {name=p7 lab=sb0}
C {ipin.sym} -600 -1680 0 0 {name=p8 lab=sb1}
C {ipin.sym} -600 -1640 0 0 {name=p9 lab=sb2}
C {iopin.sym} -600 -1600 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -1560 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=D1pa l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l1 lab=D1_m1}
C {lab_pin.sym} 1180 0 0 0 {name=l2 lab=s0}
C {lab_pin.sym} 1220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l4 lab=vdd}
T {D1pa: NOR3 select of C = 0, upsized for E1's 4.4 um of gate} 1240 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=D1pb l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l5 lab=D1_m2}
C {lab_pin.sym} 1180 100 0 0 {name=l6 lab=s1}
C {lab_pin.sym} 1220 70 0 0 {name=l7 lab=D1_m1}
C {lab_pin.sym} 1220 100 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=D1pc l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l9 lab=sel1}
C {lab_pin.sym} 1180 200 0 0 {name=l10 lab=s2}
C {lab_pin.sym} 1220 170 0 0 {name=l11 lab=D1_m2}
C {lab_pin.sym} 1220 200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=D1na l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=sel1}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=s0}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=D1nb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l17 lab=sel1}
C {lab_pin.sym} 1280 100 0 0 {name=l18 lab=s1}
C {lab_pin.sym} 1320 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=D1nc l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=sel1}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=E1pa l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l25 lab=e1}
C {lab_pin.sym} 1180 400 0 0 {name=l26 lab=in}
C {lab_pin.sym} 1220 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l28 lab=vdd}
T {E1pa: entry of C = 0, first of the four stages of D(0,0); drives A1's 9 um} 1240 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=E1pb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l29 lab=e1}
C {lab_pin.sym} 1280 400 0 0 {name=l30 lab=sel1}
C {lab_pin.sym} 1320 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l32 lab=vdd}
T {E1pb: select pmos: only holds e1 high while the stage is not selected, so small to speed sel1} 1340 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=E1na l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l33 lab=e1}
C {lab_pin.sym} 1180 500 0 0 {name=l34 lab=in}
C {lab_pin.sym} 1220 530 0 0 {name=l35 lab=E1_m}
C {lab_pin.sym} 1220 500 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=E1nb l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l37 lab=E1_m}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=sel1}
C {lab_pin.sym} 1220 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=A1pa l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l41 lab=a}
C {lab_pin.sym} 1180 800 0 0 {name=l42 lab=c2}
C {lab_pin.sym} 1220 770 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l44 lab=vdd}
T {A1pa: exit NAND onto a; p = n because one pmos must match the two-nmos stack, so half the fine load adds equally to both edges; 4.5 um sets df with 2.2 fF a step on each node} 1240 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=A1pb l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l45 lab=a}
C {lab_pin.sym} 1280 800 0 0 {name=l46 lab=e1}
C {lab_pin.sym} 1320 770 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 800 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=A1na l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l49 lab=a}
C {lab_pin.sym} 1180 900 0 0 {name=l50 lab=c2}
C {lab_pin.sym} 1220 930 0 0 {name=l51 lab=A1_m}
C {lab_pin.sym} 1220 900 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=A1nb l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l53 lab=A1_m}
C {lab_pin.sym} 1180 1000 0 0 {name=l54 lab=e1}
C {lab_pin.sym} 1220 1030 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=B1pa l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l57 lab=b}
C {lab_pin.sym} 1180 1200 0 0 {name=l58 lab=a}
C {lab_pin.sym} 1220 1170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l60 lab=vdd}
T {B1pa: exit NAND onto b, the same gate as A1 so their rise and fall errors cancel; second input tied high} 1240 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=B1pb l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 0 {name=l61 lab=b}
C {lab_pin.sym} 1280 1200 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1320 1170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1320 1200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=B1na l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l65 lab=b}
C {lab_pin.sym} 1180 1300 0 0 {name=l66 lab=a}
C {lab_pin.sym} 1220 1330 0 0 {name=l67 lab=B1_m}
C {lab_pin.sym} 1220 1300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=B1nb l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l69 lab=B1_m}
C {lab_pin.sym} 1180 1400 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 1430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=D2pa l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l73 lab=D2_m1}
C {lab_pin.sym} 2380 0 0 0 {name=l74 lab=sb0}
C {lab_pin.sym} 2420 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l76 lab=vdd}
T {D2pa: NOR3 select decode, three series pmos 4 um: the select must settle within T/2 - D after the falling load edge} 2440 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=D2pb l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 0 {name=l77 lab=D2_m2}
C {lab_pin.sym} 2380 100 0 0 {name=l78 lab=s1}
C {lab_pin.sym} 2420 70 0 0 {name=l79 lab=D2_m1}
C {lab_pin.sym} 2420 100 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=D2pc l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l81 lab=sel2}
C {lab_pin.sym} 2380 200 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 2420 170 0 0 {name=l83 lab=D2_m2}
C {lab_pin.sym} 2420 200 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=D2na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l85 lab=sel2}
C {lab_pin.sym} 2480 0 0 0 {name=l86 lab=sb0}
C {lab_pin.sym} 2520 30 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=D2nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l89 lab=sel2}
C {lab_pin.sym} 2480 100 0 0 {name=l90 lab=s1}
C {lab_pin.sym} 2520 130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2520 100 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=D2nc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l93 lab=sel2}
C {lab_pin.sym} 2480 200 0 0 {name=l94 lab=s2}
C {lab_pin.sym} 2520 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2520 200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=E2pa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l97 lab=e2}
C {lab_pin.sym} 2380 400 0 0 {name=l98 lab=in}
C {lab_pin.sym} 2420 370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l100 lab=vdd}
T {E2pa: entry, sized for A2} 2440 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=E2pb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l101 lab=e2}
C {lab_pin.sym} 2480 400 0 0 {name=l102 lab=sel2}
C {lab_pin.sym} 2520 370 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=E2na l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l105 lab=e2}
C {lab_pin.sym} 2380 500 0 0 {name=l106 lab=in}
C {lab_pin.sym} 2420 530 0 0 {name=l107 lab=E2_m}
C {lab_pin.sym} 2420 500 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=E2nb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l109 lab=E2_m}
C {lab_pin.sym} 2380 600 0 0 {name=l110 lab=sel2}
C {lab_pin.sym} 2420 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=A2pa l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l113 lab=a2}
C {lab_pin.sym} 2380 800 0 0 {name=l114 lab=c3}
C {lab_pin.sym} 2420 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=l116 lab=vdd}
T {A2pa: taper from the chain to A1: stage 2 drives A1's 9 um, tapered over stages 2 to 4 so every coarse step is alike} 2440 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=A2pb l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l117 lab=a2}
C {lab_pin.sym} 2480 800 0 0 {name=l118 lab=e2}
C {lab_pin.sym} 2520 770 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2520 800 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=A2na l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l121 lab=a2}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=c3}
C {lab_pin.sym} 2420 930 0 0 {name=l123 lab=A2_m}
C {lab_pin.sym} 2420 900 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=A2nb l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l125 lab=A2_m}
C {lab_pin.sym} 2380 1000 0 0 {name=l126 lab=e2}
C {lab_pin.sym} 2420 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=B2pa l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=l129 lab=c2}
C {lab_pin.sym} 2380 1200 0 0 {name=l130 lab=a2}
C {lab_pin.sym} 2420 1170 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l132 lab=vdd}
T {B2pa: taper, drives A1's c input} 2440 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=B2pb l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 0 {name=l133 lab=c2}
C {lab_pin.sym} 2480 1200 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 2520 1170 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2520 1200 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=B2na l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 0 {name=l137 lab=c2}
C {lab_pin.sym} 2380 1300 0 0 {name=l138 lab=a2}
C {lab_pin.sym} 2420 1330 0 0 {name=l139 lab=B2_m}
C {lab_pin.sym} 2420 1300 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=B2nb l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l141 lab=B2_m}
C {lab_pin.sym} 2380 1400 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2420 1430 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2420 1400 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=D3pa l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l145 lab=D3_m1}
C {lab_pin.sym} 3580 0 0 0 {name=l146 lab=s0}
C {lab_pin.sym} 3620 -30 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=D3pb l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 0 {name=l149 lab=D3_m2}
C {lab_pin.sym} 3580 100 0 0 {name=l150 lab=sb1}
C {lab_pin.sym} 3620 70 0 0 {name=l151 lab=D3_m1}
C {lab_pin.sym} 3620 100 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=D3pc l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 0 {name=l153 lab=sel3}
C {lab_pin.sym} 3580 200 0 0 {name=l154 lab=s2}
C {lab_pin.sym} 3620 170 0 0 {name=l155 lab=D3_m2}
C {lab_pin.sym} 3620 200 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 0 0 0 {name=D3na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 0 {name=l157 lab=sel3}
C {lab_pin.sym} 3680 0 0 0 {name=l158 lab=s0}
C {lab_pin.sym} 3720 30 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3720 0 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 100 0 0 {name=D3nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 70 0 0 {name=l161 lab=sel3}
C {lab_pin.sym} 3680 100 0 0 {name=l162 lab=sb1}
C {lab_pin.sym} 3720 130 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 3720 100 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 200 0 0 {name=D3nc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 170 0 0 {name=l165 lab=sel3}
C {lab_pin.sym} 3680 200 0 0 {name=l166 lab=s2}
C {lab_pin.sym} 3720 230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 3720 200 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=E3pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 430 0 0 {name=l169 lab=e3}
C {lab_pin.sym} 3580 400 0 0 {name=l170 lab=in}
C {lab_pin.sym} 3620 370 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 3620 400 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 400 0 0 {name=E3pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 430 0 0 {name=l173 lab=e3}
C {lab_pin.sym} 3680 400 0 0 {name=l174 lab=sel3}
C {lab_pin.sym} 3720 370 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 3720 400 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=E3na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 470 0 0 {name=l177 lab=e3}
C {lab_pin.sym} 3580 500 0 0 {name=l178 lab=in}
C {lab_pin.sym} 3620 530 0 0 {name=l179 lab=E3_m}
C {lab_pin.sym} 3620 500 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=E3nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l181 lab=E3_m}
C {lab_pin.sym} 3580 600 0 0 {name=l182 lab=sel3}
C {lab_pin.sym} 3620 630 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 3620 600 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 800 0 0 {name=A3pa l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 830 0 0 {name=l185 lab=a3}
C {lab_pin.sym} 3580 800 0 0 {name=l186 lab=c4}
C {lab_pin.sym} 3620 770 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 3620 800 0 0 {name=l188 lab=vdd}
T {A3pa: taper} 3640 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 800 0 0 {name=A3pb l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 830 0 0 {name=l189 lab=a3}
C {lab_pin.sym} 3680 800 0 0 {name=l190 lab=e3}
C {lab_pin.sym} 3720 770 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 3720 800 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 900 0 0 {name=A3na l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 870 0 0 {name=l193 lab=a3}
C {lab_pin.sym} 3580 900 0 0 {name=l194 lab=c4}
C {lab_pin.sym} 3620 930 0 0 {name=l195 lab=A3_m}
C {lab_pin.sym} 3620 900 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=A3nb l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 0 {name=l197 lab=A3_m}
C {lab_pin.sym} 3580 1000 0 0 {name=l198 lab=e3}
C {lab_pin.sym} 3620 1030 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 3620 1000 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=B3pa l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1230 0 0 {name=l201 lab=c3}
C {lab_pin.sym} 3580 1200 0 0 {name=l202 lab=a3}
C {lab_pin.sym} 3620 1170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 3620 1200 0 0 {name=l204 lab=vdd}
T {B3pa: taper} 3640 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1200 0 0 {name=B3pb l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 1230 0 0 {name=l205 lab=c3}
C {lab_pin.sym} 3680 1200 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 3720 1170 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 3720 1200 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1300 0 0 {name=B3na l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1270 0 0 {name=l209 lab=c3}
C {lab_pin.sym} 3580 1300 0 0 {name=l210 lab=a3}
C {lab_pin.sym} 3620 1330 0 0 {name=l211 lab=B3_m}
C {lab_pin.sym} 3620 1300 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1400 0 0 {name=B3nb l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 0 {name=l213 lab=B3_m}
C {lab_pin.sym} 3580 1400 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 3620 1430 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 3620 1400 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=D4pa l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 30 0 0 {name=l217 lab=D4_m1}
C {lab_pin.sym} 4780 0 0 0 {name=l218 lab=sb0}
C {lab_pin.sym} 4820 -30 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 4820 0 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 100 0 0 {name=D4pb l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 130 0 0 {name=l221 lab=D4_m2}
C {lab_pin.sym} 4780 100 0 0 {name=l222 lab=sb1}
C {lab_pin.sym} 4820 70 0 0 {name=l223 lab=D4_m1}
C {lab_pin.sym} 4820 100 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 200 0 0 {name=D4pc l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 230 0 0 {name=l225 lab=sel4}
C {lab_pin.sym} 4780 200 0 0 {name=l226 lab=s2}
C {lab_pin.sym} 4820 170 0 0 {name=l227 lab=D4_m2}
C {lab_pin.sym} 4820 200 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 0 0 0 {name=D4na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 0 {name=l229 lab=sel4}
C {lab_pin.sym} 4880 0 0 0 {name=l230 lab=sb0}
C {lab_pin.sym} 4920 30 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 4920 0 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=D4nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 70 0 0 {name=l233 lab=sel4}
C {lab_pin.sym} 4880 100 0 0 {name=l234 lab=sb1}
C {lab_pin.sym} 4920 130 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 4920 100 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 200 0 0 {name=D4nc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 170 0 0 {name=l237 lab=sel4}
C {lab_pin.sym} 4880 200 0 0 {name=l238 lab=s2}
C {lab_pin.sym} 4920 230 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 4920 200 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 400 0 0 {name=E4pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 430 0 0 {name=l241 lab=e4}
C {lab_pin.sym} 4780 400 0 0 {name=l242 lab=in}
C {lab_pin.sym} 4820 370 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 4820 400 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 400 0 0 {name=E4pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 430 0 0 {name=l245 lab=e4}
C {lab_pin.sym} 4880 400 0 0 {name=l246 lab=sel4}
C {lab_pin.sym} 4920 370 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 4920 400 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 500 0 0 {name=E4na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 470 0 0 {name=l249 lab=e4}
C {lab_pin.sym} 4780 500 0 0 {name=l250 lab=in}
C {lab_pin.sym} 4820 530 0 0 {name=l251 lab=E4_m}
C {lab_pin.sym} 4820 500 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 600 0 0 {name=E4nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 570 0 0 {name=l253 lab=E4_m}
C {lab_pin.sym} 4780 600 0 0 {name=l254 lab=sel4}
C {lab_pin.sym} 4820 630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 4820 600 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 800 0 0 {name=A4pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 830 0 0 {name=l257 lab=a4}
C {lab_pin.sym} 4780 800 0 0 {name=l258 lab=c5}
C {lab_pin.sym} 4820 770 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 4820 800 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 800 0 0 {name=A4pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 830 0 0 {name=l261 lab=a4}
C {lab_pin.sym} 4880 800 0 0 {name=l262 lab=e4}
C {lab_pin.sym} 4920 770 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 4920 800 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 900 0 0 {name=A4na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 870 0 0 {name=l265 lab=a4}
C {lab_pin.sym} 4780 900 0 0 {name=l266 lab=c5}
C {lab_pin.sym} 4820 930 0 0 {name=l267 lab=A4_m}
C {lab_pin.sym} 4820 900 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1000 0 0 {name=A4nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 970 0 0 {name=l269 lab=A4_m}
C {lab_pin.sym} 4780 1000 0 0 {name=l270 lab=e4}
C {lab_pin.sym} 4820 1030 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 4820 1000 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1200 0 0 {name=B4pa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1230 0 0 {name=l273 lab=c4}
C {lab_pin.sym} 4780 1200 0 0 {name=l274 lab=a4}
C {lab_pin.sym} 4820 1170 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 4820 1200 0 0 {name=l276 lab=vdd}
T {B4pa: taper} 4840 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1200 0 0 {name=B4pb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 1230 0 0 {name=l277 lab=c4}
C {lab_pin.sym} 4880 1200 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 4920 1170 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 4920 1200 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1300 0 0 {name=B4na l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1270 0 0 {name=l281 lab=c4}
C {lab_pin.sym} 4780 1300 0 0 {name=l282 lab=a4}
C {lab_pin.sym} 4820 1330 0 0 {name=l283 lab=B4_m}
C {lab_pin.sym} 4820 1300 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1400 0 0 {name=B4nb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1370 0 0 {name=l285 lab=B4_m}
C {lab_pin.sym} 4780 1400 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 4820 1430 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 4820 1400 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=D5pa l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 30 0 0 {name=l289 lab=D5_m1}
C {lab_pin.sym} 5980 0 0 0 {name=l290 lab=s0}
C {lab_pin.sym} 6020 -30 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 6020 0 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 100 0 0 {name=D5pb l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 130 0 0 {name=l293 lab=D5_m2}
C {lab_pin.sym} 5980 100 0 0 {name=l294 lab=s1}
C {lab_pin.sym} 6020 70 0 0 {name=l295 lab=D5_m1}
C {lab_pin.sym} 6020 100 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 200 0 0 {name=D5pc l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 230 0 0 {name=l297 lab=sel5}
C {lab_pin.sym} 5980 200 0 0 {name=l298 lab=sb2}
C {lab_pin.sym} 6020 170 0 0 {name=l299 lab=D5_m2}
C {lab_pin.sym} 6020 200 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 0 0 0 {name=D5na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 -30 0 0 {name=l301 lab=sel5}
C {lab_pin.sym} 6080 0 0 0 {name=l302 lab=s0}
C {lab_pin.sym} 6120 30 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 6120 0 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 100 0 0 {name=D5nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 70 0 0 {name=l305 lab=sel5}
C {lab_pin.sym} 6080 100 0 0 {name=l306 lab=s1}
C {lab_pin.sym} 6120 130 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 6120 100 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 200 0 0 {name=D5nc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 170 0 0 {name=l309 lab=sel5}
C {lab_pin.sym} 6080 200 0 0 {name=l310 lab=sb2}
C {lab_pin.sym} 6120 230 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 6120 200 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 400 0 0 {name=E5pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 430 0 0 {name=l313 lab=e5}
C {lab_pin.sym} 5980 400 0 0 {name=l314 lab=in}
C {lab_pin.sym} 6020 370 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 6020 400 0 0 {name=l316 lab=vdd}
T {E5pa: entry NAND, chain size} 6040 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 400 0 0 {name=E5pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 430 0 0 {name=l317 lab=e5}
C {lab_pin.sym} 6080 400 0 0 {name=l318 lab=sel5}
C {lab_pin.sym} 6120 370 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 6120 400 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 500 0 0 {name=E5na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 470 0 0 {name=l321 lab=e5}
C {lab_pin.sym} 5980 500 0 0 {name=l322 lab=in}
C {lab_pin.sym} 6020 530 0 0 {name=l323 lab=E5_m}
C {lab_pin.sym} 6020 500 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 600 0 0 {name=E5nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 570 0 0 {name=l325 lab=E5_m}
C {lab_pin.sym} 5980 600 0 0 {name=l326 lab=sel5}
C {lab_pin.sym} 6020 630 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 6020 600 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 800 0 0 {name=A5pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 830 0 0 {name=l329 lab=a5}
C {lab_pin.sym} 5980 800 0 0 {name=l330 lab=c6}
C {lab_pin.sym} 6020 770 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 6020 800 0 0 {name=l332 lab=vdd}
T {A5pa: chain NAND (c_k+1 on the top nmos, the late input); size copied by the TDC chain} 6040 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 800 0 0 {name=A5pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 830 0 0 {name=l333 lab=a5}
C {lab_pin.sym} 6080 800 0 0 {name=l334 lab=e5}
C {lab_pin.sym} 6120 770 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 6120 800 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 900 0 0 {name=A5na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 870 0 0 {name=l337 lab=a5}
C {lab_pin.sym} 5980 900 0 0 {name=l338 lab=c6}
C {lab_pin.sym} 6020 930 0 0 {name=l339 lab=A5_m}
C {lab_pin.sym} 6020 900 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1000 0 0 {name=A5nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 970 0 0 {name=l341 lab=A5_m}
C {lab_pin.sym} 5980 1000 0 0 {name=l342 lab=e5}
C {lab_pin.sym} 6020 1030 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 6020 1000 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1200 0 0 {name=B5pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 1230 0 0 {name=l345 lab=c5}
C {lab_pin.sym} 5980 1200 0 0 {name=l346 lab=a5}
C {lab_pin.sym} 6020 1170 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 6020 1200 0 0 {name=l348 lab=vdd}
T {B5pa: chain NAND B, second input tied high so its load equals A's} 6040 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 1200 0 0 {name=B5pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 1230 0 0 {name=l349 lab=c5}
C {lab_pin.sym} 6080 1200 0 0 {name=l350 lab=vdd}
C {lab_pin.sym} 6120 1170 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 6120 1200 0 0 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1300 0 0 {name=B5na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1270 0 0 {name=l353 lab=c5}
C {lab_pin.sym} 5980 1300 0 0 {name=l354 lab=a5}
C {lab_pin.sym} 6020 1330 0 0 {name=l355 lab=B5_m}
C {lab_pin.sym} 6020 1300 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1400 0 0 {name=B5nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1370 0 0 {name=l357 lab=B5_m}
C {lab_pin.sym} 5980 1400 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 6020 1430 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 6020 1400 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 0 0 0 {name=D6pa l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 30 0 0 {name=l361 lab=D6_m1}
C {lab_pin.sym} 7180 0 0 0 {name=l362 lab=sb0}
C {lab_pin.sym} 7220 -30 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 7220 0 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 100 0 0 {name=D6pb l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 130 0 0 {name=l365 lab=D6_m2}
C {lab_pin.sym} 7180 100 0 0 {name=l366 lab=s1}
C {lab_pin.sym} 7220 70 0 0 {name=l367 lab=D6_m1}
C {lab_pin.sym} 7220 100 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 200 0 0 {name=D6pc l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 230 0 0 {name=l369 lab=sel6}
C {lab_pin.sym} 7180 200 0 0 {name=l370 lab=sb2}
C {lab_pin.sym} 7220 170 0 0 {name=l371 lab=D6_m2}
C {lab_pin.sym} 7220 200 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 0 0 0 {name=D6na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -30 0 0 {name=l373 lab=sel6}
C {lab_pin.sym} 7280 0 0 0 {name=l374 lab=sb0}
C {lab_pin.sym} 7320 30 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 7320 0 0 0 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 100 0 0 {name=D6nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 70 0 0 {name=l377 lab=sel6}
C {lab_pin.sym} 7280 100 0 0 {name=l378 lab=s1}
C {lab_pin.sym} 7320 130 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 7320 100 0 0 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 200 0 0 {name=D6nc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 170 0 0 {name=l381 lab=sel6}
C {lab_pin.sym} 7280 200 0 0 {name=l382 lab=sb2}
C {lab_pin.sym} 7320 230 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 7320 200 0 0 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 400 0 0 {name=E6pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 430 0 0 {name=l385 lab=e6}
C {lab_pin.sym} 7180 400 0 0 {name=l386 lab=in}
C {lab_pin.sym} 7220 370 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 7220 400 0 0 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7300 400 0 0 {name=E6pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 430 0 0 {name=l389 lab=e6}
C {lab_pin.sym} 7280 400 0 0 {name=l390 lab=sel6}
C {lab_pin.sym} 7320 370 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 7320 400 0 0 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 500 0 0 {name=E6na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 470 0 0 {name=l393 lab=e6}
C {lab_pin.sym} 7180 500 0 0 {name=l394 lab=in}
C {lab_pin.sym} 7220 530 0 0 {name=l395 lab=E6_m}
C {lab_pin.sym} 7220 500 0 0 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 600 0 0 {name=E6nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 570 0 0 {name=l397 lab=E6_m}
C {lab_pin.sym} 7180 600 0 0 {name=l398 lab=sel6}
C {lab_pin.sym} 7220 630 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 7220 600 0 0 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 800 0 0 {name=A6pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 830 0 0 {name=l401 lab=a6}
C {lab_pin.sym} 7180 800 0 0 {name=l402 lab=c7}
C {lab_pin.sym} 7220 770 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 7220 800 0 0 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7300 800 0 0 {name=A6pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 830 0 0 {name=l405 lab=a6}
C {lab_pin.sym} 7280 800 0 0 {name=l406 lab=e6}
C {lab_pin.sym} 7320 770 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 7320 800 0 0 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 900 0 0 {name=A6na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 870 0 0 {name=l409 lab=a6}
C {lab_pin.sym} 7180 900 0 0 {name=l410 lab=c7}
C {lab_pin.sym} 7220 930 0 0 {name=l411 lab=A6_m}
C {lab_pin.sym} 7220 900 0 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1000 0 0 {name=A6nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 970 0 0 {name=l413 lab=A6_m}
C {lab_pin.sym} 7180 1000 0 0 {name=l414 lab=e6}
C {lab_pin.sym} 7220 1030 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 7220 1000 0 0 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1200 0 0 {name=B6pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1230 0 0 {name=l417 lab=c6}
C {lab_pin.sym} 7180 1200 0 0 {name=l418 lab=a6}
C {lab_pin.sym} 7220 1170 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 7220 1200 0 0 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7300 1200 0 0 {name=B6pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 1230 0 0 {name=l421 lab=c6}
C {lab_pin.sym} 7280 1200 0 0 {name=l422 lab=vdd}
C {lab_pin.sym} 7320 1170 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 7320 1200 0 0 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1300 0 0 {name=B6na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1270 0 0 {name=l425 lab=c6}
C {lab_pin.sym} 7180 1300 0 0 {name=l426 lab=a6}
C {lab_pin.sym} 7220 1330 0 0 {name=l427 lab=B6_m}
C {lab_pin.sym} 7220 1300 0 0 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1400 0 0 {name=B6nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1370 0 0 {name=l429 lab=B6_m}
C {lab_pin.sym} 7180 1400 0 0 {name=l430 lab=vdd}
C {lab_pin.sym} 7220 1430 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 7220 1400 0 0 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=D7pa l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 30 0 0 {name=l433 lab=D7_m1}
C {lab_pin.sym} 8380 0 0 0 {name=l434 lab=s0}
C {lab_pin.sym} 8420 -30 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 8420 0 0 0 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 100 0 0 {name=D7pb l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 130 0 0 {name=l437 lab=D7_m2}
C {lab_pin.sym} 8380 100 0 0 {name=l438 lab=sb1}
C {lab_pin.sym} 8420 70 0 0 {name=l439 lab=D7_m1}
C {lab_pin.sym} 8420 100 0 0 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 200 0 0 {name=D7pc l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 230 0 0 {name=l441 lab=sel7}
C {lab_pin.sym} 8380 200 0 0 {name=l442 lab=sb2}
C {lab_pin.sym} 8420 170 0 0 {name=l443 lab=D7_m2}
C {lab_pin.sym} 8420 200 0 0 {name=l444 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 0 0 0 {name=D7na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 -30 0 0 {name=l445 lab=sel7}
C {lab_pin.sym} 8480 0 0 0 {name=l446 lab=s0}
C {lab_pin.sym} 8520 30 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 8520 0 0 0 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 100 0 0 {name=D7nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 70 0 0 {name=l449 lab=sel7}
C {lab_pin.sym} 8480 100 0 0 {name=l450 lab=sb1}
C {lab_pin.sym} 8520 130 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 8520 100 0 0 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8500 200 0 0 {name=D7nc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 170 0 0 {name=l453 lab=sel7}
C {lab_pin.sym} 8480 200 0 0 {name=l454 lab=sb2}
C {lab_pin.sym} 8520 230 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 8520 200 0 0 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 400 0 0 {name=E7pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 430 0 0 {name=l457 lab=e7}
C {lab_pin.sym} 8380 400 0 0 {name=l458 lab=in}
C {lab_pin.sym} 8420 370 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 8420 400 0 0 {name=l460 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 400 0 0 {name=E7pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 430 0 0 {name=l461 lab=e7}
C {lab_pin.sym} 8480 400 0 0 {name=l462 lab=sel7}
C {lab_pin.sym} 8520 370 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 8520 400 0 0 {name=l464 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 500 0 0 {name=E7na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 470 0 0 {name=l465 lab=e7}
C {lab_pin.sym} 8380 500 0 0 {name=l466 lab=in}
C {lab_pin.sym} 8420 530 0 0 {name=l467 lab=E7_m}
C {lab_pin.sym} 8420 500 0 0 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 600 0 0 {name=E7nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 570 0 0 {name=l469 lab=E7_m}
C {lab_pin.sym} 8380 600 0 0 {name=l470 lab=sel7}
C {lab_pin.sym} 8420 630 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 8420 600 0 0 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 800 0 0 {name=A7pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 830 0 0 {name=l473 lab=a7}
C {lab_pin.sym} 8380 800 0 0 {name=l474 lab=c8}
C {lab_pin.sym} 8420 770 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} 8420 800 0 0 {name=l476 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 800 0 0 {name=A7pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 830 0 0 {name=l477 lab=a7}
C {lab_pin.sym} 8480 800 0 0 {name=l478 lab=e7}
C {lab_pin.sym} 8520 770 0 0 {name=l479 lab=vdd}
C {lab_pin.sym} 8520 800 0 0 {name=l480 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 900 0 0 {name=A7na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 870 0 0 {name=l481 lab=a7}
C {lab_pin.sym} 8380 900 0 0 {name=l482 lab=c8}
C {lab_pin.sym} 8420 930 0 0 {name=l483 lab=A7_m}
C {lab_pin.sym} 8420 900 0 0 {name=l484 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1000 0 0 {name=A7nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 970 0 0 {name=l485 lab=A7_m}
C {lab_pin.sym} 8380 1000 0 0 {name=l486 lab=e7}
C {lab_pin.sym} 8420 1030 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 8420 1000 0 0 {name=l488 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 1200 0 0 {name=B7pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 1230 0 0 {name=l489 lab=c7}
C {lab_pin.sym} 8380 1200 0 0 {name=l490 lab=a7}
C {lab_pin.sym} 8420 1170 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 8420 1200 0 0 {name=l492 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 1200 0 0 {name=B7pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 1230 0 0 {name=l493 lab=c7}
C {lab_pin.sym} 8480 1200 0 0 {name=l494 lab=vdd}
C {lab_pin.sym} 8520 1170 0 0 {name=l495 lab=vdd}
C {lab_pin.sym} 8520 1200 0 0 {name=l496 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1300 0 0 {name=B7na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 1270 0 0 {name=l497 lab=c7}
C {lab_pin.sym} 8380 1300 0 0 {name=l498 lab=a7}
C {lab_pin.sym} 8420 1330 0 0 {name=l499 lab=B7_m}
C {lab_pin.sym} 8420 1300 0 0 {name=l500 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1400 0 0 {name=B7nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 1370 0 0 {name=l501 lab=B7_m}
C {lab_pin.sym} 8380 1400 0 0 {name=l502 lab=vdd}
C {lab_pin.sym} 8420 1430 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 8420 1400 0 0 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 0 0 0 {name=D8pa l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 30 0 0 {name=l505 lab=D8_m1}
C {lab_pin.sym} 9580 0 0 0 {name=l506 lab=sb0}
C {lab_pin.sym} 9620 -30 0 0 {name=l507 lab=vdd}
C {lab_pin.sym} 9620 0 0 0 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 100 0 0 {name=D8pb l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 130 0 0 {name=l509 lab=D8_m2}
C {lab_pin.sym} 9580 100 0 0 {name=l510 lab=sb1}
C {lab_pin.sym} 9620 70 0 0 {name=l511 lab=D8_m1}
C {lab_pin.sym} 9620 100 0 0 {name=l512 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 200 0 0 {name=D8pc l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 230 0 0 {name=l513 lab=sel8}
C {lab_pin.sym} 9580 200 0 0 {name=l514 lab=sb2}
C {lab_pin.sym} 9620 170 0 0 {name=l515 lab=D8_m2}
C {lab_pin.sym} 9620 200 0 0 {name=l516 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 9700 0 0 0 {name=D8na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9720 -30 0 0 {name=l517 lab=sel8}
C {lab_pin.sym} 9680 0 0 0 {name=l518 lab=sb0}
C {lab_pin.sym} 9720 30 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 9720 0 0 0 {name=l520 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9700 100 0 0 {name=D8nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9720 70 0 0 {name=l521 lab=sel8}
C {lab_pin.sym} 9680 100 0 0 {name=l522 lab=sb1}
C {lab_pin.sym} 9720 130 0 0 {name=l523 lab=vss}
C {lab_pin.sym} 9720 100 0 0 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9700 200 0 0 {name=D8nc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9720 170 0 0 {name=l525 lab=sel8}
C {lab_pin.sym} 9680 200 0 0 {name=l526 lab=sb2}
C {lab_pin.sym} 9720 230 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 9720 200 0 0 {name=l528 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 400 0 0 {name=E8pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 430 0 0 {name=l529 lab=e8}
C {lab_pin.sym} 9580 400 0 0 {name=l530 lab=in}
C {lab_pin.sym} 9620 370 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 9620 400 0 0 {name=l532 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9700 400 0 0 {name=E8pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9720 430 0 0 {name=l533 lab=e8}
C {lab_pin.sym} 9680 400 0 0 {name=l534 lab=sel8}
C {lab_pin.sym} 9720 370 0 0 {name=l535 lab=vdd}
C {lab_pin.sym} 9720 400 0 0 {name=l536 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 500 0 0 {name=E8na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 470 0 0 {name=l537 lab=e8}
C {lab_pin.sym} 9580 500 0 0 {name=l538 lab=in}
C {lab_pin.sym} 9620 530 0 0 {name=l539 lab=E8_m}
C {lab_pin.sym} 9620 500 0 0 {name=l540 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 600 0 0 {name=E8nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 570 0 0 {name=l541 lab=E8_m}
C {lab_pin.sym} 9580 600 0 0 {name=l542 lab=sel8}
C {lab_pin.sym} 9620 630 0 0 {name=l543 lab=vss}
C {lab_pin.sym} 9620 600 0 0 {name=l544 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 800 0 0 {name=A8pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 830 0 0 {name=l545 lab=a8}
C {lab_pin.sym} 9580 800 0 0 {name=l546 lab=vdd}
C {lab_pin.sym} 9620 770 0 0 {name=l547 lab=vdd}
C {lab_pin.sym} 9620 800 0 0 {name=l548 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9700 800 0 0 {name=A8pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9720 830 0 0 {name=l549 lab=a8}
C {lab_pin.sym} 9680 800 0 0 {name=l550 lab=e8}
C {lab_pin.sym} 9720 770 0 0 {name=l551 lab=vdd}
C {lab_pin.sym} 9720 800 0 0 {name=l552 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 900 0 0 {name=A8na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 870 0 0 {name=l553 lab=a8}
C {lab_pin.sym} 9580 900 0 0 {name=l554 lab=vdd}
C {lab_pin.sym} 9620 930 0 0 {name=l555 lab=A8_m}
C {lab_pin.sym} 9620 900 0 0 {name=l556 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 1000 0 0 {name=A8nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 970 0 0 {name=l557 lab=A8_m}
C {lab_pin.sym} 9580 1000 0 0 {name=l558 lab=e8}
C {lab_pin.sym} 9620 1030 0 0 {name=l559 lab=vss}
C {lab_pin.sym} 9620 1000 0 0 {name=l560 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 1200 0 0 {name=B8pa l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 1230 0 0 {name=l561 lab=c8}
C {lab_pin.sym} 9580 1200 0 0 {name=l562 lab=a8}
C {lab_pin.sym} 9620 1170 0 0 {name=l563 lab=vdd}
C {lab_pin.sym} 9620 1200 0 0 {name=l564 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9700 1200 0 0 {name=B8pb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9720 1230 0 0 {name=l565 lab=c8}
C {lab_pin.sym} 9680 1200 0 0 {name=l566 lab=vdd}
C {lab_pin.sym} 9720 1170 0 0 {name=l567 lab=vdd}
C {lab_pin.sym} 9720 1200 0 0 {name=l568 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 1300 0 0 {name=B8na l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 1270 0 0 {name=l569 lab=c8}
C {lab_pin.sym} 9580 1300 0 0 {name=l570 lab=a8}
C {lab_pin.sym} 9620 1330 0 0 {name=l571 lab=B8_m}
C {lab_pin.sym} 9620 1300 0 0 {name=l572 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 1400 0 0 {name=B8nb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 1370 0 0 {name=l573 lab=B8_m}
C {lab_pin.sym} 9580 1400 0 0 {name=l574 lab=vdd}
C {lab_pin.sym} 9620 1430 0 0 {name=l575 lab=vss}
C {lab_pin.sym} 9620 1400 0 0 {name=l576 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=Idap l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=l577 lab=dum}
C {lab_pin.sym} -420 0 0 0 {name=l578 lab=a}
C {lab_pin.sym} -380 -30 0 0 {name=l579 lab=vdd}
C {lab_pin.sym} -380 0 0 0 {name=l580 lab=vdd}
T {Idap: dummy on a, matches drv's ck input on b (a: B1 9 + 1.5 um, b: drv 9.4 + 1.5 um)} -360 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=Idan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l581 lab=dum}
C {lab_pin.sym} -420 100 0 0 {name=l582 lab=a}
C {lab_pin.sym} -380 130 0 0 {name=l583 lab=vss}
C {lab_pin.sym} -380 100 0 0 {name=l584 lab=vss}
C {capa.sym} -400 400 0 0 {name=Cw_in m=1 value=8f}
C {lab_pin.sym} -400 370 0 0 {name=l585 lab=in}
C {lab_pin.sym} -400 430 0 0 {name=l586 lab=vss}
T {Cw_in: in route along the 8 entry gates, 40 um x 0.2 fF/um} -370 390 0 0 0.15 0.15 {}
T {Stage k (k = 1 at the exit) is entered when C = k - 1: E_k = NAND(in, sel_k), a_k = NAND(c_k+1, E_k), c_k = NAND(a_k, vdd), c_9 = vdd, a = a_1, b = c_1. While in is low every node sits at one level for any code, so the selects may change only then: the register loads on the segment's falling output edge.} -600 -2200 0 0 0.2 0.2 {}
