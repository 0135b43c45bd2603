# ------------------------------------------------------------------------------------------------
# picoskew_ctrl.sdc  Constraints of the DLL's control logic
# ------------------------------------------------------------------------------------------------

# ---- periods (ns) ----
set ckr_period 1.6667                        ;# line clock at 600 MHz, the fastest
set upd_period [expr {8 * $ckr_period}]      ;# ck_upd, 75 MHz
set apb_period 10.0                          ;# pclk, 100 MHz

# ---- analog core figures (ns) ----
set tdc_ckq    0.30     ;# TDC register clock-to-q, a bound above the rflop's 0.254 at ss
set div8_delay 0.885    ;# ckr to ck_upd, div8 settle at ss
set d_shortest 0.137    ;# segment delay D(0,0) at ff

# ---- clocks ----
create_clock -name ck_upd -period $upd_period [get_ports ck_upd]
create_clock -name pclk   -period $apb_period [get_ports pclk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ----
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.020 [get_ports {word[*]}]

# ---- ck_upd ports ----
# The TDC register loads at ckr edge 7 and the logic takes tdc at ck_upd edge 8, one ckr period
# later. The input delay places that load 7 ckr periods after the launching ck_upd edge, so every
# path from tdc is timed in one ckr period. div8's delay, which only adds time, is left out.
set tdc_ports [get_ports {tdc[*]}]
set_input_delay -clock ck_upd -max [expr {$upd_period - $ckr_period + $tdc_ckq}] $tdc_ports
set_input_delay -clock ck_upd -min [expr {$upd_period - $ckr_period - $div8_delay}] $tdc_ports

# reg1 loads the word 1.5 ckr periods plus D after ckr edge 0, and ck_upd rises div8's delay after
# that edge. reg1's setup is taken as covered by its clock buffer's delay from the input edge.
set word_time [expr {1.5 * $ckr_period + $d_shortest - $div8_delay}]
set_output_delay -clock ck_upd -max [expr {$upd_period - $word_time}] [get_ports {word[*]}]
# the word holds at least 2 ckr periods past reg4's load, so no hold budget is needed
set_output_delay -clock ck_upd -min 0.0 [get_ports {word[*]}]

set_input_delay -clock ck_upd [expr {0.3 * $upd_period}] [get_ports rst_n]

# ---- pclk ports ----
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay  -clock pclk [expr {0.3 * $apb_period}] $apb_inputs
set_output_delay -clock pclk [expr {0.3 * $apb_period}] [get_ports {prdata[*] pready locked cal_fail}]

# ---- crossings ----
# ck_upd and pclk are asynchronous. Every crossing goes through a synchroniser, so its path is
# bounded by the shorter period instead of being cut, and its hold is not checked.
set_max_delay -ignore_clock_latency -from [get_clocks ck_upd] -to [get_clocks pclk] $apb_period
set_max_delay -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks ck_upd] $apb_period
set_false_path -hold -from [get_clocks ck_upd] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ck_upd]
