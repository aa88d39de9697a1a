# ==============================================================================
# logic.mk  Icarus benches of the decoder and sequencer
# ==============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp

LOGIC_RTL := rtl/decoder.sv rtl/sequencer.sv
LOGIC_LOG := build/logic

.PHONY: logic-bench logic-reset logic-check

build/gen/logic_bench.vvp: $(LOGIC_RTL) tb/logic_bench.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s logic_bench -o $@ $^

build/gen/logic_reset.vvp: $(LOGIC_RTL) tb/logic_reset.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s logic_reset -o $@ $^

# ------------------------------------------------------------------------------
# Sign-off command benches
# ------------------------------------------------------------------------------

# Each prints its CPU time as cpu_s for the run-time table.
logic-bench: build/gen/logic_bench.vvp
	bash -c 'TIMEFORMAT="cpu_s = %3U"; time $(VVP) -n $<' 2>&1

logic-reset: build/gen/logic_reset.vvp
	bash -c 'TIMEFORMAT="cpu_s = %3U"; time $(VVP) -n $<' 2>&1

# ------------------------------------------------------------------------------
# Both benches for make test, which fails on any nonzero figure
# ------------------------------------------------------------------------------

logic-check: build/gen/logic_bench.vvp build/gen/logic_reset.vvp
	mkdir -p $(LOGIC_LOG)
	$(VVP) -n build/gen/logic_bench.vvp > $(LOGIC_LOG)/logic_bench.log; \
	    status=$$?; cat $(LOGIC_LOG)/logic_bench.log; exit $$status
	grep -qx 'failures = 0' $(LOGIC_LOG)/logic_bench.log
	$(VVP) -n build/gen/logic_reset.vvp > $(LOGIC_LOG)/logic_reset.log; \
	    status=$$?; cat $(LOGIC_LOG)/logic_reset.log; exit $$status
	grep -qx 'unknown_outputs = 0' $(LOGIC_LOG)/logic_reset.log
