# ROTAC control logic timing on the routed layout

# Load the routed design at both library corners
read_db $::env(ROUTED_ODB)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]

# Extract the routed parasitics
source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# Check that every path is constrained
check_setup -verbose

# Report the worst slack of each check at each corner
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set slack [sta::worst_slack -$delay -corner $corner]
        puts [format "worst_slack %s %s %.4f" $corner $check $slack]
    }
}
puts "timing done"
