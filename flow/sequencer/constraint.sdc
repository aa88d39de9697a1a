# ==============================================================================
# constraint.sdc  Sequencer timing on the 125 MHz calibration clock
# ==============================================================================

current_design sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name cal_clk -period 8.000 [get_ports cal_clk]
set_clock_uncertainty -setup 0.050 [get_clocks cal_clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The test controller launches cal_start, cal_one and cal_cell on a rising
# edge of cal_clk, and releases rst_n from its reset synchroniser, within half
# a period. No less than the 0.10 ns clock-to-output of the kit's fastest
# flop at the fast corner is assumed.

set control_inputs [get_ports {cal_start cal_one cal_cell[*] rst_n}]
set_input_delay -clock cal_clk -max 4.000 $control_inputs
set_input_delay -clock cal_clk -min 0.100 $control_inputs

# The trim pins are static fuse levels. 1 ns is kept for their wire, so that
# the pass-through to trim still fits in one period with the output budget.
set trim_pins [get_ports {trim_pins[*]}]
set_input_delay -clock cal_clk -max 1.000 $trim_pins
set_input_delay -clock cal_clk -min 0.100 $trim_pins

# cmp_clk leaves within 2 ns (output budget below). The comparator is given
# 3 ns from there to its SR output at the sequencer, which samples cmp on the
# next rising edge. It takes 1.3 ns from a 20 mV input at the slow corner.
set_input_delay -clock cal_clk -max 5.000 [get_ports cmp]
set_input_delay -clock cal_clk -min 0.100 [get_ports cmp]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The receiver takes cal_busy and scan_out on the next rising edge. Half the
# period covers the wire out and its setup, and 0.1 ns of hold is assumed.

set serial [get_ports {cal_busy scan_out}]
set_output_delay -clock cal_clk -max  4.000 $serial
set_output_delay -clock cal_clk -min -0.100 $serial
set_load 0.020 $serial

# park, the trim bits and the phase controls set up the analog side for the
# next comparison, which comes one whole period or more after the edge that
# changes them, and nothing there samples them on cal_clk. They must arrive
# within half a period. cmp_clk must arrive within 2 ns, because its delay
# comes out of the comparator's time.
set analog [get_ports {park[*] trim[*] spare_cal half pre_en az}]
set_output_delay -clock cal_clk -max 4.000 $analog
set_output_delay -clock cal_clk -min 0.000 $analog
set_output_delay -clock cal_clk -max 6.000 [get_ports cmp_clk]
set_output_delay -clock cal_clk -min 0.000 [get_ports cmp_clk]

# Gates in the array and up to 300 um of wire at 0.17 fF/um
set_load 0.050 [concat $analog [get_ports cmp_clk]]
