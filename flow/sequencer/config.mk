# ==============================================================================
# config.mk  OpenROAD flow of the sequencer
# ==============================================================================

ZANTREL_FLOW := $(realpath $(dir $(DESIGN_CONFIG))..)
ZANTREL_ROOT := $(realpath $(ZANTREL_FLOW)/..)
include $(ZANTREL_FLOW)/common.mk

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer

# The netlist of synth/sequencer.tcl, which the top-level bench simulates too
export VERILOG_FILES       = $(ZANTREL_ROOT)/rtl/sequencer.sv
export SYNTH_NETLIST_FILES = $(ZANTREL_ROOT)/build/gen/sequencer.v
export SDC_FILE            = $(ZANTREL_FLOW)/sequencer/constraint.sdc

export DIE_AREA  = 0 0 240.48 240.24
export CORE_AREA = 20.16 20.16 220.32 220.08
