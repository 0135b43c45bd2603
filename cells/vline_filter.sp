* ------------------------------------------------------------------------------------------------
* vline_filter.sp  RC filter from vdd to the line's rail
* ------------------------------------------------------------------------------------------------
* The line moves about 2 % per % of supply and the taps and tapers cancel only their own share, so
* the line's rail is low-passed: R C = 24.6 ns (tt) passes 0.54 of a 10 MHz ripple. R is kept low
* because the line's own current through it lowers the rail and lengthens D(0,0) at ss.
.subckt vline_filter vdd vdd_line vss
* 24.3 ohm tt (26.5 ss, 22.3 ff): 1/12.5 square of 260 ohm/sq and its heads, about 20 mV at 0.8 mA
xr vdd vdd_line vss rppd w=20u l=1.6u
* 800 gates of 100 um2, 1.01 nF tt (0.96 ss, 1.06 ff) in inversion at the rail's level.
* Area: 80,000 um2 of gate, about 0.1 mm2 with diffusion and straps. L = 10 um keeps each gate's
* channel resistance near 260 ohm, a 0.3 ns corner, well above the clock.
xc vss vdd_line vss vss sg13_lv_nmos w=10u l=10u ng=1 m=800
.ends vline_filter
