# ==============================================================================
# config.mk  OpenROAD flow of the decoder
# ==============================================================================

ZANTREL_FLOW := $(realpath $(dir $(DESIGN_CONFIG))..)
ZANTREL_ROOT := $(realpath $(ZANTREL_FLOW)/..)
include $(ZANTREL_FLOW)/common.mk

export DESIGN_NAME     = decoder
export DESIGN_NICKNAME = decoder

# The netlist of synth/decoder.tcl, which the transistor benches simulate too
export VERILOG_FILES       = $(ZANTREL_ROOT)/rtl/decoder.sv
export SYNTH_NETLIST_FILES = $(ZANTREL_ROOT)/build/gen/decoder.v
export SDC_FILE            = $(ZANTREL_FLOW)/decoder/constraint.sdc

# The power ring wants a core of 100 um at least, 20 um inside the die
export DIE_AREA  = 0 0 140.64 140.28
export CORE_AREA = 20.16 20.16 120.48 120.12

# ------------------------------------------------------------------------------
# Retiming path at 1 GHz
# ------------------------------------------------------------------------------
# The outputs run to the latch drivers inside the macro, so the retiming flops
# drive them without the port buffers of the flow, which cost 0.1 ns at slow.
# buf_8 clock buffers take the insertion delay at slow from 0.36 ns (buf_4)
# to about 0.27 ns.
export BUFFER_PORTS_ARGS = -inputs
export CTS_BUF_LIST      = sg13g2_buf_8
export POST_CTS_TCL      = $(ZANTREL_FLOW)/decoder/post_cts.tcl

# The hold misses on d need about 0.1 ns at slow. A delay cell gives several
# times that at slow and then fails setup, so hold is repaired with buffers.
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
