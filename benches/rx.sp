* rx bench: pad source (80 ps edges, 50 Ohm, 250 fF) -> rx -> drv-sized inverter load.
* Clocked 100 cycles, parked low 2 us, clocked 50 cycles, parked high 2 us, clocked 50 cycles.
* Prints rx_delay_ps (rising), rx_delay_fall_ps, rx_duty_pct (out), rx_power_uw (rx supply, clocked),
* rx_park_toggles (out transitions inside both parked windows), rx_park_low_v / rx_park_high_v
* (out at the end of each), rx_restart_missed (pad edges minus out edges in the last clocked burst),
* rx_restart_duty_pct (out duty in the third cycle after the low park), rx_cin_ff (charge drawn
* by the input over a rising pad edge / vdd), rx_slew_ps (10-90 % rising at out),
* rx_park_low_ab_mv / rx_park_high_ab_mv (v(a) - v(b) at the end of each park: R1 x keeper current),
* rx_park_power_uw (rx supply, last 100 ns of the low park), rx_restart_delay3_ps and
* rx_restart_delay10_ps (rising-edge delay in the 3rd and 10th cycle after the low park).
.param fclk_mhz=500
.param tper={1u/fclk_mhz}
.param td0=0.1n
.param k1=100
.param npark={floor(2*fclk_mhz)+1}
.param k2={k1+npark}
.param k3={k2+50}
.param k4={k3+npark}
.param k5={k4+50}
.param tstop={td0+k5*tper}

* supply: ideal source through 1 Ohm, 200 pF on the rail; the load has its own supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
csup vdd 0 200p
vld vddl 0 {vdd}

* pad stimulus: a clock gated only while it is flat, so every edge stays 80 ps
* the period, readable in .control as v(tpv)
vtp tpv 0 {tper}
vck ck 0 pulse(0 {vdd} {td0} 80p 80p {tper/2-80p} {tper})
* gate = 1 passes the clock; parked, the source holds hold*vdd. No pwl corner falls on a pulse
* corner (0 or T/2 of a period): coinciding corners stopped the run (timestep too small).
vgate gate 0 pwl(0 1 {td0+(k1+0.7)*tper} 1 {td0+(k1+0.7)*tper+10p} 0
+ {td0+(k2-0.1)*tper} 0 {td0+(k2-0.1)*tper+10p} 1
+ {td0+(k3+0.25)*tper} 1 {td0+(k3+0.25)*tper+10p} 0
+ {td0+(k4+0.25)*tper} 0 {td0+(k4+0.25)*tper+10p} 1)
vhold hold 0 pwl(0 0 {td0+(k2+10.35)*tper} 0 {td0+(k2+10.35)*tper+10p} 1
+ {td0+(k4+10.35)*tper} 1 {td0+(k4+10.35)*tper+10p} 0)
bsrc src 0 v = v(gate)*v(ck) + (1-v(gate))*v(hold)*{vdd}
rs src in 50
cpad in 0 250f

* (0 V source only measures the charge drawn by the rx input, for the behavioural fit)
vamr in rxin 0
xdut rxin out vdd 0 rx

* next stage: drv's input inverter (2 um / 4 um, as in cells/drv.sch), its output loaded lightly
xln outb out 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlp outb out vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 m=1
cln outb 0 5f

