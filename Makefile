# ----------------------------------------------------------------------------
# Makefile            Build, test and sign-off of wrasse-tdc
# ----------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/wrasse_tdc.toml
RING_CONFIG    := signoff/ps_ring.toml
PYTHON         ?= python3

.PHONY: all check test review-cases demo power signoff signoff-channel signoff-ring clean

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

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------
# Each writes a configuration of one bench into build/, with the channel's
# locked limits, library and simulator options, so that signoff/ holds only
# what CI runs whole.
# the locked limits, library and simulator options of the channel
CONFIG_HEAD = echo 'include = "signoff/wrasse_tdc.limits.toml"'; \
	sed -n '/^\[library\]/,/^$$/p; /^\[spice\]/,/^$$/p' $(SIGNOFF_CONFIG)

# $(call bench_config,FILE,NAME,DECK,POST,MINUTES)
define bench_config
	@mkdir -p $(dir $(1))
	@{ $(CONFIG_HEAD); \
	   echo '[[bench]]'; echo 'name = "$(2)"'; echo 'deck = "$(3)"'; \
	   $(if $(4),echo 'post = "$(4)"';) echo 'minutes = $(5)'; } > $(1)
endef

# one short conversion sequence at typical, codes printed
DEMO_CONFIG := build/demo/demo.toml
DEMO_STARTS := F:145 W:335

demo: all
	$(call bench_config,$(DEMO_CONFIG),demo,benches/demo.sp,python3 benches/codes.py list --starts $(DEMO_STARTS),30)
	signoff sim $(DEMO_CONFIG) demo --corner tt

# Core power at typical. The power row also needs the routed sequencer's
# report, which does not exist yet, so the run stays out of CI until then.
POWER_CONFIG := build/power/power.toml

power: all
	$(call bench_config,$(POWER_CONFIG),power,benches/power.sp,,60)
	signoff sim $(POWER_CONFIG) power --corner tt

# The fault cases of the design review are one whole-channel run of about
# 1.2 us at typical, too long for the CI budget next to the signed-off
# benches.
REVIEW_CONFIG := build/review/cases.toml
REVIEW_EXPECT := flagged:F:150 good:F:240 good:F:470 good:F:520 good:F:560 good:F:620 good:W:800 \
                 flagged:W:860 good:W:1110

review-cases: all
	$(call bench_config,$(REVIEW_CONFIG),cases,benches/cases.sp,python3 benches/cases.py $(REVIEW_EXPECT),90)
	signoff sim $(REVIEW_CONFIG) cases --corner tt
