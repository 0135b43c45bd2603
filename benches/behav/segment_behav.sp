* segment_behav: a BEHAVIOURAL model of the segment, for loop development only.
* Fitted at tt to the seg bench's 93-code run of the segment schematic (every C at F = 0 and 63,
* every F at C = 0, every fourth F at C = 7; six-stage minimum path, fine unit 2.2 um), least squares:
* residual 3.71 ps max, 1.81 ps rms. bckq is the retime bench's clock-to-q at tt (132.6 ps) plus
* the ck branch's lag behind out (50.7 ps), same schematic.
* It is never used in a signed figure; every signed figure comes from the transistor segment.
*
* Delay: D(C, F) = bd0 + C bdc + F bdf on rising and falling edges alike, from two timers (below)
* and a buffer (B-source, then 200 ohm into 50 fF); btb is that buffer's own delay.
* Register: ideal XSPICE flops clocked by out rising, loading d when en = 1 and holding when en = 0
* (r fed back), with the transistor register's clock-to-q; r0..r19 through dac_bridges. en is eni
* taken on the same clock, and eno is en through a latch open while the clock is low. ckt is unused.
.subckt segment_behav in out ckt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ eni eno vdd vss
.param bd0=284.66p bdc=76.31p bdf=4.391p btb=7.6p bckq=183p
* the code as numbers: C = r0 + 2 r1 + 4 r2, F = r3 + 2 r4 + 4 (r5 + ... + r19)
bcc cc vss v = (v(r0,vss) + 2*v(r1,vss) + 4*v(r2,vss)) / v(vdd,vss)
bff fc vss v = (v(r3,vss) + 2*v(r4,vss) + 4*(v(r5,vss) + v(r6,vss) + v(r7,vss) + v(r8,vss) + v(r9,vss) + v(r10,vss) + v(r11,vss) + v(r12,vss) + v(r13,vss) + v(r14,vss) + v(r15,vss) + v(r16,vss) + v(r17,vss) + v(r18,vss) + v(r19,vss))) / v(vdd,vss)
* timers: r counts 1 V/ns while in is high and is cleared in ~5 ps while in is low; f likewise for
* the low phase. out is set when r passes th = (D - btb) in ns, cleared when f does, and held between
* (an RC node cannot do this: it keeps the last edge's charge when a pulse is shorter than ~3 tau).
bs s vss v = 0.5 * (1 + tanh((v(in,vss) - 0.5*v(vdd,vss)) / 0.02))
bth th vss v = max((bd0 + bdc*v(cc,vss) + bdf*v(fc,vss) - btb) * 1e9, 0.001)
cr r vss 1p
br vss r i = 1p * (v(s,vss) * (v(r,vss) < 50 ? 1e9 : 0) - (1 - v(s,vss)) * v(r,vss) / 5p)
cf f vss 1p
bf2 vss f i = 1p * ((1 - v(s,vss)) * (v(f,vss) < 50 ? 1e9 : 0) - v(s,vss) * v(f,vss) / 5p)
bo ob vss v = v(vdd,vss) * (v(r,vss) > v(th,vss) ? 1 : (v(f,vss) > v(th,vss) ? 0 : (v(out,vss) > 0.5*v(vdd,vss) ? 1 : 0)))
* threshold buffer's edge: 200 ohm into 50 fF (btb includes it)
ro ob out 200
co out vss 50f
* register: digital d, en, clock (out rising)
aadc [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 eni out] [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dd13 dd14 dd15 dd16 dd17 dd18 dd19 deni dclk] sb_adc
aenf deni dclk NULL NULL den NULL sb_dff
aenb den denb sb_inv
ackb dclk dclkb sb_inv
aenl den dclkb NULL NULL deno NULL sb_latch
aeno [deno] [eno] sb_dac
ala0 [den dd0] la0 sb_and
alb0 [denb dq0] lb0 sb_and
alm0 [la0 lb0] lm0 sb_or
aff0 lm0 dclk NULL NULL dq0 dqb0 sb_dff
ala1 [den dd1] la1 sb_and
alb1 [denb dq1] lb1 sb_and
alm1 [la1 lb1] lm1 sb_or
aff1 lm1 dclk NULL NULL dq1 dqb1 sb_dff
ala2 [den dd2] la2 sb_and
alb2 [denb dq2] lb2 sb_and
alm2 [la2 lb2] lm2 sb_or
aff2 lm2 dclk NULL NULL dq2 dqb2 sb_dff
ala3 [den dd3] la3 sb_and
alb3 [denb dq3] lb3 sb_and
alm3 [la3 lb3] lm3 sb_or
aff3 lm3 dclk NULL NULL dq3 dqb3 sb_dff
ala4 [den dd4] la4 sb_and
alb4 [denb dq4] lb4 sb_and
alm4 [la4 lb4] lm4 sb_or
aff4 lm4 dclk NULL NULL dq4 dqb4 sb_dff
ala5 [den dd5] la5 sb_and
alb5 [denb dq5] lb5 sb_and
alm5 [la5 lb5] lm5 sb_or
aff5 lm5 dclk NULL NULL dq5 dqb5 sb_dff
ala6 [den dd6] la6 sb_and
alb6 [denb dq6] lb6 sb_and
alm6 [la6 lb6] lm6 sb_or
aff6 lm6 dclk NULL NULL dq6 dqb6 sb_dff
ala7 [den dd7] la7 sb_and
alb7 [denb dq7] lb7 sb_and
alm7 [la7 lb7] lm7 sb_or
aff7 lm7 dclk NULL NULL dq7 dqb7 sb_dff
ala8 [den dd8] la8 sb_and
alb8 [denb dq8] lb8 sb_and
alm8 [la8 lb8] lm8 sb_or
aff8 lm8 dclk NULL NULL dq8 dqb8 sb_dff
ala9 [den dd9] la9 sb_and
alb9 [denb dq9] lb9 sb_and
alm9 [la9 lb9] lm9 sb_or
aff9 lm9 dclk NULL NULL dq9 dqb9 sb_dff
ala10 [den dd10] la10 sb_and
alb10 [denb dq10] lb10 sb_and
alm10 [la10 lb10] lm10 sb_or
aff10 lm10 dclk NULL NULL dq10 dqb10 sb_dff
ala11 [den dd11] la11 sb_and
alb11 [denb dq11] lb11 sb_and
alm11 [la11 lb11] lm11 sb_or
aff11 lm11 dclk NULL NULL dq11 dqb11 sb_dff
ala12 [den dd12] la12 sb_and
alb12 [denb dq12] lb12 sb_and
alm12 [la12 lb12] lm12 sb_or
aff12 lm12 dclk NULL NULL dq12 dqb12 sb_dff
ala13 [den dd13] la13 sb_and
alb13 [denb dq13] lb13 sb_and
alm13 [la13 lb13] lm13 sb_or
aff13 lm13 dclk NULL NULL dq13 dqb13 sb_dff
ala14 [den dd14] la14 sb_and
alb14 [denb dq14] lb14 sb_and
alm14 [la14 lb14] lm14 sb_or
aff14 lm14 dclk NULL NULL dq14 dqb14 sb_dff
ala15 [den dd15] la15 sb_and
alb15 [denb dq15] lb15 sb_and
alm15 [la15 lb15] lm15 sb_or
aff15 lm15 dclk NULL NULL dq15 dqb15 sb_dff
ala16 [den dd16] la16 sb_and
alb16 [denb dq16] lb16 sb_and
alm16 [la16 lb16] lm16 sb_or
aff16 lm16 dclk NULL NULL dq16 dqb16 sb_dff
ala17 [den dd17] la17 sb_and
alb17 [denb dq17] lb17 sb_and
alm17 [la17 lb17] lm17 sb_or
aff17 lm17 dclk NULL NULL dq17 dqb17 sb_dff
ala18 [den dd18] la18 sb_and
alb18 [denb dq18] lb18 sb_and
alm18 [la18 lb18] lm18 sb_or
aff18 lm18 dclk NULL NULL dq18 dqb18 sb_dff
ala19 [den dd19] la19 sb_and
alb19 [denb dq19] lb19 sb_and
alm19 [la19 lb19] lm19 sb_or
aff19 lm19 dclk NULL NULL dq19 dqb19 sb_dff
adac [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 dq16 dq17 dq18 dq19] [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19] sb_dac
.model sb_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
.model sb_inv d_inverter(rise_delay=1p fall_delay=1p)
.model sb_and d_and(rise_delay=1p fall_delay=1p)
.model sb_or d_or(rise_delay=1p fall_delay=1p)
.model sb_dff d_dff(clk_delay={bckq} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model sb_latch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends segment_behav
