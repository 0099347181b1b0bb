# ----------------------------------------------------------------------------
# Makefile            Build, test and sign-off of wrasse-tdc
# ----------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/wrasse_tdc.toml
PYTHON         ?= python3

.PHONY: all check test review-cases demo signoff clean

all: rtl

include $(wildcard mk/*.mk)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

check: test review-cases signoff

signoff: all
	signoff run $(SIGNOFF_CONFIG)

# one conversion sequence at typical, codes printed
demo: all
	signoff sim $(SIGNOFF_CONFIG) function --corner tt

clean:
	rm -rf build
