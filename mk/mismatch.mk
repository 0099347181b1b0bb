# ----------------------------------------------------------------------------
# mismatch.mk         Mismatch block bench over 20 seeds (outside CI)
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
	@{ echo 'include = "signoff/wrasse_tdc.limits.toml"'; \
	   sed -n '/^\[library\]/,/^$$/p; /^\[spice\]/,/^$$/p' $(SIGNOFF_CONFIG); \
	   echo '[[bench]]'; echo 'name    = "mismatch"'; echo 'deck    = "benches/mismatch.sp"'; \
	   echo 'post    = "python3 benches/mismatch.py"'; echo 'minutes = 10'; echo; \
	   echo '[[spec]]'; echo 'name    = "mismatch_shrink"'; echo 'figure  = "mismatch.shrink_sigma_pct"'; \
	   echo 'max     = 20'; echo 'unit    = "%"'; echo 'samples = $(MISMATCH_SAMPLES)'; \
	   echo 'about   = "sigma of the 32 stage shrinks over their mean, every seed"'; echo; \
	   echo '[[spec]]'; echo 'name    = "mismatch_zero_code"'; echo 'figure  = "mismatch.zero_code"'; \
	   echo 'min     = 3'; echo 'unit    = ""'; echo 'samples = $(MISMATCH_SAMPLES)'; \
	   echo 'about   = "code of a zero input, every seed"'; } > $(MISMATCH_CONFIG)
	signoff validate $(MISMATCH_CONFIG)

# Seeds 1 to MISMATCH_SAMPLES at each corner on two cores. A corner whose
# rows are missed still leaves its runs, so every corner is run and the
# summary covers them all before the status is returned.
mismatch: mismatch-config
	@status=0; \
	for corner in $(MISMATCH_CORNERS); do \
	  signoff sim -j 2 $(MISMATCH_CONFIG) mismatch --corner $$corner \
	    --samples $(MISMATCH_SAMPLES) --out $(MISMATCH_OUT)_$$corner || status=1; \
	done; \
	$(PYTHON) benches/mismatch.py --summary $(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH_OUT)_$(corner)/spec/mismatch) || status=1; \
	exit $$status
