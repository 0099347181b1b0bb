# ----------------------------------------------------------------------------
# crossings.mk        Block benches at the corners and crossings
# ----------------------------------------------------------------------------

PYTHON          ?= python3
CROSSINGS_BUILD := build/crossings

.PHONY: block-crossings

# Every block bench at the four channel corners and at the crossings of the
# ranges, two runs at a time. Missed budgets are listed after the tables
# and make the target fail.
block-crossings:
	cd model && $(PYTHON) block_crossings.py --jobs 2 --out ../$(CROSSINGS_BUILD)
