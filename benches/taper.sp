* taper bench: tap + taper into the sampler load, at fclk_mhz (default 600).
* The tap's input is a line node driven like n0: pulse (80 ps edges) through 50 Ohm into a
* drv-sized inverter pair; the node also carries a second (dummy) tap and ~10 fF of segment input.
* Load: two sg13g2_dfrbp_1 CLK pins (D tied, RESET_B high) + 150 fF cap_cmim.
* Prints tap_taper_delay_ps (node rising -> clk rising), tap_taper_delay_fall_ps, clk_slew_ps
* (10-90 % rising at the load), clk_slew_fall_ps, taper_power_uw (tap + taper supply),
* node_slew_ps (10-90 % at the tap input), tap_delay_ps and tap_delay_fall_ps (the tap alone,
* named by the edge at its input), tap_cin_ff and taper_cin_ff (charge drawn by the input over a
* rising edge / vdd, Miller included).
.param fclk_mhz=600
.param tper={1u/fclk_mhz}
.param td0=0.1n

vsup vsrc 0 {vdd}
rsup vsrc vdd 1
csup vdd 0 200p
vaux vdda 0 {vdd}

* source and node driver on their own supply
* the period, readable in .control as v(tpv)
vtp tpv 0 {tper}
vck ck 0 pulse(0 {vdd} {td0} 80p 80p {tper/2-80p} {tper})
rs ck ckr 50
xd1p nb ckr vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xd1n nb ckr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xd2p n nb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xd2n n nb 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1
* other loads on the node: the dummy tap and a segment input (~10 fF as a 1u/2u inverter pair)
* (0 V sources here only measure the charge drawn by an input, for the behavioural fit)
vamd n nd 0
xdum nd ndum vdda 0 tap
xsp nsg n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsn nsg n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* device under test, on the measured supply
xtap n t vdd 0 tap
vamt t tin 0
xtpr tin clk vdd 0 taper

* sampler load
xf1 q1 qn1 clk vdda vdda vdda 0 sg13g2_dfrbp_1
xf2 q2 qn2 clk vdda vdda vdda 0 sg13g2_dfrbp_1
xcl clk 0 cap_cmim w=10e-6 l=10e-6 m=1

.option method=trap
.tran 1p {td0+40*tper}
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let tp = v(tpv)[0]
let t0 = 0.1e-9 + 30*tp
meas tran tnr when v(n)=$&vh rise=1 from=t0
meas tran tcr when v(clk)=$&vh rise=1 from=tnr
meas tran tnf when v(n)=$&vh fall=1 from=t0
meas tran tcf when v(clk)=$&vh fall=1 from=tnf
let tap_taper_delay_ps = (tcr - tnr)*1e12
let tap_taper_delay_fall_ps = (tcf - tnf)*1e12
* the tap alone (node rising -> tap output falling, and the reverse), for the behavioural fit
meas tran ttf when v(t)=$&vh fall=1 from=tnr
meas tran ttr when v(t)=$&vh rise=1 from=tnf
let tap_delay_ps = (ttf - tnr)*1e12
let tap_delay_fall_ps = (ttr - tnf)*1e12
meas tran t10 when v(clk)={0.1*v(vdd)[0]} rise=1 from=t0
meas tran t90 when v(clk)={0.9*v(vdd)[0]} rise=1 from=t10
meas tran f90 when v(clk)={0.9*v(vdd)[0]} fall=1 from=t0
meas tran f10 when v(clk)={0.1*v(vdd)[0]} fall=1 from=f90
let clk_slew_ps = (t90 - t10)*1e12
let clk_slew_fall_ps = (f10 - f90)*1e12
meas tran isup avg i(vsup) from=t0 to={t0+5*tp}
let taper_power_uw = -isup*v(vdd)[0]*1e6
meas tran nslew_r trig v(n) val={0.1*v(vdd)[0]} rise=1 from=t0 targ v(n) val={0.9*v(vdd)[0]} rise=1 from=t0
let node_slew_ps = nslew_r*1e12
* effective input capacitance (charge over one rising edge / vdd) of the tap and of the taper
let qa0 = tnr - 100e-12
let qa1 = tnr + 150e-12
let qb0 = ttr - 100e-12
let qb1 = ttr + 150e-12
meas tran qtap integ i(vamd) from=qa0 to=qa1
meas tran qtpr integ i(vamt) from=qb0 to=qb1
let tap_cin_ff = qtap/v(vdd)[0]*1e15
let taper_cin_ff = qtpr/v(vdd)[0]*1e15
echo "tap_cin_ff = $&tap_cin_ff"
echo "taper_cin_ff = $&taper_cin_ff"
echo "tap_taper_delay_ps = $&tap_taper_delay_ps"
echo "tap_taper_delay_fall_ps = $&tap_taper_delay_fall_ps"
echo "clk_slew_ps = $&clk_slew_ps"
echo "clk_slew_fall_ps = $&clk_slew_fall_ps"
echo "taper_power_uw = $&taper_power_uw"
echo "node_slew_ps = $&node_slew_ps"
echo "tap_delay_ps = $&tap_delay_ps"
echo "tap_delay_fall_ps = $&tap_delay_fall_ps"
.endc
.end
