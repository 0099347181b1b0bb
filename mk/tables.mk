# ----------------------------------------------------------------------------
# tables.mk           Device and inverter sizing tables
# ----------------------------------------------------------------------------

PYTHON          ?= python3
TABLES_BUILD    := build/tables

.PHONY: tables

tables:
	$(PYTHON) model/tables.py --jobs 2 --out $(TABLES_BUILD)

# bare ring stage at the four channel corners
.PHONY: stage-table
stage-table:
	cd model && $(PYTHON) stage_table.py --out ../$(TABLES_BUILD)

# the same stage at the crossings of supply, temperature and skewed process
.PHONY: stage-crossings
stage-crossings:
	cd model && $(PYTHON) stage_table.py --crossings --jobs 2 --out ../$(TABLES_BUILD)
