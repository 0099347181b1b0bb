# ----------------------------------------------------------------------------
# rtl.mk              Icarus builds of the sequencer
# ----------------------------------------------------------------------------

IVERILOG        ?= iverilog
VVP             ?= vvp
RTL_BUILD       := build/rtl
RTL_SOURCES     := rtl/tdc_clock_gate.sv rtl/tdc_sequencer.sv
RTL_FLAGS       := -g2012 -Wall

.PHONY: rtl rtl-smoke

rtl: $(RTL_BUILD)/tdc_sequencer.vvp

# d_cosim loads this file, so the wrapper is the top level
$(RTL_BUILD)/tdc_sequencer.vvp: $(RTL_SOURCES) tb/tdc_sequencer_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s tdc_sequencer_cosim -o $@ $^

$(RTL_BUILD)/sequencer_smoke.vvp: $(RTL_SOURCES) tb/sequencer_smoke.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s sequencer_smoke -o $@ $^

rtl-smoke: $(RTL_BUILD)/sequencer_smoke.vvp
	$(VVP) -n $<

# ----------------------------------------------------------------------------
# Power estimate
# ----------------------------------------------------------------------------
# Synthesised netlist at tt with the switching of a 4 MS/s mode W run, no
# clock tree and no wires. SEQ_POWER_REV names a commit to estimate instead
# of the working tree.

.PHONY: seq-power

seq-power:
	flow/sequencer_power.sh $(SEQ_POWER_REV)
