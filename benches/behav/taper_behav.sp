* A behavioural model for loop development, fitted to the taper bench at tt, 600 MHz (schematic
* cells/taper.sch: tap_taper_delay_ps 226.34, tap_taper_delay_fall_ps 228.51, less the tap's 48.99
* and 45.33; clk_slew_ps 76.91, clk_slew_fall_ps 71.09; taper_cin_ff 3.51); never used in a signed
* figure.
* in -> [Cin] -> inverting threshold at vdd/2 (B1) -> R1 C1 -> threshold at th*vdd (B2) -> Ro -> out.
* Ro is fitted to the 10-90 % slew into the sampler load (2 x dfrbp CLK + 150 fF + Cw, ~156 fF):
*   slew = ln9 * Ro * C_load,  Ro from the mean of the rising and falling slews.
* Delay to out: out rising (in falling) R1 C1 ln(1/(1-th)) + td_o, out falling R1 C1 ln(1/th) + td_o,
* td_o = ln2 Ro C_load; rc = (tdr + tdf)/(2 ln2), th = 1/2 - ln2 (tdf - tdr)/(2 (tdf + tdr)).
* tdx = 4.6 ps puts back what the estimate td_o and the smoothed thresholds miss: with tdx = 0 the
* model, run in the same bench deck at tt in place of the cells, read 4.6 ps short on both edges.
* As written, with tap_behav, it read there: tap + taper 225.8 / 228.0 ps (rising / falling node),
* clk rise 78.9 ps.
.subckt taper_behav in out vdd vss
.param cin=3.51f cw=1f cl_fit=155f
.param ro={0.5*(76.91p + 71.09p)/(2.1972*(cw+cl_fit))}
.param tdo={0.6931*ro*(cw+cl_fit)}
.param tdx=4.6p
.param tdr={(226.34p - 48.99p) - tdo + tdx} tdf={(228.51p - 45.33p) - tdo + tdx}
.param rc={(tdr+tdf)/(2*0.6931)} th={0.5 - 0.6931*(tdf-tdr)/(2*(tdf+tdr))}
cin in vss {cin}
b1 x vss v = v(vdd,vss)*0.5*(1 - tanh((v(in,vss) - 0.5*v(vdd,vss))/0.02))
r1 x y 1k
c1 y vss {rc/1k}
b2 z vss v = v(vdd,vss)*0.5*(1 + tanh((v(y,vss) - th*v(vdd,vss))/0.02))
ro z out {ro}
cw out vss {cw}
.ends taper_behav
