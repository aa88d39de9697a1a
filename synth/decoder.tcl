# ==============================================================================
# decoder.tcl  Yosys synthesis of the decoder to sg13g2_stdcell
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  build/gen/decoder.json
file mkdir build/gen

read_slang rtl/decoder.sv
hierarchy -check -top decoder
synth -top decoder -flatten

# Flops and gates
# The slower and scan flops are kept out, so every register maps to the
# fastest plain flop with reset.
dfflibmap -liberty $liberty -dont_use *sdf* -dont_use *dfrbp_* -dont_use *dfrbpq_2 -dont_use *dllr* -dont_use *dlh*
abc -liberty $liberty -dont_use *dly*
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
write_json $output
