# ==============================================================================
# export.tcl  Routed decoder netlist and wire parasitics for SPICE
# ==============================================================================
# Run as: openroad -exit -no_init flow/decoder/export.tcl, with ODB, RCX_RULES,
# SLOW_LIB_FILES, VERILOG and SPEF in the environment.

foreach lib $::env(SLOW_LIB_FILES) { read_liberty $lib }
read_db $::env(ODB)

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)

# Fill cells hold no devices and stay out of the netlist
set fills {}
foreach master [[ord::get_db] getLibs] {
    foreach cell [$master getMasters] {
        if {[string match "sg13g2_fill_*" [$cell getName]]} { lappend fills [$cell getName] }
    }
}
write_verilog -remove_cells $fills $::env(VERILOG)
