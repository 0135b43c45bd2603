v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {drv: a segment's output stage, one inverting stage (also drives n0 in dll_core [O3]): two inverters in parallel from the same input (fine's X). Do drives n_k (next coarse input + two taps + 15 fF route), Dc drives ck, the register clock (the true clock of fine's 20 flops and the input of its ckb inverter). out and ck are both inverted from in, so the register loads on this segment's own output edge.} -600 -2300 0 0 0.2 0.2 {}
C {ipin.sym} -600 -1960 0 0 {name=p1 lab=in}
C {opin.sym} -600 -1920 0 0 {name=p2 lab=out}
C {opin.sym} -600 -1880 0 0 {name=p3 lab=ck}
C {iopin.sym} -600 -1840 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -1800 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Dop l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=vdd}
T {Dop: n_k: coarse input buffer (8 um of gate) + two taps (1.8 um) + 15 fF route, about 30 fF; 9 um of gate on X} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Don l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=out}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=in}
C {lab_pin.sym} 20 100 0 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Dcp l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=in}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=vdd}
T {Dcp: ck: the true register clock: 20 flops (T1p 0.5 + T3n 0.8 um each) + fine's ckb inverter (9 um) + 20 fF route; driving the flops straight from here, not through a second buffer, took 60 ps off clock-to-q (retime, tt)} 340 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Dcn l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l20 lab=in}
C {lab_pin.sym} 320 100 0 0 {name=l21 lab=vss}
C {capa.sym} 0 400 0 0 {name=Cw_out m=1 value=15f}
C {lab_pin.sym} 0 370 0 0 {name=l22 lab=out}
C {lab_pin.sym} 0 430 0 0 {name=l23 lab=vss}
T {Cw_out: n_k route to the next segment and two taps, 75 um x 0.2 fF/um} 30 390 0 0 0.15 0.15 {}
C {capa.sym} 300 400 0 0 {name=Cw_ck m=1 value=20f}
C {lab_pin.sym} 300 370 0 0 {name=l24 lab=ck}
C {lab_pin.sym} 300 430 0 0 {name=l25 lab=vss}
T {Cw_ck: ck route along the 20 flops, 100 um x 0.2 fF/um} 330 390 0 0 0.15 0.15 {}
