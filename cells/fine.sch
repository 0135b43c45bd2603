v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fine.sch  Retiming register and split switched-load fine delay} -600 -2300 0 0 0.2 0.2 {}
C {iopin.sym} -600 -1960 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -1920 0 0 {name=p2 lab=b}
C {ipin.sym} -600 -1880 0 0 {name=p3 lab=ckt}
C {ipin.sym} -600 -1840 0 0 {name=p4 lab=eni}
C {opin.sym} -600 -1860 0 0 {name=p50 lab=eno}
C {ipin.sym} -600 -1800 0 0 {name=p5 lab=d0}
C {ipin.sym} -600 -1760 0 0 {name=p6 lab=d1}
C {ipin.sym} -600 -1720 0 0 {name=p7 lab=d2}
C {ipin.sym} -600 -1680 0 0 {name=p8 lab=d3}
C {ipin.sym} -600 -1640 0 0 {name=p9 lab=d4}
C {ipin.sym} -600 -1600 0 0 {name=p10 lab=d5}
C {ipin.sym} -600 -1560 0 0 {name=p11 lab=d6}
C {ipin.sym} -600 -1520 0 0 {name=p12 lab=d7}
C {ipin.sym} -600 -1480 0 0 {name=p13 lab=d8}
C {ipin.sym} -600 -1440 0 0 {name=p14 lab=d9}
C {ipin.sym} -600 -1400 0 0 {name=p15 lab=d10}
C {ipin.sym} -600 -1360 0 0 {name=p16 lab=d11}
C {ipin.sym} -600 -1320 0 0 {name=p17 lab=d12}
C {ipin.sym} -600 -1280 0 0 {name=p18 lab=d13}
C {ipin.sym} -600 -1240 0 0 {name=p19 lab=d14}
C {ipin.sym} -600 -1200 0 0 {name=p20 lab=d15}
C {ipin.sym} -600 -1160 0 0 {name=p21 lab=d16}
C {ipin.sym} -600 -1120 0 0 {name=p22 lab=d17}
C {ipin.sym} -600 -1080 0 0 {name=p23 lab=d18}
C {ipin.sym} -600 -1040 0 0 {name=p24 lab=d19}
C {opin.sym} -600 -1000 0 0 {name=p25 lab=q0}
C {opin.sym} -600 -960 0 0 {name=p26 lab=q1}
C {opin.sym} -600 -920 0 0 {name=p27 lab=q2}
C {opin.sym} -600 -880 0 0 {name=p28 lab=q3}
C {opin.sym} -600 -840 0 0 {name=p29 lab=q4}
C {opin.sym} -600 -800 0 0 {name=p30 lab=q5}
C {opin.sym} -600 -760 0 0 {name=p31 lab=q6}
C {opin.sym} -600 -720 0 0 {name=p32 lab=q7}
C {opin.sym} -600 -680 0 0 {name=p33 lab=q8}
C {opin.sym} -600 -640 0 0 {name=p34 lab=q9}
C {opin.sym} -600 -600 0 0 {name=p35 lab=q10}
C {opin.sym} -600 -560 0 0 {name=p36 lab=q11}
C {opin.sym} -600 -520 0 0 {name=p37 lab=q12}
C {opin.sym} -600 -480 0 0 {name=p38 lab=q13}
C {opin.sym} -600 -440 0 0 {name=p39 lab=q14}
C {opin.sym} -600 -400 0 0 {name=p40 lab=q15}
C {opin.sym} -600 -360 0 0 {name=p41 lab=q16}
C {opin.sym} -600 -320 0 0 {name=p42 lab=q17}
C {opin.sym} -600 -280 0 0 {name=p43 lab=q18}
C {opin.sym} -600 -240 0 0 {name=p44 lab=q19}
C {opin.sym} -600 -200 0 0 {name=p45 lab=qb0}
C {opin.sym} -600 -160 0 0 {name=p46 lab=qb1}
C {opin.sym} -600 -120 0 0 {name=p47 lab=qb2}
C {iopin.sym} -600 -80 0 0 {name=p48 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p49 lab=vss}
C {cells/cflop.sym} 0 -1400 0 0 {name=xr0}
C {lab_pin.sym} -80 -1480 0 0 {name=l1 lab=d0}
C {lab_pin.sym} -80 -1440 0 0 {name=l2 lab=en}
C {lab_pin.sym} -80 -1400 0 0 {name=l3 lab=enb}
C {lab_pin.sym} -80 -1360 0 0 {name=l4 lab=ck}
C {lab_pin.sym} -80 -1320 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 80 -1480 0 0 {name=l6 lab=q0}
C {lab_pin.sym} 80 -1360 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 80 -1320 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 80 -1440 0 0 {name=lxr0_qb lab=qb0}
C {cells/cflop.sym} 300 -1400 0 0 {name=xr1}
C {lab_pin.sym} 220 -1480 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 220 -1440 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 -1400 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 220 -1360 0 0 {name=l12 lab=ck}
C {lab_pin.sym} 220 -1320 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 380 -1480 0 0 {name=l14 lab=q1}
C {lab_pin.sym} 380 -1360 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 380 -1320 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 380 -1440 0 0 {name=lxr1_qb lab=qb1}
C {cells/cflop.sym} 600 -1400 0 0 {name=xr2}
C {lab_pin.sym} 520 -1480 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 520 -1440 0 0 {name=l18 lab=en}
C {lab_pin.sym} 520 -1400 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 520 -1360 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 520 -1320 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 680 -1480 0 0 {name=l22 lab=q2}
C {lab_pin.sym} 680 -1360 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 680 -1320 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 680 -1440 0 0 {name=lxr2_qb lab=qb2}
C {cells/rflop.sym} 900 -1400 0 0 {name=xr3}
C {lab_pin.sym} 820 -1480 0 0 {name=l25 lab=d3}
C {lab_pin.sym} 820 -1440 0 0 {name=l26 lab=en}
C {lab_pin.sym} 820 -1400 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 820 -1360 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 820 -1320 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} 980 -1480 0 0 {name=l30 lab=q3}
C {lab_pin.sym} 980 -1360 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 980 -1320 0 0 {name=l32 lab=vss}
C {cells/rflop.sym} 1200 -1400 0 0 {name=xr4}
C {lab_pin.sym} 1120 -1480 0 0 {name=l33 lab=d4}
C {lab_pin.sym} 1120 -1440 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1120 -1400 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 1120 -1360 0 0 {name=l36 lab=ck}
C {lab_pin.sym} 1120 -1320 0 0 {name=l37 lab=ckb}
C {lab_pin.sym} 1280 -1480 0 0 {name=l38 lab=q4}
C {lab_pin.sym} 1280 -1360 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1280 -1320 0 0 {name=l40 lab=vss}
C {cells/rflop.sym} 1500 -1400 0 0 {name=xr5}
C {lab_pin.sym} 1420 -1480 0 0 {name=l41 lab=d5}
C {lab_pin.sym} 1420 -1440 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1420 -1400 0 0 {name=l43 lab=enb}
C {lab_pin.sym} 1420 -1360 0 0 {name=l44 lab=ck}
C {lab_pin.sym} 1420 -1320 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 1580 -1480 0 0 {name=l46 lab=q5}
C {lab_pin.sym} 1580 -1360 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 -1320 0 0 {name=l48 lab=vss}
C {cells/rflop.sym} 1800 -1400 0 0 {name=xr6}
C {lab_pin.sym} 1720 -1480 0 0 {name=l49 lab=d6}
C {lab_pin.sym} 1720 -1440 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1720 -1400 0 0 {name=l51 lab=enb}
C {lab_pin.sym} 1720 -1360 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 1720 -1320 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 1880 -1480 0 0 {name=l54 lab=q6}
C {lab_pin.sym} 1880 -1360 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1880 -1320 0 0 {name=l56 lab=vss}
C {cells/rflop.sym} 2100 -1400 0 0 {name=xr7}
C {lab_pin.sym} 2020 -1480 0 0 {name=l57 lab=d7}
C {lab_pin.sym} 2020 -1440 0 0 {name=l58 lab=en}
C {lab_pin.sym} 2020 -1400 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 2020 -1360 0 0 {name=l60 lab=ck}
C {lab_pin.sym} 2020 -1320 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 2180 -1480 0 0 {name=l62 lab=q7}
C {lab_pin.sym} 2180 -1360 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2180 -1320 0 0 {name=l64 lab=vss}
C {cells/rflop.sym} 2400 -1400 0 0 {name=xr8}
C {lab_pin.sym} 2320 -1480 0 0 {name=l65 lab=d8}
C {lab_pin.sym} 2320 -1440 0 0 {name=l66 lab=en}
C {lab_pin.sym} 2320 -1400 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 2320 -1360 0 0 {name=l68 lab=ck}
C {lab_pin.sym} 2320 -1320 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} 2480 -1480 0 0 {name=l70 lab=q8}
C {lab_pin.sym} 2480 -1360 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2480 -1320 0 0 {name=l72 lab=vss}
C {cells/rflop.sym} 2700 -1400 0 0 {name=xr9}
C {lab_pin.sym} 2620 -1480 0 0 {name=l73 lab=d9}
C {lab_pin.sym} 2620 -1440 0 0 {name=l74 lab=en}
C {lab_pin.sym} 2620 -1400 0 0 {name=l75 lab=enb}
C {lab_pin.sym} 2620 -1360 0 0 {name=l76 lab=ck}
C {lab_pin.sym} 2620 -1320 0 0 {name=l77 lab=ckb}
C {lab_pin.sym} 2780 -1480 0 0 {name=l78 lab=q9}
C {lab_pin.sym} 2780 -1360 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2780 -1320 0 0 {name=l80 lab=vss}
C {cells/rflop.sym} 3000 -1400 0 0 {name=xr10}
C {lab_pin.sym} 2920 -1480 0 0 {name=l81 lab=d10}
C {lab_pin.sym} 2920 -1440 0 0 {name=l82 lab=en}
C {lab_pin.sym} 2920 -1400 0 0 {name=l83 lab=enb}
C {lab_pin.sym} 2920 -1360 0 0 {name=l84 lab=ck}
C {lab_pin.sym} 2920 -1320 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} 3080 -1480 0 0 {name=l86 lab=q10}
C {lab_pin.sym} 3080 -1360 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3080 -1320 0 0 {name=l88 lab=vss}
C {cells/rflop.sym} 3300 -1400 0 0 {name=xr11}
C {lab_pin.sym} 3220 -1480 0 0 {name=l89 lab=d11}
C {lab_pin.sym} 3220 -1440 0 0 {name=l90 lab=en}
C {lab_pin.sym} 3220 -1400 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 3220 -1360 0 0 {name=l92 lab=ck}
C {lab_pin.sym} 3220 -1320 0 0 {name=l93 lab=ckb}
C {lab_pin.sym} 3380 -1480 0 0 {name=l94 lab=q11}
C {lab_pin.sym} 3380 -1360 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 3380 -1320 0 0 {name=l96 lab=vss}
C {cells/rflop.sym} 3600 -1400 0 0 {name=xr12}
C {lab_pin.sym} 3520 -1480 0 0 {name=l97 lab=d12}
C {lab_pin.sym} 3520 -1440 0 0 {name=l98 lab=en}
C {lab_pin.sym} 3520 -1400 0 0 {name=l99 lab=enb}
C {lab_pin.sym} 3520 -1360 0 0 {name=l100 lab=ck}
C {lab_pin.sym} 3520 -1320 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} 3680 -1480 0 0 {name=l102 lab=q12}
C {lab_pin.sym} 3680 -1360 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 3680 -1320 0 0 {name=l104 lab=vss}
C {cells/rflop.sym} 3900 -1400 0 0 {name=xr13}
C {lab_pin.sym} 3820 -1480 0 0 {name=l105 lab=d13}
C {lab_pin.sym} 3820 -1440 0 0 {name=l106 lab=en}
C {lab_pin.sym} 3820 -1400 0 0 {name=l107 lab=enb}
C {lab_pin.sym} 3820 -1360 0 0 {name=l108 lab=ck}
C {lab_pin.sym} 3820 -1320 0 0 {name=l109 lab=ckb}
C {lab_pin.sym} 3980 -1480 0 0 {name=l110 lab=q13}
C {lab_pin.sym} 3980 -1360 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 3980 -1320 0 0 {name=l112 lab=vss}
C {cells/rflop.sym} 4200 -1400 0 0 {name=xr14}
C {lab_pin.sym} 4120 -1480 0 0 {name=l113 lab=d14}
C {lab_pin.sym} 4120 -1440 0 0 {name=l114 lab=en}
C {lab_pin.sym} 4120 -1400 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 4120 -1360 0 0 {name=l116 lab=ck}
C {lab_pin.sym} 4120 -1320 0 0 {name=l117 lab=ckb}
C {lab_pin.sym} 4280 -1480 0 0 {name=l118 lab=q14}
C {lab_pin.sym} 4280 -1360 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 4280 -1320 0 0 {name=l120 lab=vss}
C {cells/rflop.sym} 4500 -1400 0 0 {name=xr15}
C {lab_pin.sym} 4420 -1480 0 0 {name=l121 lab=d15}
C {lab_pin.sym} 4420 -1440 0 0 {name=l122 lab=en}
C {lab_pin.sym} 4420 -1400 0 0 {name=l123 lab=enb}
C {lab_pin.sym} 4420 -1360 0 0 {name=l124 lab=ck}
C {lab_pin.sym} 4420 -1320 0 0 {name=l125 lab=ckb}
C {lab_pin.sym} 4580 -1480 0 0 {name=l126 lab=q15}
C {lab_pin.sym} 4580 -1360 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 4580 -1320 0 0 {name=l128 lab=vss}
C {cells/rflop.sym} 4800 -1400 0 0 {name=xr16}
C {lab_pin.sym} 4720 -1480 0 0 {name=l129 lab=d16}
C {lab_pin.sym} 4720 -1440 0 0 {name=l130 lab=en}
C {lab_pin.sym} 4720 -1400 0 0 {name=l131 lab=enb}
C {lab_pin.sym} 4720 -1360 0 0 {name=l132 lab=ck}
C {lab_pin.sym} 4720 -1320 0 0 {name=l133 lab=ckb}
C {lab_pin.sym} 4880 -1480 0 0 {name=l134 lab=q16}
C {lab_pin.sym} 4880 -1360 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 4880 -1320 0 0 {name=l136 lab=vss}
C {cells/rflop.sym} 5100 -1400 0 0 {name=xr17}
C {lab_pin.sym} 5020 -1480 0 0 {name=l137 lab=d17}
C {lab_pin.sym} 5020 -1440 0 0 {name=l138 lab=en}
C {lab_pin.sym} 5020 -1400 0 0 {name=l139 lab=enb}
C {lab_pin.sym} 5020 -1360 0 0 {name=l140 lab=ck}
C {lab_pin.sym} 5020 -1320 0 0 {name=l141 lab=ckb}
C {lab_pin.sym} 5180 -1480 0 0 {name=l142 lab=q17}
C {lab_pin.sym} 5180 -1360 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 5180 -1320 0 0 {name=l144 lab=vss}
C {cells/rflop.sym} 5400 -1400 0 0 {name=xr18}
C {lab_pin.sym} 5320 -1480 0 0 {name=l145 lab=d18}
C {lab_pin.sym} 5320 -1440 0 0 {name=l146 lab=en}
C {lab_pin.sym} 5320 -1400 0 0 {name=l147 lab=enb}
C {lab_pin.sym} 5320 -1360 0 0 {name=l148 lab=ck}
C {lab_pin.sym} 5320 -1320 0 0 {name=l149 lab=ckb}
C {lab_pin.sym} 5480 -1480 0 0 {name=l150 lab=q18}
C {lab_pin.sym} 5480 -1360 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 5480 -1320 0 0 {name=l152 lab=vss}
C {cells/rflop.sym} 5700 -1400 0 0 {name=xr19}
C {lab_pin.sym} 5620 -1480 0 0 {name=l153 lab=d19}
C {lab_pin.sym} 5620 -1440 0 0 {name=l154 lab=en}
C {lab_pin.sym} 5620 -1400 0 0 {name=l155 lab=enb}
C {lab_pin.sym} 5620 -1360 0 0 {name=l156 lab=ck}
C {lab_pin.sym} 5620 -1320 0 0 {name=l157 lab=ckb}
C {lab_pin.sym} 5780 -1480 0 0 {name=l158 lab=q19}
C {lab_pin.sym} 5780 -1360 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 5780 -1320 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=Ick1p l=0.13u w=6.0u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -970 0 0 {name=l185 lab=ckb}
C {lab_pin.sym} 1180 -1000 0 0 {name=l186 lab=ck}
C {lab_pin.sym} 1220 -1030 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1220 -1000 0 0 {name=l188 lab=vdd}
T {Ick1p: ckb: 24 flops and the latch (about 1 um each) and 125 fF of drawn route; m=2, because at m=1 ckb fell as late as the enable flop's input (extracted)} 1240 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -900 0 0 {name=Ick1n l=0.13u w=3.0u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l189 lab=ckb}
C {lab_pin.sym} 1180 -900 0 0 {name=l190 lab=ck}
C {lab_pin.sym} 1220 -870 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1220 -900 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1000 0 0 {name=Ienp l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -970 0 0 {name=l193 lab=enb}
C {lab_pin.sym} 1780 -1000 0 0 {name=l194 lab=en}
C {lab_pin.sym} 1820 -1030 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1820 -1000 0 0 {name=l196 lab=vdd}
T {Ienp: enable inverter: 20 flops (Tdp 0.4 + Thn 0.3 um) + 20 fF route} 1840 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -900 0 0 {name=Ienn l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 0 {name=l197 lab=enb}
C {lab_pin.sym} 1780 -900 0 0 {name=l198 lab=en}
C {lab_pin.sym} 1820 -870 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1820 -900 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -3000 0 0 {name=Ib0p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -2970 0 0 {name=lIb0p_d lab=ckx}
C {lab_pin.sym} 2980 -3000 0 0 {name=lIb0p_g lab=ckt}
C {lab_pin.sym} 3020 -3030 0 0 {name=lIb0p_s lab=vdd}
C {lab_pin.sym} 3020 -3000 0 0 {name=lIb0p_b lab=vdd}
T {Ib0p: register clock, first stage: the tap (0.6/0.3) drives it} 3040 -3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -2900 0 0 {name=Ib0n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -2930 0 0 {name=lIb0n_d lab=ckx}
C {lab_pin.sym} 2980 -2900 0 0 {name=lIb0n_g lab=ckt}
C {lab_pin.sym} 3020 -2870 0 0 {name=lIb0n_s lab=vss}
C {lab_pin.sym} 3020 -2900 0 0 {name=lIb0n_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -3000 0 0 {name=Ib1p l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -2970 0 0 {name=lIb1p_d lab=ck}
C {lab_pin.sym} 3280 -3000 0 0 {name=lIb1p_g lab=ckx}
C {lab_pin.sym} 3320 -3030 0 0 {name=lIb1p_s lab=vdd}
C {lab_pin.sym} 3320 -3000 0 0 {name=lIb1p_b lab=vdd}
T {Ib1p: ck: 24 flops and the latch (about 1 um each), Ick1 (9 um) and 20 fF of route} 3340 -3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -2900 0 0 {name=Ib1n l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -2930 0 0 {name=lIb1n_d lab=ck}
C {lab_pin.sym} 3280 -2900 0 0 {name=lIb1n_g lab=ckx}
C {lab_pin.sym} 3320 -2870 0 0 {name=lIb1n_s lab=vss}
C {lab_pin.sym} 3320 -2900 0 0 {name=lIb1n_b lab=vss}
C {capa.sym} 3300 -2600 0 0 {name=Cw_ck m=1 value=20f}
C {lab_pin.sym} 3300 -2630 0 0 {name=lCw_ck_p lab=ck}
C {lab_pin.sym} 3300 -2570 0 0 {name=lCw_ck_n lab=vss}
T {Cw_ck: ck route along 20 flops, 100 um x 0.2 fF/um} 3330 -2610 0 0 0.15 0.15 {}
C {cells/rflop.sym} 3600 -3400 0 0 {name=xre}
C {lab_pin.sym} 3520 -3480 0 0 {name=lxre_d lab=eni}
C {lab_pin.sym} 3520 -3440 0 0 {name=lxre_en lab=vdd}
C {lab_pin.sym} 3520 -3400 0 0 {name=lxre_enb lab=vss}
C {lab_pin.sym} 3520 -3360 0 0 {name=lxre_ck lab=ck}
C {lab_pin.sym} 3520 -3320 0 0 {name=lxre_ckb lab=ckb}
C {lab_pin.sym} 3680 -3480 0 0 {name=lxre_q lab=en}
C {lab_pin.sym} 3680 -3360 0 0 {name=lxre_vdd lab=vdd}
C {lab_pin.sym} 3680 -3320 0 0 {name=lxre_vss lab=vss}
T {xre: enable flop, always loading: en is eni one period later, changing after this register has loaded} 3560 -3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -3000 0 0 {name=Ln l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -3030 0 0 {name=lLn_d lab=lm}
C {lab_pin.sym} 3880 -3000 0 0 {name=lLn_g lab=ckb}
C {lab_pin.sym} 3920 -2970 0 0 {name=lLn_s lab=en}
C {lab_pin.sym} 3920 -3000 0 0 {name=lLn_b lab=vss}
T {Ln: enable latch, open while ck is low, so eno changes half a period after en} 3940 -3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -2900 0 0 {name=Lp l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -2870 0 0 {name=lLp_d lab=en}
C {lab_pin.sym} 3880 -2900 0 0 {name=lLp_g lab=ck}
C {lab_pin.sym} 3920 -2930 0 0 {name=lLp_s lab=lm}
C {lab_pin.sym} 3920 -2900 0 0 {name=lLp_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -3000 0 0 {name=L1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -2970 0 0 {name=lL1p_d lab=lmb}
C {lab_pin.sym} 4180 -3000 0 0 {name=lL1p_g lab=lm}
C {lab_pin.sym} 4220 -3030 0 0 {name=lL1p_s lab=vdd}
C {lab_pin.sym} 4220 -3000 0 0 {name=lL1p_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -2900 0 0 {name=L1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -2930 0 0 {name=lL1n_d lab=lmb}
C {lab_pin.sym} 4180 -2900 0 0 {name=lL1n_g lab=lm}
C {lab_pin.sym} 4220 -2870 0 0 {name=lL1n_s lab=vss}
C {lab_pin.sym} 4220 -2900 0 0 {name=lL1n_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -3000 0 0 {name=LKp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -2970 0 0 {name=lLKp_d lab=lm}
C {lab_pin.sym} 4480 -3000 0 0 {name=lLKp_g lab=lmb}
C {lab_pin.sym} 4520 -3030 0 0 {name=lLKp_s lab=vdd}
C {lab_pin.sym} 4520 -3000 0 0 {name=lLKp_b lab=vdd}
T {LKp: latch keeper, weak (0.15/1.0)} 4540 -3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -2900 0 0 {name=LKn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -2930 0 0 {name=lLKn_d lab=lm}
C {lab_pin.sym} 4480 -2900 0 0 {name=lLKn_g lab=lmb}
C {lab_pin.sym} 4520 -2870 0 0 {name=lLKn_s lab=vss}
C {lab_pin.sym} 4520 -2900 0 0 {name=lLKn_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -3000 0 0 {name=L2p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -2970 0 0 {name=lL2p_d lab=eno}
C {lab_pin.sym} 4780 -3000 0 0 {name=lL2p_g lab=lmb}
C {lab_pin.sym} 4820 -3030 0 0 {name=lL2p_s lab=vdd}
C {lab_pin.sym} 4820 -3000 0 0 {name=lL2p_b lab=vdd}
T {L2p: eno: the next segment's enable flop and 50 um of route} 4840 -3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -2900 0 0 {name=L2n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -2930 0 0 {name=lL2n_d lab=eno}
C {lab_pin.sym} 4780 -2900 0 0 {name=lL2n_g lab=lmb}
C {lab_pin.sym} 4820 -2870 0 0 {name=lL2n_s lab=vss}
C {lab_pin.sym} 4820 -2900 0 0 {name=lL2n_b lab=vss}
C {capa.sym} 4800 -2600 0 0 {name=Cw_eno m=1 value=10f}
C {lab_pin.sym} 4800 -2630 0 0 {name=lCw_eno_p lab=eno}
C {lab_pin.sym} 4800 -2570 0 0 {name=lCw_eno_n lab=vss}
T {Cw_eno: eno route to the next segment, 50 um x 0.2 fF/um} 4830 -2610 0 0 0.15 0.15 {}
C {capa.sym} 1200 -600 0 0 {name=Cw_ckb m=1 value=20f}
C {lab_pin.sym} 1200 -630 0 0 {name=l201 lab=ckb}
C {lab_pin.sym} 1200 -570 0 0 {name=l202 lab=vss}
T {Cw_ckb: ckb route along 20 flops, 100 um x 0.2 fF/um} 1230 -610 0 0 0.15 0.15 {}
C {capa.sym} 1800 -600 0 0 {name=Cw_enb m=1 value=20f}
C {lab_pin.sym} 1800 -630 0 0 {name=l203 lab=enb}
C {lab_pin.sym} 1800 -570 0 0 {name=l204 lab=vss}
T {Cw_enb: enb route along 20 flops, 100 um x 0.2 fF/um} 1830 -610 0 0 0.15 0.15 {}
C {capa.sym} 2400 -600 0 0 {name=Cw_en m=1 value=20f}
C {lab_pin.sym} 2400 -630 0 0 {name=l205 lab=en}
C {lab_pin.sym} 2400 -570 0 0 {name=l206 lab=vss}
T {Cw_en: en route along 20 flops, 100 um x 0.2 fF/um} 2430 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Ca3 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l207 lab=a}
C {lab_pin.sym} 0 1030 0 0 {name=l208 lab=ua3}
T {Ca3: bit 3, one step: half a unit (1.2 um square, 2.2 fF) on each node} 30 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1130 0 0 {name=Ma3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 1100 0 0 {name=l209 lab=ua3}
C {lab_pin.sym} -40 1130 0 0 {name=l210 lab=q3}
C {lab_pin.sym} 0 1160 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 0 1130 0 0 {name=l212 lab=vss}
T {Ma3: switch to vss, 0.25 um a unit (0.15 um, the minimum, for the half unit): R_on x C stays below the node's edge; an open switch leaves only its drain junction in series with the unit} 20 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=Ca4 model=cap_cmim w=1.7e-6 l=1.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l213 lab=a}
C {lab_pin.sym} 300 1030 0 0 {name=l214 lab=ua4}
T {Ca4: bit 4, two steps: one unit (1.7 um square, 4.3 fF) on each node; a step, 2.2 fF on each node, is 4.5 ps at tt with A1 and B1 at 4.5 um} 330 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1130 0 0 {name=Ma4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1100 0 0 {name=l215 lab=ua4}
C {lab_pin.sym} 260 1130 0 0 {name=l216 lab=q4}
C {lab_pin.sym} 300 1160 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 300 1130 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=Ca5 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l219 lab=a}
C {lab_pin.sym} 600 1030 0 0 {name=l220 lab=ua5}
T {Ca5: thermometer bit, four steps: two units on a, two on b} 630 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1130 0 0 {name=Ma5 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1100 0 0 {name=l221 lab=ua5}
C {lab_pin.sym} 560 1130 0 0 {name=l222 lab=q5}
C {lab_pin.sym} 600 1160 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 600 1130 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=Ca6 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l225 lab=a}
C {lab_pin.sym} 900 1030 0 0 {name=l226 lab=ua6}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1130 0 0 {name=Ma6 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1100 0 0 {name=l227 lab=ua6}
C {lab_pin.sym} 860 1130 0 0 {name=l228 lab=q6}
C {lab_pin.sym} 900 1160 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 900 1130 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=Ca7 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l231 lab=a}
C {lab_pin.sym} 1200 1030 0 0 {name=l232 lab=ua7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1130 0 0 {name=Ma7 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1100 0 0 {name=l233 lab=ua7}
C {lab_pin.sym} 1160 1130 0 0 {name=l234 lab=q7}
C {lab_pin.sym} 1200 1160 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1200 1130 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=Ca8 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l237 lab=a}
C {lab_pin.sym} 1500 1030 0 0 {name=l238 lab=ua8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1130 0 0 {name=Ma8 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1100 0 0 {name=l239 lab=ua8}
C {lab_pin.sym} 1460 1130 0 0 {name=l240 lab=q8}
C {lab_pin.sym} 1500 1160 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1500 1130 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=Ca9 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l243 lab=a}
C {lab_pin.sym} 1800 1030 0 0 {name=l244 lab=ua9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1130 0 0 {name=Ma9 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1100 0 0 {name=l245 lab=ua9}
C {lab_pin.sym} 1760 1130 0 0 {name=l246 lab=q9}
C {lab_pin.sym} 1800 1160 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1800 1130 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=Ca10 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l249 lab=a}
C {lab_pin.sym} 2100 1030 0 0 {name=l250 lab=ua10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1130 0 0 {name=Ma10 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1100 0 0 {name=l251 lab=ua10}
C {lab_pin.sym} 2060 1130 0 0 {name=l252 lab=q10}
C {lab_pin.sym} 2100 1160 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 2100 1130 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1000 0 0 {name=Ca11 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l255 lab=a}
C {lab_pin.sym} 2400 1030 0 0 {name=l256 lab=ua11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1130 0 0 {name=Ma11 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1100 0 0 {name=l257 lab=ua11}
C {lab_pin.sym} 2360 1130 0 0 {name=l258 lab=q11}
C {lab_pin.sym} 2400 1160 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 2400 1130 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 1000 0 0 {name=Ca12 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2700 970 0 0 {name=l261 lab=a}
C {lab_pin.sym} 2700 1030 0 0 {name=l262 lab=ua12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1130 0 0 {name=Ma12 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 1100 0 0 {name=l263 lab=ua12}
C {lab_pin.sym} 2660 1130 0 0 {name=l264 lab=q12}
C {lab_pin.sym} 2700 1160 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 2700 1130 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=Ca13 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l267 lab=a}
C {lab_pin.sym} 3000 1030 0 0 {name=l268 lab=ua13}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1130 0 0 {name=Ma13 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1100 0 0 {name=l269 lab=ua13}
C {lab_pin.sym} 2960 1130 0 0 {name=l270 lab=q13}
C {lab_pin.sym} 3000 1160 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 3000 1130 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3300 1000 0 0 {name=Ca14 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3300 970 0 0 {name=l273 lab=a}
C {lab_pin.sym} 3300 1030 0 0 {name=l274 lab=ua14}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1130 0 0 {name=Ma14 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 1100 0 0 {name=l275 lab=ua14}
C {lab_pin.sym} 3260 1130 0 0 {name=l276 lab=q14}
C {lab_pin.sym} 3300 1160 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 3300 1130 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 1000 0 0 {name=Ca15 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3600 970 0 0 {name=l279 lab=a}
C {lab_pin.sym} 3600 1030 0 0 {name=l280 lab=ua15}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 1130 0 0 {name=Ma15 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 1100 0 0 {name=l281 lab=ua15}
C {lab_pin.sym} 3560 1130 0 0 {name=l282 lab=q15}
C {lab_pin.sym} 3600 1160 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 3600 1130 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 1000 0 0 {name=Ca16 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3900 970 0 0 {name=l285 lab=a}
C {lab_pin.sym} 3900 1030 0 0 {name=l286 lab=ua16}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 1130 0 0 {name=Ma16 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 1100 0 0 {name=l287 lab=ua16}
C {lab_pin.sym} 3860 1130 0 0 {name=l288 lab=q16}
C {lab_pin.sym} 3900 1160 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 3900 1130 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 1000 0 0 {name=Ca17 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 4200 970 0 0 {name=l291 lab=a}
C {lab_pin.sym} 4200 1030 0 0 {name=l292 lab=ua17}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 1130 0 0 {name=Ma17 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 1100 0 0 {name=l293 lab=ua17}
C {lab_pin.sym} 4160 1130 0 0 {name=l294 lab=q17}
C {lab_pin.sym} 4200 1160 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 4200 1130 0 0 {name=l296 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4500 1000 0 0 {name=Ca18 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 4500 970 0 0 {name=l297 lab=a}
C {lab_pin.sym} 4500 1030 0 0 {name=l298 lab=ua18}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 1130 0 0 {name=Ma18 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1100 0 0 {name=l299 lab=ua18}
C {lab_pin.sym} 4460 1130 0 0 {name=l300 lab=q18}
C {lab_pin.sym} 4500 1160 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 4500 1130 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4800 1000 0 0 {name=Ca19 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 4800 970 0 0 {name=l303 lab=a}
C {lab_pin.sym} 4800 1030 0 0 {name=l304 lab=ua19}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 1130 0 0 {name=Ma19 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 1100 0 0 {name=l305 lab=ua19}
C {lab_pin.sym} 4760 1130 0 0 {name=l306 lab=q19}
C {lab_pin.sym} 4800 1160 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 4800 1130 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=Cb3 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l309 lab=b}
C {lab_pin.sym} 0 1630 0 0 {name=l310 lab=ub3}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1730 0 0 {name=Mb3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 1700 0 0 {name=l311 lab=ub3}
C {lab_pin.sym} -40 1730 0 0 {name=l312 lab=q3}
C {lab_pin.sym} 0 1760 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 0 1730 0 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=Cb4 model=cap_cmim w=1.7e-6 l=1.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l315 lab=b}
C {lab_pin.sym} 300 1630 0 0 {name=l316 lab=ub4}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1730 0 0 {name=Mb4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1700 0 0 {name=l317 lab=ub4}
C {lab_pin.sym} 260 1730 0 0 {name=l318 lab=q4}
C {lab_pin.sym} 300 1760 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 300 1730 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=Cb5 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l321 lab=b}
C {lab_pin.sym} 600 1630 0 0 {name=l322 lab=ub5}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1730 0 0 {name=Mb5 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1700 0 0 {name=l323 lab=ub5}
C {lab_pin.sym} 560 1730 0 0 {name=l324 lab=q5}
C {lab_pin.sym} 600 1760 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 600 1730 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=Cb6 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l327 lab=b}
C {lab_pin.sym} 900 1630 0 0 {name=l328 lab=ub6}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1730 0 0 {name=Mb6 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1700 0 0 {name=l329 lab=ub6}
C {lab_pin.sym} 860 1730 0 0 {name=l330 lab=q6}
C {lab_pin.sym} 900 1760 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 900 1730 0 0 {name=l332 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=Cb7 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l333 lab=b}
C {lab_pin.sym} 1200 1630 0 0 {name=l334 lab=ub7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1730 0 0 {name=Mb7 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1700 0 0 {name=l335 lab=ub7}
C {lab_pin.sym} 1160 1730 0 0 {name=l336 lab=q7}
C {lab_pin.sym} 1200 1760 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 1200 1730 0 0 {name=l338 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=Cb8 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l339 lab=b}
C {lab_pin.sym} 1500 1630 0 0 {name=l340 lab=ub8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1730 0 0 {name=Mb8 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1700 0 0 {name=l341 lab=ub8}
C {lab_pin.sym} 1460 1730 0 0 {name=l342 lab=q8}
C {lab_pin.sym} 1500 1760 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1500 1730 0 0 {name=l344 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=Cb9 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l345 lab=b}
C {lab_pin.sym} 1800 1630 0 0 {name=l346 lab=ub9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1730 0 0 {name=Mb9 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1700 0 0 {name=l347 lab=ub9}
C {lab_pin.sym} 1760 1730 0 0 {name=l348 lab=q9}
C {lab_pin.sym} 1800 1760 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 1800 1730 0 0 {name=l350 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=Cb10 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l351 lab=b}
C {lab_pin.sym} 2100 1630 0 0 {name=l352 lab=ub10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1730 0 0 {name=Mb10 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1700 0 0 {name=l353 lab=ub10}
C {lab_pin.sym} 2060 1730 0 0 {name=l354 lab=q10}
C {lab_pin.sym} 2100 1760 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 2100 1730 0 0 {name=l356 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=Cb11 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l357 lab=b}
C {lab_pin.sym} 2400 1630 0 0 {name=l358 lab=ub11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1730 0 0 {name=Mb11 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1700 0 0 {name=l359 lab=ub11}
C {lab_pin.sym} 2360 1730 0 0 {name=l360 lab=q11}
C {lab_pin.sym} 2400 1760 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 2400 1730 0 0 {name=l362 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 1600 0 0 {name=Cb12 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2700 1570 0 0 {name=l363 lab=b}
C {lab_pin.sym} 2700 1630 0 0 {name=l364 lab=ub12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1730 0 0 {name=Mb12 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 1700 0 0 {name=l365 lab=ub12}
C {lab_pin.sym} 2660 1730 0 0 {name=l366 lab=q12}
C {lab_pin.sym} 2700 1760 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2700 1730 0 0 {name=l368 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 1600 0 0 {name=Cb13 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3000 1570 0 0 {name=l369 lab=b}
C {lab_pin.sym} 3000 1630 0 0 {name=l370 lab=ub13}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1730 0 0 {name=Mb13 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1700 0 0 {name=l371 lab=ub13}
C {lab_pin.sym} 2960 1730 0 0 {name=l372 lab=q13}
C {lab_pin.sym} 3000 1760 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 3000 1730 0 0 {name=l374 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3300 1600 0 0 {name=Cb14 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3300 1570 0 0 {name=l375 lab=b}
C {lab_pin.sym} 3300 1630 0 0 {name=l376 lab=ub14}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1730 0 0 {name=Mb14 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 1700 0 0 {name=l377 lab=ub14}
C {lab_pin.sym} 3260 1730 0 0 {name=l378 lab=q14}
C {lab_pin.sym} 3300 1760 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 3300 1730 0 0 {name=l380 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 1600 0 0 {name=Cb15 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3600 1570 0 0 {name=l381 lab=b}
C {lab_pin.sym} 3600 1630 0 0 {name=l382 lab=ub15}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 1730 0 0 {name=Mb15 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 1700 0 0 {name=l383 lab=ub15}
C {lab_pin.sym} 3560 1730 0 0 {name=l384 lab=q15}
C {lab_pin.sym} 3600 1760 0 0 {name=l385 lab=vss}
C {lab_pin.sym} 3600 1730 0 0 {name=l386 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 1600 0 0 {name=Cb16 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3900 1570 0 0 {name=l387 lab=b}
C {lab_pin.sym} 3900 1630 0 0 {name=l388 lab=ub16}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 1730 0 0 {name=Mb16 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 1700 0 0 {name=l389 lab=ub16}
C {lab_pin.sym} 3860 1730 0 0 {name=l390 lab=q16}
C {lab_pin.sym} 3900 1760 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 3900 1730 0 0 {name=l392 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 1600 0 0 {name=Cb17 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 4200 1570 0 0 {name=l393 lab=b}
C {lab_pin.sym} 4200 1630 0 0 {name=l394 lab=ub17}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 1730 0 0 {name=Mb17 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 1700 0 0 {name=l395 lab=ub17}
C {lab_pin.sym} 4160 1730 0 0 {name=l396 lab=q17}
C {lab_pin.sym} 4200 1760 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 4200 1730 0 0 {name=l398 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4500 1600 0 0 {name=Cb18 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 4500 1570 0 0 {name=l399 lab=b}
C {lab_pin.sym} 4500 1630 0 0 {name=l400 lab=ub18}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 1730 0 0 {name=Mb18 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1700 0 0 {name=l401 lab=ub18}
C {lab_pin.sym} 4460 1730 0 0 {name=l402 lab=q18}
C {lab_pin.sym} 4500 1760 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 4500 1730 0 0 {name=l404 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4800 1600 0 0 {name=Cb19 model=cap_cmim w=1.7e-6 l=1.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 4800 1570 0 0 {name=l405 lab=b}
C {lab_pin.sym} 4800 1630 0 0 {name=l406 lab=ub19}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 1730 0 0 {name=Mb19 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 1700 0 0 {name=l407 lab=ub19}
C {lab_pin.sym} 4760 1730 0 0 {name=l408 lab=q19}
C {lab_pin.sym} 4800 1760 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 4800 1730 0 0 {name=l410 lab=vss}
C {capa.sym} -400 1000 0 0 {name=Cw_a m=1 value=7f}
C {lab_pin.sym} -400 970 0 0 {name=l411 lab=a}
C {lab_pin.sym} -400 1030 0 0 {name=l412 lab=vss}
T {Cw_a: a and b each span half the unit array and reach the coarse exit: 35 um x 0.2 fF/um} -370 990 0 0 0.15 0.15 {}
C {capa.sym} -400 1600 0 0 {name=Cw_b m=1 value=7f}
C {lab_pin.sym} -400 1570 0 0 {name=l413 lab=b}
C {lab_pin.sym} -400 1630 0 0 {name=l414 lab=vss}
T {The 63-step load hangs half on a and half on b, so each edge meets one loaded rise and one loaded fall. The flops load d on ck rising when en = 1. ckt is a tap on the segment's input node, so ck rises as the input falls and the clock puts no load on the line. en is eni taken on ck; eno is en through a latch that holds while ck is high, so the next segment, which takes it on its own ck, loads one period after this one.} -600 -2200 0 0 0.2 0.2 {}
