v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {taper: three inverters, fan-out ~4 a stage, into the sampler load (2 x sg13g2_dfrbp_1 CLK
+ ~150 fF of 500 um route and pins, ~155 fF). Inverting: tap + taper is non-inverting.} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 1: 3.5 fF in (taper_cin_ff, taper
bench tt; tap fan-out ~3),
fan-out ~4 into stage 2; p:n = 2 gave
rise = fall within 2 ps (taper bench, tt)} -40 120 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=x1}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M3 l=0.13u w=4.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 2: 4x stage 1 (~12 fF in),
1.2-1.6 um fingers} 160 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 180 60 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=x2}
C {lab_pin.sym} 220 30 0 1 {name=l12 lab=x2}
C {lab_pin.sym} 220 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M5 l=0.13u w=19.2u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M6 l=0.13u w=9.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 3: 4x stage 2 (~46 fF in), fan-out
~3.5 into ~160 fF; 1.6 um fingers. At 2/3 of
this size clk_slew was 155 ps at ss} 360 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -60 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 380 60 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l20 lab=out}
C {lab_pin.sym} 420 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 420 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=vss}
C {capa.sym} 600 0 0 0 {name=Cw_out m=1 value=1f}
T {Cw_out: ~5 um to the output pin at
0.2 fF/um (the 500 um clock route is
in the sampler load)} 620 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 1 {name=l25 lab=out}
C {lab_pin.sym} 600 30 0 1 {name=l26 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {opin.sym} 200 -200 0 0 {name=p2 lab=out}
C {iopin.sym} 200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} 200 -120 0 0 {name=p4 lab=vss}
