# ------------------------------------------------------------------------------------------------
# report.tcl  Slack, antennas and power of the routed logic
# ------------------------------------------------------------------------------------------------
# Environment: FLOW_ODB, FLOW_SPEF, FLOW_SDC, FLOW_ACTIVITY (set_power_activity lines), FLOW_VCD,
# and the ORFS platform's SLOW_, FAST_ and TYP_LIB_FILES.

# ---- corners ----
define_corners slow fast typ
foreach corner {slow fast typ} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}

read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast typ} {
    read_spef -corner $corner $::env(FLOW_SPEF)
}

# ---- slack (seconds from the timer) ----
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts "flow: setup_slack_ns $corner [format %.4f [expr {1e9 * [sta::worst_slack_scene $scene max]}]]"
    puts "flow: hold_slack_ns $corner [format %.4f [expr {1e9 * [sta::worst_slack_scene $scene min]}]]"
}
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 3
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---- antennas ----
puts "flow: antenna_nets [check_antennas]"

# ---- power at typical with the lock run's activity ----
# The ports come from the VCD itself; registers by their RTL names, which the netlist keeps.
read_vcd -scope picoskew_ctrl $::env(FLOW_VCD)
source $::env(FLOW_ACTIVITY)
report_activity_annotation
report_power -scene typ -digits 4
lassign [sta::design_power [sta::find_scene typ]] internal switching leakage total
puts "flow: power_w typ [format %.6e $total]"
