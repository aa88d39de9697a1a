# ==============================================================================
# timing.tcl  Routed logic timed at the slow and fast corners
# ==============================================================================
# Run as: openroad -exit -no_init flow/timing.tcl, with BLOCK, ODB, SDC, SPEF,
# SLOW_LIB_FILES, FAST_LIB_FILES and RCX_RULES in the environment.

# ------------------------------------------------------------------------------
# Design and Liberty
# ------------------------------------------------------------------------------

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(ODB)

# ------------------------------------------------------------------------------
# Parasitics of the routed wires
# ------------------------------------------------------------------------------
# The flow's rules have one process corner, so both Liberty corners take the
# same nominal extraction.

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef -corner slow $::env(SPEF)
read_spef -corner fast $::env(SPEF)

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------
# The derates are set again after the SDC, so that the figures hold 5% early
# and late whatever the SDC says.

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_checks -corner $corner -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
}

foreach corner {slow fast} {
    set setup [worst_slack -corner $corner -max]
    set hold  [worst_slack -corner $corner -min]
    puts [format "figure %s %s setup_slack_ns = %.4f" $::env(BLOCK) $corner $setup]
    puts [format "figure %s %s hold_slack_ns = %.4f" $::env(BLOCK) $corner $hold]
}
