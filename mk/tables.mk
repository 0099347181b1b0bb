# ----------------------------------------------------------------------------
# tables.mk           Device and inverter sizing tables
# ----------------------------------------------------------------------------

PYTHON          ?= python3
TABLES_BUILD    := build/tables

.PHONY: tables

tables:
	$(PYTHON) model/tables.py --jobs 2 --out $(TABLES_BUILD)
