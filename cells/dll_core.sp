* ------------------------------------------------------------------------------------------------
* dll_core.sp  The whole analog core of picoskew
* ------------------------------------------------------------------------------------------------
* vdd_line feeds the line (drv0, segments and their registers) through an RC filter from vdd, which
* feeds everything else: the taps and tapers of the 0 and 90 degree paths stay on vdd so that their
* shares of a supply ripple cancel, and only segment 1's reaches clk90 - clk0.
.include segment.sp
.include tdc.sp
.include vline_filter.sp

.subckt dll_core ck_in clk0 clk90 ck_upd tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 vdd vss

* the line's filtered rail
xvf   vdd vdd_line vss vline_filter

* receiver, and n0's driver: a copy of a segment's output stage so n0 has n1..n4's edge [O3]
xrx   ck_in rxo vdd vss rx
xdrv0 rxo n0 vdd_line vss drv

* the master line: four identical segments on one word bus [O4]. Each register is clocked from
* the first tap on its segment's input node and loads as the input falls, when no coarse node
* depends on the code; each enable is the one before it a period later, so the word walks down the
* line a segment a period.
xseg1 n0 n1 t0a w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 ena en2 vdd_line vss segment
xseg2 n1 n2 t1a w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 en2 en3 vdd_line vss segment
xseg3 n2 n3 t2a w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 en3 en4 vdd_line vss segment
xseg4 n3 n4 t3a w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 en4 en5 vdd_line vss segment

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
* t0a to t3a also clock the registers; dummy tap outputs carry a wire estimate each (5 fF)
Cw_t2a t2a vss 5f
Cw_t3a t3a vss 5f
Cw_t2b t2b vss 5f
Cw_t3b t3b vss 5f
Cw_t4b t4b vss 5f

* the 0 and 90 degree outputs: identical tapers
xtp0 t0a clk0 vdd vss taper
xtp1 t1a clk90 vdd vss taper

* phase detector on ref (n0) and the line's output (n4), and the update divider behind it
xtdc t4a refi en_tdc tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 ckr vdd vss tdc
xdiv ckr ck_upd s0 s1 s2 vdd vss div8

* load enable from div8's count c = s2 s1 s0 (doc/blocks.md)
* (c = 3) is taken on n1's falling edge, where c is settled at every corner, and seg1 takes it again
* on n0's next falling edge, so reg1's enable rises a whole period ahead of its load edge. Taken on
* n1 rising instead, it led that edge by 231 ps at ss, 600 MHz, and reg1 missed every load (retime
* bench). reg1 loads after edge 1 and reg4 after edge 4, so every segment holds the word by edge 5.
xs2b  s2b s2 vdd vss sg13g2_inv_1
xen3  c3 s0 s1 s2b vdd vss sg13g2_and3_1
xena  ena enab t1b c3 vdd vdd vss sg13g2_dfrbp_1
* the TDC register loads at ckr edge 7: en_tdc = (c = 2) = !s0 & s1 & !s2
xs1b  s1b s1 vdd vss sg13g2_inv_1
xen2  en_tdc s0 s1b s2 vdd vss sg13g2_nor3_1
.ends dll_core
