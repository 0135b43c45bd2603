* ------------------------------------------------------------------------------------------------
* vline_filter.sp  RC filter from vdd to the line's rail
* ------------------------------------------------------------------------------------------------
* The line moves about 2 % per % of supply and the taps and tapers cancel only their own share, so
* the line's rail is low-passed: R C = 16.5 ns (tt, 17 ns ss) passes 0.68 of a 10 MHz ripple.
* R is kept low because the line's own current through it lowers the rail, and the drop lengthens
* D(0,0) and shortens the retiming margin at ss.
.subckt vline_filter vdd vdd_line vss
* 10.2 ohm tt (11.1 ss, 9.4 ff): 1/31 square of 260 ohm/sq and its heads; about 15 mV at ss, 600 MHz
xr vdd vdd_line vss rppd w=40u l=1.3u
* 1,280 gates of 100 um2, 1.62 nF tt (1.53 ss, 1.70 ff) in inversion at the rail's level.
* Area: 128,000 um2 of gate, about 0.15 mm2 with diffusion and straps. L = 10 um keeps each
* gate's channel resistance near 260 ohm, a 0.3 ns corner, well above the clock.
xc vss vdd_line vss vss sg13_lv_nmos w=10u l=10u ng=1 m=1280
.ends vline_filter
