# ==============================================================================
# Makefile  --  presample-clock benches, tests and plots
# ==============================================================================
CONFIG  := signoff/presample_clock.toml
TYPICAL := tt_027C_1v80
SIM     := signoff sim $(CONFIG)
RUNS    = build/signoff/presample_clock.sim.$(1)/spec/$(1)
PLOTS   := doc/plots

.PHONY: test loop loop-320 ring clock-out detector logic signoff plots behavioural

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test:
	python3 -m pytest -q tests

# ------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------
loop:
	$(SIM) loop --corner $(TYPICAL)
	python3 scripts/plots.py lock $(call RUNS,loop)/$(TYPICAL)/loop_cycles.csv $(PLOTS)/lock_transient.png \
	    --title "Closed loop, 640 MHz, $(TYPICAL), schematic"

loop-320:
	$(SIM) loop_320 --corner $(TYPICAL)
	python3 scripts/plots.py lock $(call RUNS,loop_320)/$(TYPICAL)/loop_cycles.csv $(PLOTS)/lock_transient_320.png \
	    --title "Closed loop, 320 MHz, $(TYPICAL), schematic"

ring:
	$(SIM) ring --corner $(TYPICAL)
	python3 scripts/plots.py tuning $(call RUNS,ring)/$(TYPICAL)/ring_tuning.csv $(PLOTS)/tuning_curves.png \
	    --title "Ring tuning, $(TYPICAL), schematic"

clock-out:
	$(SIM) clock_out --corner $(TYPICAL)

detector:
	$(SIM) detector --corner $(TYPICAL)

.PHONY: model
model:
	$(SIM) model --corner $(TYPICAL)

logic:
	$(SIM) logic --corner $(TYPICAL)

.PHONY: noise
noise:
	$(SIM) noise_budget --corner $(TYPICAL)
	cp $(call RUNS,noise_budget)/$(TYPICAL)/phase_noise.png $(PLOTS)/phase_noise.png

# ------------------------------------------------------------------------------
# Whole sign-off
# ------------------------------------------------------------------------------
signoff:
	signoff run $(CONFIG)

include benches/behavioural/behavioural.mk
