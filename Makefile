# ----------------------------------------------------------------------------
# Makefile            Build, test and sign-off of wrasse-tdc
# ----------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/wrasse_tdc.toml
RING_CONFIG    := signoff/ps_ring.toml
PYTHON         ?= python3

# Every whole-channel run holds about 2 GB, mostly the PDK's models, so
# fewer jobs may be given where other runs share the machine's memory.
CHANNEL_JOBS   ?= 6
RING_JOBS      ?= 2

.PHONY: all check test review-cases demo power signoff signoff-channel signoff-ring clean

all: rtl

include $(wildcard mk/*.mk)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all rtl-smoke layout-rules
	$(PYTHON) -m pytest -q tests

check: test signoff

# The channel and the drawn ring are signed off side by side: the ring's
# four runs take two cores while the channel's benches take six.
signoff: all
	$(MAKE) -j2 -Oline --no-print-directory signoff-channel signoff-ring

signoff-channel: all
	signoff run -j $(CHANNEL_JOBS) $(SIGNOFF_CONFIG)

signoff-ring: all
	signoff run -j $(RING_JOBS) $(RING_CONFIG)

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

# one short conversion sequence at typical, each conversion printed as a
# user reads it
DEMO_CONFIG := build/demo/demo.toml
DEMO_RUN    := build/demo/run
DEMO_SHOW   := python3 benches/codes.py show --inputs 17.4 --starts 155

demo: all
	$(call bench_config,$(DEMO_CONFIG),demo,benches/demo.sp,$(DEMO_SHOW),30)
	signoff sim $(DEMO_CONFIG) demo --corner tt --out $(DEMO_RUN)
	@$(DEMO_SHOW) --log $(DEMO_RUN)/spec/demo/tt/run.log | grep '^#' | cut -c3-

# Core power at typical. The power row also needs the routed sequencer's
# report, which does not exist yet, so the run stays out of CI until then.
POWER_CONFIG := build/power/power.toml

power: all
	$(call bench_config,$(POWER_CONFIG),power,benches/power.sp,,60)
	signoff sim $(POWER_CONFIG) power --corner tt

# The fault cases of the design review are three whole-channel runs at
# typical and at the slow hot corner, one to two hours of one core each, too
# long for the CI budget next to the signed-off benches. Every case is
# printed as met or missed.
REVIEW_CONFIG  := build/review/cases.toml
REVIEW_CORNERS ?= tt,ss_hot
REVIEW_EXPECT  := flagged:F:150 good:F:240 good:F:470 good:F:520 good:F:560 good:F:620 good:W:830 \
                  flagged:W:890 good:W:1140
SLOT_EXPECT    := good:W:200 good:W:450 flagged:W:500 good:W:750
STOP_EXPECT    := good:W:250 good:W:300 good:W:350 flagged:F:710 good:F:770

review-cases: all
	@mkdir -p $(dir $(REVIEW_CONFIG))
	@{ $(CONFIG_HEAD); \
	   echo '[[bench]]'; echo 'name = "cases"'; echo 'deck = "benches/cases.sp"'; \
	   echo 'post = "python3 benches/cases.py $(REVIEW_EXPECT)"'; echo 'minutes = 240'; echo; \
	   echo '[[bench]]'; echo 'name = "cases_slot"'; echo 'deck = "benches/cases_slot.sp"'; \
	   echo 'post = "python3 benches/cases.py $(SLOT_EXPECT)"'; echo 'minutes = 240'; echo; \
	   echo '[[bench]]'; echo 'name = "cases_stop"'; echo 'deck = "benches/cases_stop.sp"'; \
	   echo 'post = "python3 benches/cases.py --k-spread 2 $(STOP_EXPECT)"'; echo 'minutes = 240'; \
	 } > $(REVIEW_CONFIG)
	signoff sim -j 6 $(REVIEW_CONFIG) cases cases_slot cases_stop --corner $(REVIEW_CORNERS)
