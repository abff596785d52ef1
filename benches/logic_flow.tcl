# ==============================================================================
# logic_flow.tcl  --  one corner of the routed mdll_ctrl in OpenROAD
# ==============================================================================

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------
read_liberty $::env(LOGIC_FLOW_LIB)
read_db $::env(LOGIC_FLOW_ODB)
read_sdc $::env(LOGIC_FLOW_SDC)

define_process_corner -ext_model_index 0 $::env(LOGIC_FLOW_ROLE)
extract_parasitics -ext_model_file $::env(LOGIC_FLOW_RCX)
set_propagated_clock [all_clocks]

# The derates are set again after the SDC, so that the check does not rest on
# the file under test.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Slow and fast corners
# ------------------------------------------------------------------------------
if {$::env(LOGIC_FLOW_ROLE) ne "typical"} {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_check_types -violators
    report_checks -path_delay max -group_path_count 5 -format end
    report_checks -path_delay min -group_path_count 5 -format end
    report_checks -path_delay max -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -fields {slew cap fanout} -digits 3
    check_setup -verbose
    exit
}

# ------------------------------------------------------------------------------
# Typical corner
# ------------------------------------------------------------------------------
# Power is taken in lock, where div runs at the reference's 80 MHz in place of
# the SDC's bound for the band search.
create_clock -name div -period 12.5 [get_ports div]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1
report_power -digits 4

report_design_area
report_cell_usage
lassign [ord::get_die_area] x0 y0 x1 y1
puts [format "die %.3f x %.3f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]

check_antennas
puts "design_is_routed [design_is_routed -verbose]"
exit
