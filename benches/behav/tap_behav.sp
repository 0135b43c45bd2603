* A behavioural model for loop development, fitted to the taper bench at tt, 600 MHz (schematic
* cells/tap.sch: tap_delay_ps 48.99, tap_delay_fall_ps 45.33, tap_cin_ff 1.79); never used in a
* signed figure.
* in -> [Cin] -> inverting threshold at vdd/2 (B1) -> R1 C1 -> threshold at th*vdd (B2) -> Ro -> out.
* Delay to out, with the output RC td_o = ln2 * Ro * (Cw + C_load):
*   out falling (in rising):  R1 C1 ln(1/th)     + td_o
*   out rising  (in falling): R1 C1 ln(1/(1-th)) + td_o
* R1 C1 and th come from the two internal delays:  rc = (tdr + tdf)/(2 ln2),
* th = 1/2 - ln2 (tdf - tdr) / (2 (tdf + tdr))  (first order in tdf - tdr).
* Ro is not fitted (the tap's own output slew was not measured): 2 kOhm keeps the output RC near
* 11 ps into Cw and the taper's 3.5 fF, and that part is taken out of the internal delays.
* Run in the taper bench at tt in place of the cell it read 49.2 / 45.5 ps (in rising / falling).
.subckt tap_behav in out vdd vss
.param cin=1.79f cw=2f cl_fit=3.51f ro=2k
.param tdo={0.6931*ro*(cw+cl_fit)}
.param tdr={45.33p - tdo} tdf={48.99p - tdo}
.param rc={(tdr+tdf)/(2*0.6931)} th={0.5 - 0.6931*(tdf-tdr)/(2*(tdf+tdr))}
cin in vss {cin}
b1 x vss v = v(vdd,vss)*0.5*(1 - tanh((v(in,vss) - 0.5*v(vdd,vss))/0.02))
r1 x y 1k
c1 y vss {rc/1k}
b2 z vss v = v(vdd,vss)*0.5*(1 + tanh((v(y,vss) - th*v(vdd,vss))/0.02))
ro z out {ro}
cw out vss {cw}
.ends tap_behav
