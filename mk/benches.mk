# Generated bench inputs: light schedule, columns and breakpoints

.PHONY: bench-inputs

# Each breakpoint include records the command that made it on its second line
bench-inputs:
	python3 tools/ramp_light.py
	python3 tools/fpn_columns.py
	for include in benches/*_breaks.inc; do \
		command=$$(sed -n 's/^\* command: //p' $$include); \
		[ -n "$$command" ] || { echo "$$include records no command"; exit 1; }; \
		sh -c "$$command" || exit 1; \
	done
