* A behavioural model for loop development, fitted to the rx bench at tt, 500 MHz (schematic
* cells/rx.sch: rx_delay_ps 183.5, rx_delay_fall_ps 184.0, rx_slew_ps 61.2, rx_cin_ff 16.15);
* never used in a signed figure.
* It keeps the pad's load and the delay and edges of rx, not its AC coupling: the threshold is
* fixed at vdd/2 of the pad, so a parked pad parks out at once, and no start-up or duty-cycle
* correction is modelled.
* in -> [Cin] -> threshold at vdd/2 (B1) -> R1 C1 -> threshold at th*vdd (B2) -> Ro -> out.
* Ro is fitted to the 10-90 % rise at out: slew = ln9 Ro C_load, with C_load = Cw_out (2 fF) + drv's
* input taken as 18 fF with Miller (fitted: 10 fF gave a 90 ps rise, 15.65 fF 69 ps, for 61.2).
* out rising: R1 C1 ln(1/(1-th)) + td_o, out falling: R1 C1 ln(1/th) + td_o, td_o = ln2 Ro C_load;
* rc = (tdr + tdf)/(2 ln2), th = 1/2 - ln2 (tdf - tdr)/(2 (tdf + tdr)).
* tdx = 14.5 ps puts back what td_o and the smoothed thresholds miss, fitted by running the model
* in the rx bench's clocked part at tt in place of the cell (0 with 10 fF: 4.6 / 5.4 ps short).
* As written it read there: delay 184.9 / 185.0 ps (rise / fall), rise 64.0 ps.
.subckt rx_behav in out vdd vss
.param cin=16.15f cw=2f cl_fit=18f tdx=14.5p
.param ro={61.2p/(2.1972*(cw+cl_fit))}
.param tdo={0.6931*ro*(cw+cl_fit)}
.param tdr={183.5p - tdo + tdx} tdf={184.0p - tdo + tdx}
.param rc={(tdr+tdf)/(2*0.6931)} th={0.5 - 0.6931*(tdf-tdr)/(2*(tdf+tdr))}
cin in vss {cin}
b1 x vss v = v(vdd,vss)*0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/0.02))
r1 x y 1k
c1 y vss {rc/1k}
b2 z vss v = v(vdd,vss)*0.5*(1 + tanh((v(y,vss) - th*v(vdd,vss))/0.02))
ro z out {ro}
cw out vss {cw}
.ends rx_behav
