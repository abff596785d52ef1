# ==============================================================================
# behavioural.mk  --  behavioural loop run, outside sign-off
# ==============================================================================
BEHAVIOURAL_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BEHAVIOURAL_BUILD  := build/behavioural
BEHAVIOURAL_LOG    := $(BEHAVIOURAL_BUILD)/mdll_behavioural.log

.PHONY: behavioural
behavioural:
	mkdir -p $(BEHAVIOURAL_BUILD)
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $(BEHAVIOURAL_BUILD)/.spiceinit
	cd $(BEHAVIOURAL_BUILD) && ngspice -b $(BEHAVIOURAL_SOURCE)/mdll_behavioural.sp > mdll_behavioural.log 2>&1
	@if grep -E '^(Error|ERROR)|no such vector|aborted' $(BEHAVIOURAL_LOG); then \
	    echo "behavioural: ngspice reported errors, see $(BEHAVIOURAL_LOG)"; exit 1; fi
	@sed -n '/^---- figures/,$$p' $(BEHAVIOURAL_LOG) | grep -v -e '^---- figures' -e '^Note:' -e '^$$'
