# ==============================================================================
# constraint.sdc  Decoder timing on the 1 GHz sample clock
# ==============================================================================
# Every delay counts from the edge at the clk pin, which also clocks the latch
# drivers through the analog clock buffer.

current_design decoder

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 1.000 [get_ports clk]

# Cycle-to-cycle jitter of the link's clock
set_clock_uncertainty -setup 0.020 [get_clocks clk]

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
# d leaves a flop of the link's logic on the same clk edge, and half the
# period is given to that flop and the short wire to the macro, as the
# benches give it. No less than the 0.10 ns clock-to-output of the same flop
# (sg13g2_dfrbpq_1) into no load at the fast corner is assumed. rst_n is
# released on a clk edge by the chip's reset synchroniser and has the same
# budget.

set data_inputs [get_ports {d[*] rst_n}]
set_input_delay -clock clk -max 0.500 $data_inputs
set_input_delay -clock clk -min 0.100 $data_inputs
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -from_pin CLK -pin Q $data_inputs

# The benches drive clk through a buf_8
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]

# ------------------------------------------------------------------------------
# Outputs to the latch drivers
# ------------------------------------------------------------------------------
# The masters capture on the next clk edge. Over the slow and fast corners,
# with the supplies apart or together and d and db from Q and Q_N of one flop,
# they need the data 228 ps before the edge at the clk pin and for 117 ps
# after it (Zantrel switching path, section 3), taken here as 0.250 ns and
# 0.125 ns.

set retimed [get_ports {u[*] ub[*] b[*] bb[*]}]
set_output_delay -clock clk -max  0.250 $retimed
set_output_delay -clock clk -min -0.125 $retimed

# One master write gate of 1.6/0.13 um and 50 um of wire, as in the master
# setup bench
set_load 0.012 $retimed
