# ==============================================================================
# decoder.tcl  Yosys synthesis of the decoder to sg13g2_stdcell
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  build/gen/decoder
file mkdir build/gen

read_liberty -lib $liberty
read_slang rtl/decoder.sv
hierarchy -check -top decoder
synth -top decoder -flatten

# Flops and gates
# Every register maps to sg13g2_dfrbp_1 (synth/decoder_flops.v). After the
# gates are mapped, each complement register has the same inputs as its true
# register and is merged with it, so u and ub leave the Q and Q_N outputs of
# one flop with no gate after it.
techmap -map synth/decoder_flops.v
techmap
opt_expr -full
abc -liberty $liberty -dont_use *dly*
opt_merge -share_all

# Netlist for OpenROAD
# Inner wires lose their names and are split to bits, so that the Verilog
# holds no assign between aliases.
yosys rename -hide w:* x:* %d
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -mapped
stat -liberty $liberty

# The JSON feeds the SPICE netlist and the Verilog feeds the OpenROAD flow
write_json $output.json
write_verilog -noattr -nohex -nodec $output.v
