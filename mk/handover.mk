# ----------------------------------------------------------------------------
# handover.mk         Hand-over benches and the mode W stop sweep (outside CI)
# ----------------------------------------------------------------------------

HANDOVER_BUILD   := build/handover
HANDOVER_CONFIG  := $(HANDOVER_BUILD)/handover.toml
HANDOVER_CORNERS ?= tt,ss_hot,ff_cold
APERTURE_CORNERS ?= tt,ss_hot
SWEEP_CORNERS    ?= tt,ss_hot
HANDOVER_OUT     ?= $(HANDOVER_BUILD)/runs

# starts of the stop-sweep deck, repeated for its post script
SWEEP_STARTS := 200 265 330 395 460 525 590 655 720 785 850 915 980 1045
SWEEP_INPUTS := 0 1 2 3 4 5 6 7 8 9 10 11 12 13

.PHONY: handover-config handover aperture stop-sweep

# One configuration for the three benches, with the channel's locked limits,
# library and options. Only the sweep has rows: its codes must rise at every
# step, each step within 4 LSB of the mean, over at least one coarse period
# in steps of at most a tenth of it, and the boundary step within 1 LSB of
# the others.
handover-config:
	@mkdir -p $(HANDOVER_BUILD)
	@{ $(CONFIG_HEAD); \
	   echo '[[bench]]'; echo 'name    = "handover"'; echo 'deck    = "benches/handover.sp"'; \
	   echo 'post    = "python3 benches/handover.py"'; echo 'minutes = 10'; echo; \
	   echo '[[bench]]'; echo 'name    = "aperture"'; echo 'deck    = "benches/handover_aperture.sp"'; \
	   echo 'minutes = 30'; echo; \
	   echo '[[bench]]'; echo 'name    = "stop_sweep"'; echo 'deck    = "benches/stop_sweep.sp"'; \
	   echo 'post    = "python3 benches/codes.py sweep --inputs $(SWEEP_INPUTS) --starts $(SWEEP_STARTS)"'; \
	   echo 'minutes = 120'; echo; \
	   echo '[[spec]]'; echo 'name   = "sweep_rises"'; echo 'figure = "stop_sweep.step_min_lsb"'; \
	   echo 'min    = 1'; echo 'unit   = "LSB"'; echo 'about  = "least code step of the stop sweep"'; echo; \
	   echo '[[spec]]'; echo 'name   = "sweep_steps"'; echo 'figure = "stop_sweep.step_worst_lsb"'; \
	   echo 'max    = 4'; echo 'unit   = "LSB"'; echo 'about  = "worst code step against the mean step"'; echo; \
	   echo '[[spec]]'; echo 'name   = "sweep_span"'; echo 'figure = "stop_sweep.span_periods"'; \
	   echo 'min    = 1'; echo 'unit   = ""'; echo 'about  = "code span of the sweep over K"'; echo; \
	   echo '[[spec]]'; echo 'name   = "sweep_step_size"'; echo 'figure = "stop_sweep.step_periods"'; \
	   echo 'max    = 0.1'; echo 'unit   = ""'; echo 'about  = "mean code step over K"'; echo; \
	   echo '[[spec]]'; echo 'name   = "sweep_boundary"'; echo 'figure = "stop_sweep.boundary_error_lsb"'; \
	   echo 'min    = -1'; echo 'max    = 1'; echo 'unit   = "LSB"'; \
	   echo 'about  = "boundary step less the mean of the other steps, K less the period in fine codes"'; \
	 } > $(HANDOVER_CONFIG)
	signoff validate $(HANDOVER_CONFIG)

# coarse period, stop margins and calibration residues, about a minute a corner
handover: all handover-config
	signoff sim -j 2 $(HANDOVER_CONFIG) handover --corner $(HANDOVER_CORNERS) --out $(HANDOVER_OUT)/handover

# DFF1's unresolved window at DFF2's clock, by bisection
aperture: all handover-config
	signoff sim -j 2 $(HANDOVER_CONFIG) aperture --corner $(APERTURE_CORNERS) --out $(HANDOVER_OUT)/aperture

# Fourteen whole-channel conversions after calibration, about half an hour
# of one core at each corner.
stop-sweep: all handover-config
	signoff sim -j 2 $(HANDOVER_CONFIG) stop_sweep --corner $(SWEEP_CORNERS) --out $(HANDOVER_OUT)/stop_sweep
