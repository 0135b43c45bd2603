* tdc_behav: a behavioural model of tdc for loop development only, fitted at tt to
* benches/tdc.sp (signoff sim build/dev/tdc.toml tdc --corner tt, schematic: t_tdc_ps = 41.0,
* offset_ps = -2.2, ref_to_ckr_ps = 259.3, saff clock-to-q 149.8 rise / 148.4 fall, mean 149;
* treg 210 ps from a tdcreg-alone run at tt (ideal 50 ps clock edge, 10 fF on q), not from the
* tdc bench); never used in a signed figure.  Checked once against those figures in a small deck
* (in and ref walked 2 ps a cycle, tt): with off = -2.2p and tckr = 259.3p it read t_tdc 40.9 ps,
* offset +9 ps and ref_to_ckr 272.8 ps (ckr 13.5 ps late at vdd/2 through the bridges, the centre
* 11.2 ps late, cause not traced), so off and tckr below are lowered by those amounts; then it read
* t_tdc 40.9 ps, offset -1 ps (2 ps steps), ref_to_ckr 259.3 ps.
* XSPICE digital with explicit delays.  The line's edge walks a chain of delays t_TDC (ideal, from
* in's falling edge); the reference edge makes ckr after tckr; at ckr's rise bit k samples whether
* the edge has reached tap k (1 = not yet = line late).  The lead-in sets the zero-bin centre:
* ones = 4 is centred on n4 rising off_tdc after n0.  Output register: kit-flop behaviour,
* loads on ckr rising when en = 1.
*   ttdc    one step (bench t_tdc_ps)
*   off     zero-bin centre (bench offset_ps)
*   tckr    ref falling to ckr rising (bench ref_to_ckr_ps)
*   tap_ap  ckr rising to the saffs' sampling instant (aperture, folded into the lead-in)
*   tcq     saff clock-to-q (bench saff_ckq_*_ps); treg the register's clock-to-q
.subckt tdc_behav in ref en q0 q1 q2 q3 q4 q5 q6 q7 ckr vdd vss
+ ttdc=41.0p off=-13.4p tckr=245.8p tcq=149p treg=210p
* lead: in's fall to tap 0, so that the bin ones = 4 spans taps 3..4 around off:
* centre = tckr - lead - 3.5 ttdc  =>  lead = tckr - 3.5 ttdc - off
.param lead = {tckr - 3.5*ttdc - off}
abr [in ref en] [din dref den] adc_tdcb
.model adc_tdcb adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
* ckr: inverted ref after tckr
ackr dref dckr inv_ckr
.model inv_ckr d_inverter(rise_delay={tckr} fall_delay={tckr} input_load=0)
* chain taps a0..a7: a_k rises when the line's edge (in falling) reaches tap k
aa0 din a0 inv_lead
.model inv_lead d_inverter(rise_delay={lead} fall_delay={lead} input_load=0)
aa1 a0 a1 buf_t
aa2 a1 a2 buf_t
aa3 a2 a3 buf_t
aa4 a3 a4 buf_t
aa5 a4 a5 buf_t
aa6 a5 a6 buf_t
aa7 a6 a7 buf_t
.model buf_t d_buffer(rise_delay={ttdc} fall_delay={ttdc} input_load=0)
* saff k: s_k = not a_k at ckr rising
as0 na0 dckr nul nul s0 sb0 ff_saff
as1 na1 dckr nul nul s1 sb1 ff_saff
as2 na2 dckr nul nul s2 sb2 ff_saff
as3 na3 dckr nul nul s3 sb3 ff_saff
as4 na4 dckr nul nul s4 sb4 ff_saff
as5 na5 dckr nul nul s5 sb5 ff_saff
as6 na6 dckr nul nul s6 sb6 ff_saff
as7 na7 dckr nul nul s7 sb7 ff_saff
ai0 a0 na0 inv0
ai1 a1 na1 inv0
ai2 a2 na2 inv0
ai3 a3 na3 inv0
ai4 a4 na4 inv0
ai5 a5 na5 inv0
ai6 a6 na6 inv0
ai7 a7 na7 inv0
.model inv0 d_inverter(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
.model ff_saff d_dff(clk_delay={tcq} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13 ic=0)
* register: r_k <= en ? s_k : r_k on ckr rising
anen den nen inv0
am0 [den s0] la0 and0
am1 [den s1] la1 and0
am2 [den s2] la2 and0
am3 [den s3] la3 and0
am4 [den s4] la4 and0
am5 [den s5] la5 and0
am6 [den s6] la6 and0
am7 [den s7] la7 and0
ah0 [nen r0] lb0 and0
ah1 [nen r1] lb1 and0
ah2 [nen r2] lb2 and0
ah3 [nen r3] lb3 and0
ah4 [nen r4] lb4 and0
ah5 [nen r5] lb5 and0
ah6 [nen r6] lb6 and0
ah7 [nen r7] lb7 and0
ao0 [la0 lb0] m0 or0
ao1 [la1 lb1] m1 or0
ao2 [la2 lb2] m2 or0
ao3 [la3 lb3] m3 or0
ao4 [la4 lb4] m4 or0
ao5 [la5 lb5] m5 or0
ao6 [la6 lb6] m6 or0
ao7 [la7 lb7] m7 or0
.model and0 d_and(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
.model or0 d_or(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
ar0 m0 dckr nul nul r0 rb0 ff_reg
ar1 m1 dckr nul nul r1 rb1 ff_reg
ar2 m2 dckr nul nul r2 rb2 ff_reg
ar3 m3 dckr nul nul r3 rb3 ff_reg
ar4 m4 dckr nul nul r4 rb4 ff_reg
ar5 m5 dckr nul nul r5 rb5 ff_reg
ar6 m6 dckr nul nul r6 rb6 ff_reg
ar7 m7 dckr nul nul r7 rb7 ff_reg
.model ff_reg d_dff(clk_delay={treg} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13 ic=0)
anul nul zero0
.model zero0 d_pulldown(load=0)
adac [r0 r1 r2 r3 r4 r5 r6 r7 dckr] [q0 q1 q2 q3 q4 q5 q6 q7 ckr] dac_tdcb
.model dac_tdcb dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=0 t_rise=30p t_fall=30p)
.ends tdc_behav
