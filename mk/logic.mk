# ----------------------------------------------------------------------------
# logic.mk            Icarus builds of the sequencer testbench and reset test
# ----------------------------------------------------------------------------

# LOGIC_RTL points both builds at another copy of the sequencer. rtl.mk,
# which names the sources, is read after this file, so they are expanded in
# the recipe only and both tops are compiled on every call.
LOGIC_RTL       ?= $(RTL_SOURCES)
LOGIC_BUILD     := build/rtl
LOGIC_SOURCES   := tb/logic_core.sv

.PHONY: logic logic-build logic-always

logic-build: $(LOGIC_BUILD)/logic_bench.vvp $(LOGIC_BUILD)/logic_reset.vvp

logic:
	$(PYTHON) benches/logic.py

$(LOGIC_BUILD)/logic_bench.vvp $(LOGIC_BUILD)/logic_reset.vvp: $(LOGIC_BUILD)/%.vvp: tb/%.sv logic-always
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s $* -o $@ $(LOGIC_RTL) $(LOGIC_SOURCES) $<

logic-always:
