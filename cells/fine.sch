v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fine: 20 retiming flops (rflop, no reset [B1]) loading d on ck rising when en = 1, and the switched-load fine delay: one inverter F1 from in to X, X = out (drv hangs on it). On X hang 63 units (cap_cmim unit + sg13_lv_nmos switch to vss): bit 3 one unit, bit 4 two, bits 5...19 four each, each switch gate driven straight from its flop's q. Inverting in -> out. The clock pair is drv's ck branch (the true clock, straight to the flops) and one inverter here (ck -> ckb); one enable inverter serves all 20 flops; qb only on bits 0...2 (coarse decode).} -600 -2300 0 0 0.2 0.2 {}
C {ipin.sym} -600 -1960 0 0 {name=p1 lab=in}
C {opin.sym} -600 -1920 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -1880 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -1840 0 0 {name=p4 lab=en}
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
C {cells/rflop.sym} 0 -1400 0 0 {name=xr0}
C {lab_pin.sym} -80 -1480 0 0 {name=l50 lab=d0}
C {lab_pin.sym} -80 -1440 0 0 {name=l51 lab=en}
C {lab_pin.sym} -80 -1400 0 0 {name=l52 lab=enb}
C {lab_pin.sym} -80 -1360 0 0 {name=l53 lab=ck}
C {lab_pin.sym} -80 -1320 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 80 -1480 0 0 {name=l55 lab=q0}
C {lab_pin.sym} 80 -1360 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 80 -1320 0 0 {name=l57 lab=vss}
C {cells/rflop.sym} 300 -1400 0 0 {name=xr1}
C {lab_pin.sym} 220 -1480 0 0 {name=l58 lab=d1}
C {lab_pin.sym} 220 -1440 0 0 {name=l59 lab=en}
C {lab_pin.sym} 220 -1400 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 220 -1360 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 220 -1320 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 380 -1480 0 0 {name=l63 lab=q1}
C {lab_pin.sym} 380 -1360 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 380 -1320 0 0 {name=l65 lab=vss}
C {cells/rflop.sym} 600 -1400 0 0 {name=xr2}
C {lab_pin.sym} 520 -1480 0 0 {name=l66 lab=d2}
C {lab_pin.sym} 520 -1440 0 0 {name=l67 lab=en}
C {lab_pin.sym} 520 -1400 0 0 {name=l68 lab=enb}
C {lab_pin.sym} 520 -1360 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 520 -1320 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 680 -1480 0 0 {name=l71 lab=q2}
C {lab_pin.sym} 680 -1360 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 680 -1320 0 0 {name=l73 lab=vss}
C {cells/rflop.sym} 900 -1400 0 0 {name=xr3}
C {lab_pin.sym} 820 -1480 0 0 {name=l74 lab=d3}
C {lab_pin.sym} 820 -1440 0 0 {name=l75 lab=en}
C {lab_pin.sym} 820 -1400 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 820 -1360 0 0 {name=l77 lab=ck}
C {lab_pin.sym} 820 -1320 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 980 -1480 0 0 {name=l79 lab=q3}
C {lab_pin.sym} 980 -1360 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 980 -1320 0 0 {name=l81 lab=vss}
C {cells/rflop.sym} 1200 -1400 0 0 {name=xr4}
C {lab_pin.sym} 1120 -1480 0 0 {name=l82 lab=d4}
C {lab_pin.sym} 1120 -1440 0 0 {name=l83 lab=en}
C {lab_pin.sym} 1120 -1400 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 1120 -1360 0 0 {name=l85 lab=ck}
C {lab_pin.sym} 1120 -1320 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 1280 -1480 0 0 {name=l87 lab=q4}
C {lab_pin.sym} 1280 -1360 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1280 -1320 0 0 {name=l89 lab=vss}
C {cells/rflop.sym} 1500 -1400 0 0 {name=xr5}
C {lab_pin.sym} 1420 -1480 0 0 {name=l90 lab=d5}
C {lab_pin.sym} 1420 -1440 0 0 {name=l91 lab=en}
C {lab_pin.sym} 1420 -1400 0 0 {name=l92 lab=enb}
C {lab_pin.sym} 1420 -1360 0 0 {name=l93 lab=ck}
C {lab_pin.sym} 1420 -1320 0 0 {name=l94 lab=ckb}
C {lab_pin.sym} 1580 -1480 0 0 {name=l95 lab=q5}
C {lab_pin.sym} 1580 -1360 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1580 -1320 0 0 {name=l97 lab=vss}
C {cells/rflop.sym} 1800 -1400 0 0 {name=xr6}
C {lab_pin.sym} 1720 -1480 0 0 {name=l98 lab=d6}
C {lab_pin.sym} 1720 -1440 0 0 {name=l99 lab=en}
C {lab_pin.sym} 1720 -1400 0 0 {name=l100 lab=enb}
C {lab_pin.sym} 1720 -1360 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 1720 -1320 0 0 {name=l102 lab=ckb}
C {lab_pin.sym} 1880 -1480 0 0 {name=l103 lab=q6}
C {lab_pin.sym} 1880 -1360 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1880 -1320 0 0 {name=l105 lab=vss}
C {cells/rflop.sym} 2100 -1400 0 0 {name=xr7}
C {lab_pin.sym} 2020 -1480 0 0 {name=l106 lab=d7}
C {lab_pin.sym} 2020 -1440 0 0 {name=l107 lab=en}
C {lab_pin.sym} 2020 -1400 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 2020 -1360 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 2020 -1320 0 0 {name=l110 lab=ckb}
C {lab_pin.sym} 2180 -1480 0 0 {name=l111 lab=q7}
C {lab_pin.sym} 2180 -1360 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 2180 -1320 0 0 {name=l113 lab=vss}
C {cells/rflop.sym} 2400 -1400 0 0 {name=xr8}
C {lab_pin.sym} 2320 -1480 0 0 {name=l114 lab=d8}
C {lab_pin.sym} 2320 -1440 0 0 {name=l115 lab=en}
C {lab_pin.sym} 2320 -1400 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 2320 -1360 0 0 {name=l117 lab=ck}
C {lab_pin.sym} 2320 -1320 0 0 {name=l118 lab=ckb}
C {lab_pin.sym} 2480 -1480 0 0 {name=l119 lab=q8}
C {lab_pin.sym} 2480 -1360 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 2480 -1320 0 0 {name=l121 lab=vss}
C {cells/rflop.sym} 2700 -1400 0 0 {name=xr9}
C {lab_pin.sym} 2620 -1480 0 0 {name=l122 lab=d9}
C {lab_pin.sym} 2620 -1440 0 0 {name=l123 lab=en}
C {lab_pin.sym} 2620 -1400 0 0 {name=l124 lab=enb}
C {lab_pin.sym} 2620 -1360 0 0 {name=l125 lab=ck}
C {lab_pin.sym} 2620 -1320 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 2780 -1480 0 0 {name=l127 lab=q9}
C {lab_pin.sym} 2780 -1360 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 2780 -1320 0 0 {name=l129 lab=vss}
C {cells/rflop.sym} 3000 -1400 0 0 {name=xr10}
C {lab_pin.sym} 2920 -1480 0 0 {name=l130 lab=d10}
C {lab_pin.sym} 2920 -1440 0 0 {name=l131 lab=en}
C {lab_pin.sym} 2920 -1400 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 2920 -1360 0 0 {name=l133 lab=ck}
C {lab_pin.sym} 2920 -1320 0 0 {name=l134 lab=ckb}
C {lab_pin.sym} 3080 -1480 0 0 {name=l135 lab=q10}
C {lab_pin.sym} 3080 -1360 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 3080 -1320 0 0 {name=l137 lab=vss}
C {cells/rflop.sym} 3300 -1400 0 0 {name=xr11}
C {lab_pin.sym} 3220 -1480 0 0 {name=l138 lab=d11}
C {lab_pin.sym} 3220 -1440 0 0 {name=l139 lab=en}
C {lab_pin.sym} 3220 -1400 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 3220 -1360 0 0 {name=l141 lab=ck}
C {lab_pin.sym} 3220 -1320 0 0 {name=l142 lab=ckb}
C {lab_pin.sym} 3380 -1480 0 0 {name=l143 lab=q11}
C {lab_pin.sym} 3380 -1360 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 3380 -1320 0 0 {name=l145 lab=vss}
C {cells/rflop.sym} 3600 -1400 0 0 {name=xr12}
C {lab_pin.sym} 3520 -1480 0 0 {name=l146 lab=d12}
C {lab_pin.sym} 3520 -1440 0 0 {name=l147 lab=en}
C {lab_pin.sym} 3520 -1400 0 0 {name=l148 lab=enb}
C {lab_pin.sym} 3520 -1360 0 0 {name=l149 lab=ck}
C {lab_pin.sym} 3520 -1320 0 0 {name=l150 lab=ckb}
C {lab_pin.sym} 3680 -1480 0 0 {name=l151 lab=q12}
C {lab_pin.sym} 3680 -1360 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 3680 -1320 0 0 {name=l153 lab=vss}
C {cells/rflop.sym} 3900 -1400 0 0 {name=xr13}
C {lab_pin.sym} 3820 -1480 0 0 {name=l154 lab=d13}
C {lab_pin.sym} 3820 -1440 0 0 {name=l155 lab=en}
C {lab_pin.sym} 3820 -1400 0 0 {name=l156 lab=enb}
C {lab_pin.sym} 3820 -1360 0 0 {name=l157 lab=ck}
C {lab_pin.sym} 3820 -1320 0 0 {name=l158 lab=ckb}
C {lab_pin.sym} 3980 -1480 0 0 {name=l159 lab=q13}
C {lab_pin.sym} 3980 -1360 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 3980 -1320 0 0 {name=l161 lab=vss}
C {cells/rflop.sym} 4200 -1400 0 0 {name=xr14}
C {lab_pin.sym} 4120 -1480 0 0 {name=l162 lab=d14}
C {lab_pin.sym} 4120 -1440 0 0 {name=l163 lab=en}
C {lab_pin.sym} 4120 -1400 0 0 {name=l164 lab=enb}
C {lab_pin.sym} 4120 -1360 0 0 {name=l165 lab=ck}
C {lab_pin.sym} 4120 -1320 0 0 {name=l166 lab=ckb}
C {lab_pin.sym} 4280 -1480 0 0 {name=l167 lab=q14}
C {lab_pin.sym} 4280 -1360 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 4280 -1320 0 0 {name=l169 lab=vss}
C {cells/rflop.sym} 4500 -1400 0 0 {name=xr15}
C {lab_pin.sym} 4420 -1480 0 0 {name=l170 lab=d15}
C {lab_pin.sym} 4420 -1440 0 0 {name=l171 lab=en}
C {lab_pin.sym} 4420 -1400 0 0 {name=l172 lab=enb}
C {lab_pin.sym} 4420 -1360 0 0 {name=l173 lab=ck}
C {lab_pin.sym} 4420 -1320 0 0 {name=l174 lab=ckb}
C {lab_pin.sym} 4580 -1480 0 0 {name=l175 lab=q15}
C {lab_pin.sym} 4580 -1360 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 4580 -1320 0 0 {name=l177 lab=vss}
C {cells/rflop.sym} 4800 -1400 0 0 {name=xr16}
C {lab_pin.sym} 4720 -1480 0 0 {name=l178 lab=d16}
C {lab_pin.sym} 4720 -1440 0 0 {name=l179 lab=en}
C {lab_pin.sym} 4720 -1400 0 0 {name=l180 lab=enb}
C {lab_pin.sym} 4720 -1360 0 0 {name=l181 lab=ck}
C {lab_pin.sym} 4720 -1320 0 0 {name=l182 lab=ckb}
C {lab_pin.sym} 4880 -1480 0 0 {name=l183 lab=q16}
C {lab_pin.sym} 4880 -1360 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 4880 -1320 0 0 {name=l185 lab=vss}
C {cells/rflop.sym} 5100 -1400 0 0 {name=xr17}
C {lab_pin.sym} 5020 -1480 0 0 {name=l186 lab=d17}
C {lab_pin.sym} 5020 -1440 0 0 {name=l187 lab=en}
C {lab_pin.sym} 5020 -1400 0 0 {name=l188 lab=enb}
C {lab_pin.sym} 5020 -1360 0 0 {name=l189 lab=ck}
C {lab_pin.sym} 5020 -1320 0 0 {name=l190 lab=ckb}
C {lab_pin.sym} 5180 -1480 0 0 {name=l191 lab=q17}
C {lab_pin.sym} 5180 -1360 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 5180 -1320 0 0 {name=l193 lab=vss}
C {cells/rflop.sym} 5400 -1400 0 0 {name=xr18}
C {lab_pin.sym} 5320 -1480 0 0 {name=l194 lab=d18}
C {lab_pin.sym} 5320 -1440 0 0 {name=l195 lab=en}
C {lab_pin.sym} 5320 -1400 0 0 {name=l196 lab=enb}
C {lab_pin.sym} 5320 -1360 0 0 {name=l197 lab=ck}
C {lab_pin.sym} 5320 -1320 0 0 {name=l198 lab=ckb}
C {lab_pin.sym} 5480 -1480 0 0 {name=l199 lab=q18}
C {lab_pin.sym} 5480 -1360 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 5480 -1320 0 0 {name=l201 lab=vss}
C {cells/rflop.sym} 5700 -1400 0 0 {name=xr19}
C {lab_pin.sym} 5620 -1480 0 0 {name=l202 lab=d19}
C {lab_pin.sym} 5620 -1440 0 0 {name=l203 lab=en}
C {lab_pin.sym} 5620 -1400 0 0 {name=l204 lab=enb}
C {lab_pin.sym} 5620 -1360 0 0 {name=l205 lab=ck}
C {lab_pin.sym} 5620 -1320 0 0 {name=l206 lab=ckb}
C {lab_pin.sym} 5780 -1480 0 0 {name=l207 lab=q19}
C {lab_pin.sym} 5780 -1360 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 5780 -1320 0 0 {name=l209 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=Iqb0p l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 20 -970 0 0 {name=l211 lab=qb0}
C {lab_pin.sym} -20 -1000 0 0 {name=l212 lab=q0}
C {lab_pin.sym} 20 -1000 0 0 {name=l213 lab=vdd}
T {Iqb0p: qb: 4 NOR3 inputs (3.1 um each) + route} 40 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=Iqb0n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l214 lab=qb0}
C {lab_pin.sym} 20 -870 0 0 {name=l215 lab=vss}
C {lab_pin.sym} -20 -900 0 0 {name=l216 lab=q0}
C {lab_pin.sym} 20 -900 0 0 {name=l217 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=Iqb1p l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 320 -970 0 0 {name=l219 lab=qb1}
C {lab_pin.sym} 280 -1000 0 0 {name=l220 lab=q1}
C {lab_pin.sym} 320 -1000 0 0 {name=l221 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=Iqb1n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 0 {name=l222 lab=qb1}
C {lab_pin.sym} 320 -870 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 280 -900 0 0 {name=l224 lab=q1}
C {lab_pin.sym} 320 -900 0 0 {name=l225 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1000 0 0 {name=Iqb2p l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 620 -970 0 0 {name=l227 lab=qb2}
C {lab_pin.sym} 580 -1000 0 0 {name=l228 lab=q2}
C {lab_pin.sym} 620 -1000 0 0 {name=l229 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -900 0 0 {name=Iqb2n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l230 lab=qb2}
C {lab_pin.sym} 620 -870 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 580 -900 0 0 {name=l232 lab=q2}
C {lab_pin.sym} 620 -900 0 0 {name=l233 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=Ick1p l=0.13u w=10.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 1220 -970 0 0 {name=l235 lab=ckb}
C {lab_pin.sym} 1180 -1000 0 0 {name=l236 lab=ck}
C {lab_pin.sym} 1220 -1000 0 0 {name=l237 lab=vdd}
T {Ick1p: ckb: 20 flops (T1n 0.4 + T3p 0.8 um each) + 20 fF route; T3p passes q falling, so ckb sets that clock-to-q: 6/3 lagged ck by 74 ps (retime, tt)} 1240 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -900 0 0 {name=Ick1n l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l238 lab=ckb}
C {lab_pin.sym} 1220 -870 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1180 -900 0 0 {name=l240 lab=ck}
C {lab_pin.sym} 1220 -900 0 0 {name=l241 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1000 0 0 {name=Ienp l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1030 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 1820 -970 0 0 {name=l243 lab=enb}
C {lab_pin.sym} 1780 -1000 0 0 {name=l244 lab=en}
C {lab_pin.sym} 1820 -1000 0 0 {name=l245 lab=vdd}
T {Ienp: enable inverter: enb drives 20 flops (Tdp 0.4 + Thn 0.3 um) + 20 fF route; 0.5/0.3 gave about 400 ps. A larger inverter gains little at ss (its own gate slows en): at ss, 600 MHz a load half a period after en failed with this one too, so en comes a period ahead (dll_core).} 1840 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -900 0 0 {name=Ienn l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 0 {name=l246 lab=enb}
C {lab_pin.sym} 1820 -870 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1780 -900 0 0 {name=l248 lab=en}
C {lab_pin.sym} 1820 -900 0 0 {name=l249 lab=vss}
C {capa.sym} 1200 -600 0 0 {name=Cw_ckb m=1 value=20f}
C {lab_pin.sym} 1200 -630 0 0 {name=l250 lab=ckb}
C {lab_pin.sym} 1200 -570 0 0 {name=l251 lab=vss}
T {Cw_ckb: ckb route along 20 flops, 100 um x 0.2 fF/um} 1230 -610 0 0 0.15 0.15 {}
C {capa.sym} 2400 -600 0 0 {name=Cw_en m=1 value=20f}
C {lab_pin.sym} 2400 -630 0 0 {name=l366 lab=en}
C {lab_pin.sym} 2400 -570 0 0 {name=l367 lab=vss}
T {Cw_en: en route along 20 flops, 100 um x 0.2 fF/um} 2430 -610 0 0 0.15 0.15 {}
C {capa.sym} 1800 -600 0 0 {name=Cw_enb m=1 value=20f}
C {lab_pin.sym} 1800 -630 0 0 {name=l252 lab=enb}
C {lab_pin.sym} 1800 -570 0 0 {name=l253 lab=vss}
T {Cw_enb: enb route along 20 flops, 100 um x 0.2 fF/um} 1830 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=F1p l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l255 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l256 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l257 lab=vdd}
T {F1p: F1: drives X (= out); X falls on in rising through its nmos, so R_on(nmos) x unit C sets df on the measured edge; 3 um so X's fixed load (drv 16.5 um of gate, switch junctions, route) costs little delay} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=F1n l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l258 lab=out}
C {lab_pin.sym} 20 130 0 0 {name=l259 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l260 lab=in}
C {lab_pin.sym} 20 100 0 0 {name=l261 lab=vss}
C {capa.sym} 300 400 0 0 {name=Cw_x m=1 value=4f}
C {lab_pin.sym} 300 370 0 0 {name=l262 lab=out}
C {lab_pin.sym} 300 430 0 0 {name=l263 lab=vss}
T {Cw_x: X route along 17 units, 20 um x 0.2 fF/um} 330 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Cu3 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l264 lab=out}
C {lab_pin.sym} 0 1030 0 0 {name=l265 lab=u3}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1130 0 0 {name=Ms3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 1100 0 0 {name=l266 lab=u3}
C {lab_pin.sym} 0 1160 0 0 {name=l267 lab=vss}
C {lab_pin.sym} -40 1130 0 0 {name=l268 lab=q3}
C {lab_pin.sym} 0 1130 0 0 {name=l269 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=Cu4 model=cap_cmim w=2.2e-6 l=2.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l270 lab=out}
C {lab_pin.sym} 300 1030 0 0 {name=l271 lab=u4}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1130 0 0 {name=Ms4 l=0.13u w=0.50u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1100 0 0 {name=l272 lab=u4}
C {lab_pin.sym} 300 1160 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 260 1130 0 0 {name=l274 lab=q4}
C {lab_pin.sym} 300 1130 0 0 {name=l275 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=Cu5 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l276 lab=out}
C {lab_pin.sym} 600 1030 0 0 {name=l277 lab=u5}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1130 0 0 {name=Ms5 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1100 0 0 {name=l278 lab=u5}
C {lab_pin.sym} 600 1160 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 560 1130 0 0 {name=l280 lab=q5}
C {lab_pin.sym} 600 1130 0 0 {name=l281 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=Cu6 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l282 lab=out}
C {lab_pin.sym} 900 1030 0 0 {name=l283 lab=u6}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1130 0 0 {name=Ms6 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1100 0 0 {name=l284 lab=u6}
C {lab_pin.sym} 900 1160 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 860 1130 0 0 {name=l286 lab=q6}
C {lab_pin.sym} 900 1130 0 0 {name=l287 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=Cu7 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l288 lab=out}
C {lab_pin.sym} 1200 1030 0 0 {name=l289 lab=u7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1130 0 0 {name=Ms7 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1100 0 0 {name=l290 lab=u7}
C {lab_pin.sym} 1200 1160 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1160 1130 0 0 {name=l292 lab=q7}
C {lab_pin.sym} 1200 1130 0 0 {name=l293 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=Cu8 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l294 lab=out}
C {lab_pin.sym} 1500 1030 0 0 {name=l295 lab=u8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1130 0 0 {name=Ms8 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1100 0 0 {name=l296 lab=u8}
C {lab_pin.sym} 1500 1160 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1460 1130 0 0 {name=l298 lab=q8}
C {lab_pin.sym} 1500 1130 0 0 {name=l299 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=Cu9 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l300 lab=out}
C {lab_pin.sym} 1800 1030 0 0 {name=l301 lab=u9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1130 0 0 {name=Ms9 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1100 0 0 {name=l302 lab=u9}
C {lab_pin.sym} 1800 1160 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1760 1130 0 0 {name=l304 lab=q9}
C {lab_pin.sym} 1800 1130 0 0 {name=l305 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=Cu10 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l306 lab=out}
C {lab_pin.sym} 2100 1030 0 0 {name=l307 lab=u10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1130 0 0 {name=Ms10 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1100 0 0 {name=l308 lab=u10}
C {lab_pin.sym} 2100 1160 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 2060 1130 0 0 {name=l310 lab=q10}
C {lab_pin.sym} 2100 1130 0 0 {name=l311 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1000 0 0 {name=Cu11 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l312 lab=out}
C {lab_pin.sym} 2400 1030 0 0 {name=l313 lab=u11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1130 0 0 {name=Ms11 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1100 0 0 {name=l314 lab=u11}
C {lab_pin.sym} 2400 1160 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 2360 1130 0 0 {name=l316 lab=q11}
C {lab_pin.sym} 2400 1130 0 0 {name=l317 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 1000 0 0 {name=Cu12 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2700 970 0 0 {name=l318 lab=out}
C {lab_pin.sym} 2700 1030 0 0 {name=l319 lab=u12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1130 0 0 {name=Ms12 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 1100 0 0 {name=l320 lab=u12}
C {lab_pin.sym} 2700 1160 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 2660 1130 0 0 {name=l322 lab=q12}
C {lab_pin.sym} 2700 1130 0 0 {name=l323 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=Cu13 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l324 lab=out}
C {lab_pin.sym} 3000 1030 0 0 {name=l325 lab=u13}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1130 0 0 {name=Ms13 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1100 0 0 {name=l326 lab=u13}
C {lab_pin.sym} 3000 1160 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2960 1130 0 0 {name=l328 lab=q13}
C {lab_pin.sym} 3000 1130 0 0 {name=l329 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3300 1000 0 0 {name=Cu14 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 3300 970 0 0 {name=l330 lab=out}
C {lab_pin.sym} 3300 1030 0 0 {name=l331 lab=u14}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1130 0 0 {name=Ms14 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 1100 0 0 {name=l332 lab=u14}
C {lab_pin.sym} 3300 1160 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 3260 1130 0 0 {name=l334 lab=q14}
C {lab_pin.sym} 3300 1130 0 0 {name=l335 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 1000 0 0 {name=Cu15 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 3600 970 0 0 {name=l336 lab=out}
C {lab_pin.sym} 3600 1030 0 0 {name=l337 lab=u15}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 1130 0 0 {name=Ms15 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 1100 0 0 {name=l338 lab=u15}
C {lab_pin.sym} 3600 1160 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 3560 1130 0 0 {name=l340 lab=q15}
C {lab_pin.sym} 3600 1130 0 0 {name=l341 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 1000 0 0 {name=Cu16 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 3900 970 0 0 {name=l342 lab=out}
C {lab_pin.sym} 3900 1030 0 0 {name=l343 lab=u16}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 1130 0 0 {name=Ms16 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 1100 0 0 {name=l344 lab=u16}
C {lab_pin.sym} 3900 1160 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 3860 1130 0 0 {name=l346 lab=q16}
C {lab_pin.sym} 3900 1130 0 0 {name=l347 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 1000 0 0 {name=Cu17 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 4200 970 0 0 {name=l348 lab=out}
C {lab_pin.sym} 4200 1030 0 0 {name=l349 lab=u17}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 1130 0 0 {name=Ms17 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 1100 0 0 {name=l350 lab=u17}
C {lab_pin.sym} 4200 1160 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 4160 1130 0 0 {name=l352 lab=q17}
C {lab_pin.sym} 4200 1130 0 0 {name=l353 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4500 1000 0 0 {name=Cu18 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 4500 970 0 0 {name=l354 lab=out}
C {lab_pin.sym} 4500 1030 0 0 {name=l355 lab=u18}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 1130 0 0 {name=Ms18 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1100 0 0 {name=l356 lab=u18}
C {lab_pin.sym} 4500 1160 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 4460 1130 0 0 {name=l358 lab=q18}
C {lab_pin.sym} 4500 1130 0 0 {name=l359 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4800 1000 0 0 {name=Cu19 model=cap_cmim w=2.2e-6 l=2.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 4800 970 0 0 {name=l360 lab=out}
C {lab_pin.sym} 4800 1030 0 0 {name=l361 lab=u19}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 1130 0 0 {name=Ms19 l=0.13u w=1.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 1100 0 0 {name=l362 lab=u19}
C {lab_pin.sym} 4800 1160 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 4760 1130 0 0 {name=l364 lab=q19}
C {lab_pin.sym} 4800 1130 0 0 {name=l365 lab=vss}
T {Cu: unit cap_cmim 2.2e-6 x 2.2e-6 (7.3 fF), sized so 63 units give 63 df = 3...4 dc with F1's 3 um nmos. Ms: switch 0.25 um per unit (m units: m x 0.25 um, two fingers sharing the drain when m > 1): R_on x C_unit stays below X's edge, and an open unit leaves only this small drain junction in series with Cu on X.} -300 1250 0 0 0.15 0.15 {}
