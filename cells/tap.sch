v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tap: one inverter, the input of every output branch. Each node n0..n4 carries two of these,
so its input is kept near minimum (tap_cin_ff 1.8 fF, taper bench tt); it drives a taper's first stage or the TDC input.} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1 0.6u: 2x the nmos, rise ~ fall;
the rising out edge is the falling n edge} 40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2 0.3u: 2x minimum; fan-out ~3.5 into the
taper's first stage (0.6u/1.2u) + Cw_out} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=out}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {capa.sym} 200 0 0 0 {name=Cw_out m=1 value=2f}
T {Cw_out: ~10 um of route to the taper
or TDC input at 0.2 fF/um} 220 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 200 30 0 1 {name=l10 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {opin.sym} 200 -200 0 0 {name=p2 lab=out}
C {iopin.sym} 200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} 200 -120 0 0 {name=p4 lab=vss}
