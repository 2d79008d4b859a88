# venta-readout build and checks

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff demo clean

all: rtl gmid

include $(wildcard mk/*.mk)

# measurement package tests
test:
	$(PYTHON) -m pytest -v tests
	bash tests/logic/faults.sh

# every configuration, whole
signoff: rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done

check: all test signoff

# ramp at typical, codes printed and plotted against light
demo: rtl
	$(SIGNOFF) sim signoff/readout.toml ramp --corner tt
	$(PYTHON) -m meas.demo build/signoff/readout.sim.ramp/spec/ramp/tt doc/ramp_tt.png

clean:
	rm -rf build spec
