# gm/ID tables of the 3.3 V devices
.PHONY: gmid
gmid:
	python3 tools/gmid.py
