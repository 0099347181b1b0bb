# ----------------------------------------------------------------------------
# layout.mk           GDS of the drawn PS ring
# ----------------------------------------------------------------------------

LAYOUT_BUILD    := build/gds
LAYOUT_CELLS    := ps_stage ps_entry ps_ring
LAYOUT_GDS      := $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: layout

all: layout

layout: $(LAYOUT_GDS)

# one run of the script writes all three files, with the device sizes read
# from the stage schematics
$(LAYOUT_GDS) &: layout/ps_ring.py spice/ps_stage.spice spice/ps_entry.spice
	$(PYTHON) layout/ps_ring.py --out $(LAYOUT_BUILD)

# psd.5a and licon.15, which sky130A_mr.drc does not hold, on the ring
.PHONY: layout-rules

layout-rules: $(LAYOUT_BUILD)/ps_ring.gds
	$(PYTHON) layout/rules.py $< --report build/rules/ps_ring.lyrdb

# LVS netlists of the drawn cells
# The schematics carry wire estimates for the channel's simulations. LVS
# refuses ideal capacitors and the drawn wires replace them, so the copies
# that LVS reads hold every device and no capacitor.
LVS_BUILD       := build/lvs
LVS_NETLISTS    := $(addprefix $(LVS_BUILD)/,$(addsuffix .spice,$(LAYOUT_CELLS)))

layout: $(LVS_NETLISTS)

$(LVS_BUILD)/%.spice: spice/%.spice
	@mkdir -p $(@D)
	sed '/^[cC]/d' $< > $@

# the ring with its stage cells in one file, for the channel's configuration
layout: $(LVS_BUILD)/ps_ring_whole.spice

$(LVS_BUILD)/ps_ring_whole.spice: $(addprefix $(LVS_BUILD)/,ps_ring.spice ps_stage.spice ps_entry.spice)
	cat $^ > $@

# picture for doc/notes/layout.rst, committed, so outside 'all'
KLAYOUT         ?= klayout
.PHONY: layout-plot

layout-plot: $(LAYOUT_BUILD)/ps_ring.gds
	$(KLAYOUT) -zz -rd gds=$< -rd png=doc/ps_ring_layout.png -r layout/plot.py
