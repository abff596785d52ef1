# ==============================================================================
# Makefile  --  presample-clock benches, tests and plots
# ==============================================================================
CONFIG  := signoff/presample_clock.toml
TYPICAL := tt_027C_1v80
SIM     := signoff sim $(CONFIG)
RUNS    = build/signoff/presample_clock.sim.$(1)/spec/$(1)
PLOTS   := doc/plots
GDS     := build/gds/detector.gds

.PHONY: test loop loop-320 ring clock-out detector logic signoff plots behavioural layout layout-plot

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test:
	python3 -m pytest -q tests

# ------------------------------------------------------------------------------
# Detector layout
# ------------------------------------------------------------------------------
layout: $(GDS)

$(GDS): layout/detector.py cells/detector.spice
	python3 layout/detector.py $@

layout-plot: $(GDS)
	python3 layout/plot.py $(GDS) $(PLOTS)/detector_layout.png

# ------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------
loop: $(GDS)
	$(SIM) loop --corner $(TYPICAL)
	python3 scripts/plots.py lock $(call RUNS,loop)/$(TYPICAL)/loop_cycles.csv $(PLOTS)/lock_transient.png \
	    --title "Closed loop, 640 MHz, $(TYPICAL), detector extracted"

# Every corner chooses its own trim code, one ngspice process each.
LOOP_CORNERS := tt_027C_1v80 ss_125C_1v71 ff_n40C_1v89
LOOP_320     := build/loop_320

loop-320: $(GDS)
	mkdir -p $(LOOP_320)
	for corner in $(LOOP_CORNERS); do echo $$corner; done | \
	    xargs -P 3 -n 1 sh -c '$(SIM) loop_320 --corner $$0 --out $(LOOP_320)/$$0 > $(LOOP_320)/$$0.log 2>&1; code=$$?; echo "$$0 exit $$code"; exit $$code'
	grep -H "bench error" $(LOOP_320)/*.log; \
	grep -H "^trim_code\|^step_agreement_pct\|^lock_error_ps\|^spur_dbc\|^skipped_cycles\|^step_edges" \
	    $(LOOP_320)/*/spec/loop_320/*/command.log
	python3 scripts/plots.py lock $(LOOP_320)/$(TYPICAL)/spec/loop_320/$(TYPICAL)/loop_cycles.csv \
	    $(PLOTS)/lock_transient_320.png --title "Closed loop, 320 MHz, $(TYPICAL), detector extracted"

.PHONY: loop-missing
loop-missing: $(GDS)
	$(SIM) loop_missing --corner $(TYPICAL)

ring: $(GDS)
	$(SIM) ring --corner $(TYPICAL)
	python3 scripts/plots.py tuning $(call RUNS,ring)/$(TYPICAL)/ring_tuning.csv $(PLOTS)/tuning_curves.png \
	    --title "Ring tuning, $(TYPICAL), schematic"

clock-out: $(GDS)
	$(SIM) clock_out --corner $(TYPICAL)

# The injection window against early references and across its sampling point,
# at every corner; each run takes about 10 minutes of one core.
CORNERS := tt_027C_1v80 ss_125C_1v71 ff_n40C_1v89

.PHONY: window window-320
window: $(GDS)
	for corner in $(CORNERS); do $(SIM) window --corner $$corner || exit 1; done

window-320: $(GDS)
	for corner in $(CORNERS); do $(SIM) window_320 --corner $$corner || exit 1; done

detector: $(GDS)
	$(SIM) detector --corner $(TYPICAL)

.PHONY: pfd detector-range
pfd: $(GDS)
	signoff sim signoff/detector.toml pfd --corner $(TYPICAL)

detector-range: $(GDS)
	$(SIM) detector_range --corner $(TYPICAL)

.PHONY: pump
pump:
	$(SIM) pump --corner $(TYPICAL)

.PHONY: model
model: $(GDS)
	$(SIM) model --corner $(TYPICAL)

logic:
	$(SIM) logic --corner $(TYPICAL)

# The logic bench's typical parameters, from the model bench's run with a
# header that names the run, the commit, the netlists and a digest of the
# sources. The header is made before the run, and the stamp checks that the
# sources still match it afterwards.
LOGIC_PARAMS      := tests/cases/model_params_tt.svh
LOGIC_PARAMS_FROM := $(call RUNS,model)/$(TYPICAL)/model_params.svh
LOGIC_PARAMS_HEAD := build/logic_params_header.txt

# A missed row of the model bench still leaves a sound parameter file, so its
# exit status is ignored. The old file is removed first to avoid copying it.
.PHONY: logic-params
logic-params: $(GDS)
	rm -f $(LOGIC_PARAMS_FROM) $(LOGIC_PARAMS_HEAD)
	mkdir -p build
	python3 scripts/params_digest.py header "$(SIM) model --corner $(TYPICAL)" > $(LOGIC_PARAMS_HEAD)
	-$(SIM) model --corner $(TYPICAL)
	python3 scripts/params_digest.py stamp $(LOGIC_PARAMS_HEAD) $(LOGIC_PARAMS_FROM) $(LOGIC_PARAMS).new
	mv $(LOGIC_PARAMS).new $(LOGIC_PARAMS)

.PHONY: noise
noise: $(GDS)
	$(SIM) noise_budget --corner $(TYPICAL)
	cp $(call RUNS,noise_budget)/$(TYPICAL)/phase_noise.png $(PLOTS)/phase_noise.png

# ------------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ------------------------------------------------------------------------------
CROSSINGS        := ss_n40C_1v71 ff_125C_1v71 ss_125C_1v71_rclow ff_n40C_1v89_rchigh
CROSSING_BENCHES := ring clock_out detector divider_clear pump
JOBS             ?= 4

.PHONY: crossings
crossings: $(GDS)
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	    xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 \
	        --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	grep -H "^row\|error" build/crossings/*.log

# The loop gain bench at every crossing of supply and temperature with tt, ss
# and ff; CI runs only the two crossings that bound the loop gain.
BANDWIDTH_RUNS := build/bandwidth_crossings

.PHONY: bandwidth-crossings
bandwidth-crossings: $(GDS)
	mkdir -p $(BANDWIDTH_RUNS)
	for corner in $(LOOP_CORNERS); do for temp in -40 125; do for vdd in 1.71 1.89; do \
	    echo $$corner $$temp $$vdd; done; done; done | \
	    xargs -P $(JOBS) -n 3 sh -c '$(SIM) loop_gain --corner $$0 --at temp=$$1 --at vdd=$$2 --samples 0 \
	        --out $(BANDWIDTH_RUNS)/$$0_$$1_$$2 > $(BANDWIDTH_RUNS)/$$0_$$1_$$2.log 2>&1; echo "$$0 $$1 $$2 exit $$?"'
	status=0; for log in $(BANDWIDTH_RUNS)/*/spec/loop_gain/*/command.log; do \
	    grep -H "^band_\|^vctl_\|^gain_\|^alpha_\|^ref_per_bw_" $$log; \
	    grep -q "^ref_per_bw_320 = " $$log && grep -q "^ref_per_bw_640 = " $$log || { echo "$$log: no bandwidth"; status=1; }; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Logic through the OpenROAD flow
# ------------------------------------------------------------------------------
.PHONY: flow
flow:
	flow/run.sh build/flow

# ------------------------------------------------------------------------------
# Whole sign-off
# ------------------------------------------------------------------------------
signoff: $(GDS)
	signoff run $(CONFIG)

include benches/behavioural/behavioural.mk
