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

.PHONY: pump
pump:
	$(SIM) pump --corner $(TYPICAL)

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
# Crossings of the specification's ranges, outside CI
# ------------------------------------------------------------------------------
CROSSINGS        := ss_n40C_1v71 ff_125C_1v71 ss_125C_1v71_rclow ff_n40C_1v89_rchigh
CROSSING_BENCHES := ring clock_out detector divider_clear pump
JOBS             ?= 4

.PHONY: crossings
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	    xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 \
	        --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	grep -H "^row\|error" build/crossings/*.log

# ------------------------------------------------------------------------------
# Whole sign-off
# ------------------------------------------------------------------------------
signoff:
	signoff run $(CONFIG)

include benches/behavioural/behavioural.mk
