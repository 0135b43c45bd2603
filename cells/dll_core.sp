* ------------------------------------------------------------------------------------------------
* dll_core.sp  The whole analog core of picoskew
* ------------------------------------------------------------------------------------------------
* vdd_line feeds the line (drv0, segments and their registers) and vdd everything else, so a
* filtered vdd_line can be added if the supply ripple needs it.
.include segment.sp
.include tdc.sp

.subckt dll_core ck_in clk0 clk90 ck_upd tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 vdd vdd_line vss

* receiver, and n0's driver: a copy of a segment's output stage so n0 has n1..n4's edge [O3]
xrx   ck_in rxo vdd vss rx
xdrv0 rxo n0 ck0 vdd_line vss drv
* drv0's register-clock branch drives no register; its wire estimate stands in (5 fF)
Cw_ck0 ck0 vss 5f

* the master line: four identical segments; reg(k) copies reg(k-1) on its own edge [O4]
xseg1 n0 n1 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 qa16 qa17 qa18 qa19 en1 vdd_line vss segment
xseg2 n1 n2 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 qa16 qa17 qa18 qa19 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 vdd_line vdd_line vss segment
xseg3 n2 n3 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15 qc16 qc17 qc18 qc19 vdd_line vdd_line vss segment
xseg4 n3 n4 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15 qc16 qc17 qc18 qc19 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 vdd_line vdd_line vss segment

* n4 carries a dummy segment input, so every node n0..n4 has the same load [O3]
xdum n4 duma dumo vss vss vss vdd_line vdd_line vdd_line vdd_line vss coarse
Cw_dumo dumo vss 5f

* two taps on every node [O3]
xt0a n0 t0a vdd vss tap
xt0b n0 refi vdd vss tap
xt1a n1 t1a vdd vss tap
xt1b n1 t1b vdd vss tap
xt2a n2 t2a vdd vss tap
xt2b n2 t2b vdd vss tap
xt3a n3 t3a vdd vss tap
xt3b n3 t3b vdd vss tap
xt4a n4 t4a vdd vss tap
xt4b n4 t4b vdd vss tap
* dummy tap outputs: a wire estimate each (5 fF) in place of a branch
Cw_t2a t2a vss 5f
Cw_t2b t2b vss 5f
Cw_t3a t3a vss 5f
Cw_t3b t3b vss 5f
Cw_t4b t4b vss 5f

* the 0 and 90 degree outputs: identical tapers
xtp0 t0a clk0 vdd vss taper
xtp1 t1a clk90 vdd vss taper

* phase detector on ref (n0) and the line's output (n4), and the update divider behind it
xtdc t4a refi en_tdc tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 ckr vdd vss tdc
xdiv ckr ck_upd s0 s1 s2 vdd vss div8

* load enables from div8's count c = s2 s1 s0 (doc/blocks.md)
* (c = 3) is taken on n1's falling edge, where c is settled at every corner, and again on the next,
* so en1 moves a whole period ahead of reg1's load edge (n1 falling). Retimed on n1 rising, it led
* that edge by 231 ps at ss, 600 MHz, and reg1 missed every load (retime bench). reg1 loads after
* edge 1, three edges before the last segment's copy, so every segment holds the word by edge 5.
xs2b  s2b s2 vdd vss sg13g2_inv_1
xen3  en3 s0 s1 s2b vdd vss sg13g2_and3_1
xena  ena enab t1b en3 vdd vdd vss sg13g2_dfrbp_1
* en1 drives seg1's 40 mux gates, its enable inverter (6 um) and 20 fF of route: the _2 flop doubles
* Q's drive at no extra devices, about as fast as a buf_4 after a _1
xenff en1 en1b t1b ena vdd vdd vss sg13g2_dfrbp_2
* the TDC register loads at ckr edge 7: en_tdc = (c = 2) = !s0 & s1 & !s2
xs1b  s1b s1 vdd vss sg13g2_inv_1
xen2  en_tdc s0 s1b s2 vdd vss sg13g2_nor3_1
.ends dll_core
