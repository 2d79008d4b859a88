# Crossing runs of the block benches, outside CI

.PHONY: crossings

crossings: rtl
	python3 tools/crossings.py
