# ==============================================================================
# sequencer.tcl  Yosys synthesis of the sequencer to sg13g2_stdcell
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  build/gen/sequencer
file mkdir build/gen

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# Flops and gates
dfflibmap -liberty $liberty -dont_use *sdf* -dont_use *dfrbp_* -dont_use *dfrbpq_2 -dont_use *dllr* -dont_use *dlh*
abc -liberty $liberty -dont_use *dly*

# Netlist for OpenROAD
# Inner wires lose their names and are split to bits, so that the Verilog
# holds no assign between aliases.
yosys rename -hide w:* x:* %d
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# park15 to park18, spare_cal, half and pre_en come from one register after
# synthesis, and the ports that share its net are given buffers.
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -mapped
stat -liberty $liberty

write_json $output.json
write_verilog -noattr -nohex -nodec $output.v
