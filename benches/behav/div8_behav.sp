* div8_behav: a behavioural model of div8 for loop development only, fitted at tt to
* benches/div8.sp (signoff sim build/dev/tdc.toml div8 --corner tt, schematic cells/div8.sch:
* d_ck_s0_ps = 244.9, d_s0_s1_ps = 136.5, d_s1_s2_ps = 105.9, d_s2_out_ps = 99.1);
* never used in a signed figure.
* XSPICE digital with explicit delays: a ripple counter of three toggle flops.  s0 toggles t0 after
* ck rises, s1 t1 after s0 falls, s2 t2 after s1 falls; out follows s2 after tout.
*   t0    ck rising to s0 (bench d_ck_s0_ps)
*   t1    s0 falling to s1 (bench d_s0_s1_ps)
*   t2    s1 falling to s2 (bench d_s1_s2_ps)
*   tout  s2 to out (bench d_s2_out_ps)
.subckt div8_behav ck out s0 s1 s2 vdd vss
+ t0=245p t1=137p t2=106p tout=99p
abr [ck] [dck] adc_div8b
.model adc_div8b adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
* toggle flops: d = qb; the next stage is clocked by qb (rises when q falls)
af0 nb0 dck nul nul b0 nb0 ff0
af1 nb1 nb0 nul nul b1 nb1 ff1
af2 nb2 nb1 nul nul b2 nb2 ff2
.model ff0 d_dff(clk_delay={t0} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model ff1 d_dff(clk_delay={t1} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model ff2 d_dff(clk_delay={t2} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13 ic=0)
ab2 b2 bo buf_out
.model buf_out d_buffer(rise_delay={tout} fall_delay={tout} input_load=0)
anul nul zero0
.model zero0 d_pulldown(load=0)
adac [b0 b1 b2 bo] [s0 s1 s2 out] dac_div8b
.model dac_div8b dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=0 t_rise=30p t_fall=30p)
.ends div8_behav
