# venta-readout build and checks

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff demo clean

all: rtl gmid

include $(wildcard mk/*.mk)

# measurement package tests, and the drawn cells' latch-up spacing
test: layout
	$(PYTHON) -m pytest -v tests
	bash tests/logic/faults.sh

# every configuration, whole, side by side; each log is printed when its run ends
signoff: rtl
	@mkdir -p build/logs; runs=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config, log in build/logs/signoff_$$name.log"; \
		$(SIGNOFF) run $$config > build/logs/signoff_$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	status=0; \
	for run in $$runs; do \
		result=0; wait $${run%%:*} || result=$$?; \
		[ $$result -eq 0 ] || status=$$result; \
		echo "== signoff run signoff/$${run#*:}.toml exited $$result"; \
		cat build/logs/signoff_$${run#*:}.log; \
	done; \
	exit $$status

check: all test signoff

# ramp at typical, codes printed and plotted against light
demo: rtl
	$(SIGNOFF) sim signoff/readout.toml ramp --corner tt
	$(PYTHON) -m meas.demo build/signoff/readout.sim.ramp/spec/ramp/tt doc/ramp_tt.png

clean:
	rm -rf build spec
