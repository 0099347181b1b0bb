# ----------------------------------------------------------------------------
# Makefile            Build, test and sign-off of wrasse-tdc
# ----------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/wrasse_tdc.toml
RING_CONFIG    := signoff/ps_ring.toml
PYTHON         ?= python3

.PHONY: all check test review-cases demo signoff signoff-channel signoff-ring clean

all: rtl

include $(wildcard mk/*.mk)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all rtl-smoke
	$(PYTHON) -m pytest -q tests

check: test signoff

# The channel and the drawn ring are signed off side by side: the ring's
# four runs take two cores while the channel's benches take six.
signoff: all
	$(MAKE) -j2 -Oline --no-print-directory signoff-channel signoff-ring

signoff-channel: all
	signoff run -j 6 $(SIGNOFF_CONFIG)

signoff-ring: all
	signoff run -j 2 $(RING_CONFIG)

# one conversion sequence at typical, codes printed
demo: all
	signoff sim $(SIGNOFF_CONFIG) function --corner tt

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Review cases (outside CI)
# ----------------------------------------------------------------------------
# The cases bench is one whole-channel run of about 1.1 us at typical, too
# long for the CI budget next to the signed-off benches. Its configuration
# is written here so that signoff/ holds only what CI runs whole.
REVIEW_CONFIG := build/review/cases.toml
REVIEW_EXPECT := flagged:F:150:240 good:F:240:300 good:F:470:530 good:W:720:780 flagged:W:780:1080 good:W:1080:1150

review-cases: all
	@mkdir -p $(dir $(REVIEW_CONFIG))
	@{ echo 'include = "signoff/wrasse_tdc.limits.toml"'; \
	   sed -n '/^\[library\]/,/^$$/p; /^\[spice\]/,/^$$/p' $(SIGNOFF_CONFIG); \
	   echo '[[bench]]'; echo 'name = "cases"'; echo 'deck = "benches/cases.sp"'; \
	   echo 'post = "python3 benches/cases.py $(REVIEW_EXPECT)"'; echo 'minutes = 90'; } > $(REVIEW_CONFIG)
	signoff sim $(REVIEW_CONFIG) cases --corner tt