.option method=trap
.tran 10p {tstop}
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let tp = v(tpv)[0]
let t0 = 0.1e-9 + 80*tp
meas tran tin when v(in)=$&vh rise=1 from=t0
meas tran tout when v(out)=$&vh rise=1 from=tin
meas tran tinf when v(in)=$&vh fall=1 from=t0
meas tran toutf when v(out)=$&vh fall=1 from=tinf
let rx_delay_ps = (tout - tin)*1e12
let rx_delay_fall_ps = (toutf - tinf)*1e12
meas tran tr1 when v(out)=$&vh rise=1 from=t0
meas tran tf1 when v(out)=$&vh fall=1 from=tr1
meas tran tr2 when v(out)=$&vh rise=1 from=tf1
let rx_duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
meas tran isup avg i(vsup) from=tr1 to={tr1+10*tp}
let rx_power_uw = -isup*v(vdd)[0]*1e6
let qa0 = tin - 100e-12
let qa1 = tin + 300e-12
meas tran qrx integ i(vamr) from=qa0 to=qa1
let rx_cin_ff = qrx/v(vdd)[0]*1e15
meas tran o10 when v(out)={0.1*v(vdd)[0]} rise=1 from=t0
meas tran o90 when v(out)={0.9*v(vdd)[0]} rise=1 from=o10
let rx_slew_ps = (o90 - o10)*1e12
* parked windows: from 5 ns after the clock stops to the moment it restarts
let k1 = 100
let np = floor(2*1e-6/tp) + 1
let wl0 = 0.1e-9 + (k1+0.7)*tp + 5e-9
let wl1 = 0.1e-9 + (k1+np-0.1)*tp
let wh0 = 0.1e-9 + (k1+np+50.25)*tp + 5e-9
let wh1 = 0.1e-9 + (k1+2*np+50.25)*tp
let nt = length(time)
let hi = v(out) gt vh
let dh = abs(hi[1,nt-1] - hi[0,nt-2])
let tt = time[1,nt-1]
let inl = (tt gt wl0) * (tt lt wl1)
let inh = (tt gt wh0) * (tt lt wh1)
let rx_park_toggles = mean(dh*inl)*length(dh) + mean(dh*inh)*length(dh)
meas tran rx_park_low_v find v(out) at=wl1
meas tran rx_park_high_v find v(out) at=wh1
* keeper at rest: a - b = R1 x the keeper's current (R1 ~ 49.5 kOhm); supply power while parked low
meas tran pla find v(xdut.a) at=wl1
meas tran plb find v(xdut.b) at=wl1
meas tran pha find v(xdut.a) at=wh1
meas tran phb find v(xdut.b) at=wh1
let rx_park_low_ab_mv = (pla - plb)*1e3
let rx_park_high_ab_mv = (pha - phb)*1e3
let pp0 = wl1 - 100e-9
meas tran ipark avg i(vsup) from=pp0 to=wl1
let rx_park_power_uw = -ipark*v(vdd)[0]*1e6
* last burst: pad edges in cycles 5..45 after the restart (window ends a quarter period from any
* pad edge) against out edges in the same window moved by the delay
let hin = v(in) gt vh
let dhin = abs(hin[1,nt-1] - hin[0,nt-2])
let dly = 0.5*(rx_delay_ps + rx_delay_fall_ps)*1e-12
let inr = (tt gt wh1+5*tp) * (tt lt wh1+45*tp)
let outr = (tt gt wh1+5*tp+dly) * (tt lt wh1+45*tp+dly)
let rx_restart_missed = mean(dhin*inr)*length(dhin) - mean(dh*outr)*length(dh)
* duty of out in the third cycle after the clock returns from the low park
meas tran ur1 when v(out)=$&vh rise=3 from=wl1
meas tran uf1 when v(out)=$&vh fall=1 from=ur1
meas tran ur2 when v(out)=$&vh rise=1 from=uf1
let rx_restart_duty_pct = 100*(uf1 - ur1)/(ur2 - ur1)
* rising-edge delay in the 3rd and 10th cycle after the low park (steady value: rx_delay_ps)
meas tran pi3 when v(in)=$&vh rise=3 from=wl1
meas tran po3 when v(out)=$&vh rise=1 from=pi3
meas tran pi10 when v(in)=$&vh rise=10 from=wl1
meas tran po10 when v(out)=$&vh rise=1 from=pi10
let rx_restart_delay3_ps = (po3 - pi3)*1e12
let rx_restart_delay10_ps = (po10 - pi10)*1e12
echo "rx_delay_ps = $&rx_delay_ps"
echo "rx_delay_fall_ps = $&rx_delay_fall_ps"
echo "rx_duty_pct = $&rx_duty_pct"
echo "rx_power_uw = $&rx_power_uw"
echo "rx_cin_ff = $&rx_cin_ff"
echo "rx_slew_ps = $&rx_slew_ps"
echo "rx_park_toggles = $&rx_park_toggles"
echo "rx_park_low_v = $&rx_park_low_v"
echo "rx_park_high_v = $&rx_park_high_v"
echo "rx_park_low_ab_mv = $&rx_park_low_ab_mv"
echo "rx_park_high_ab_mv = $&rx_park_high_ab_mv"
echo "rx_park_power_uw = $&rx_park_power_uw"
echo "rx_restart_missed = $&rx_restart_missed"
echo "rx_restart_duty_pct = $&rx_restart_duty_pct"
echo "rx_restart_delay3_ps = $&rx_restart_delay3_ps"
echo "rx_restart_delay10_ps = $&rx_restart_delay10_ps"
.endc
.end
