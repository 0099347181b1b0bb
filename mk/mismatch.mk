# ----------------------------------------------------------------------------
# mismatch.mk         Mismatch block benches over 20 seeds (outside CI)
# ----------------------------------------------------------------------------

MISMATCH_CONFIG  := build/mismatch/mismatch.toml
MISMATCH_CORNERS ?= tt ss_hot ss_cold ff_cold
MISMATCH_SAMPLES ?= 20
MISMATCH_OUT     ?= build/mismatch/seeds

.PHONY: mismatch mismatch-config

# The configuration is written here, not kept in signoff/, because the
# bench is not yet one of the rows that CI signs off.
mismatch-config:
	@mkdir -p $(dir $(MISMATCH_CONFIG))
	@{ $(CONFIG_HEAD); \
	   echo '[[bench]]'; echo 'name    = "mismatch"'; echo 'deck    = "benches/mismatch.sp"'; \
	   echo 'post    = "python3 benches/mismatch.py"'; echo 'minutes = 10'; echo; \
	   echo '[[spec]]'; echo 'name    = "mismatch_shrink"'; echo 'figure  = "mismatch.shrink_sigma_pct"'; \
	   echo 'max     = 20'; echo 'unit    = "%"'; echo 'samples = $(MISMATCH_SAMPLES)'; \
	   echo 'about   = "sigma of the 32 stage shrinks over their mean, every seed"'; echo; \
	   echo '[[spec]]'; echo 'name    = "mismatch_zero_code"'; echo 'figure  = "mismatch.zero_code"'; \
	   echo 'min     = 3'; echo 'unit    = ""'; echo 'samples = $(MISMATCH_SAMPLES)'; \
	   echo 'about   = "code of a zero input, every seed"'; echo; \
	   echo '[[bench]]'; echo 'name    = "mismatch_dff1"'; echo 'deck    = "benches/mismatch_dff1.sp"'; \
	   echo 'post    = "python3 benches/mismatch.py --dff1"'; echo 'minutes = 10'; echo; \
	   echo '[[spec]]'; echo 'name    = "mismatch_dff1_flip"'; echo 'figure  = "mismatch_dff1.flip_ps"'; \
	   echo 'unit    = "ps"'; echo 'samples = $(MISMATCH_SAMPLES)'; echo 'stretch = true'; \
	   echo 'about   = "stop_c after tap0 at which DFF1 flips, no limit yet"'; } > $(MISMATCH_CONFIG)
	signoff validate $(MISMATCH_CONFIG)

# Seeds 1 to MISMATCH_SAMPLES at each corner on two cores. A corner whose
# rows are missed still leaves its runs, so every corner is run and the
# summary covers them all before the status is returned.
mismatch: mismatch-config
	@status=0; \
	for corner in $(MISMATCH_CORNERS); do \
	  signoff sim -j 2 $(MISMATCH_CONFIG) mismatch mismatch_dff1 --corner $$corner \
	    --samples $(MISMATCH_SAMPLES) --out $(MISMATCH_OUT)_$$corner || status=1; \
	done; \
	$(PYTHON) benches/mismatch.py --summary $(foreach corner,$(MISMATCH_CORNERS),$(foreach bench,mismatch mismatch_dff1,$(MISMATCH_OUT)_$(corner)/spec/$(bench))) || status=1; \
	exit $$status
