v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {drv.sch  Segment output stage} -600 -2300 0 0 0.2 0.2 {}
C {ipin.sym} -600 -1960 0 0 {name=p1 lab=in}
C {opin.sym} -600 -1920 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -1840 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -1800 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Dop l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {Dop: out: n_k, the next segment's eight entry gates (19 um), two taps and 23 fF of route; p/n 6/3.4 sets the switching point so that b's slow edges at high fine codes give equal rise and fall delays} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Don l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {capa.sym} 0 400 0 0 {name=Cw_out m=1 value=15f}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=out}
C {lab_pin.sym} 0 430 0 0 {name=l26 lab=vss}
T {Cw_out: n_k route to the next segment and two taps, 75 um x 0.2 fF/um} 30 390 0 0 0.15 0.15 {}
T {The same cell drives n0 from rx, so n0 carries edges like n1 to n4.} -600 -2200 0 0 0.2 0.2 {}
