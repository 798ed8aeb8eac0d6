# =============================================================================
# sta.tcl            Routed controller timing at one Liberty corner
# =============================================================================

foreach name {DEMKEY_LIBERTY DEMKEY_NETLIST DEMKEY_SPEF DEMKEY_SDC} {
    if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
        puts "sta: error: $name is not set or not readable"
        exit 1
    }
}

read_liberty $::env(DEMKEY_LIBERTY)
read_verilog $::env(DEMKEY_NETLIST)
link_design demkey_controller
read_spef $::env(DEMKEY_SPEF)

set ::clock_tree_built 1
read_sdc $::env(DEMKEY_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation

# Paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
