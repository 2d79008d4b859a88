# Core cell layouts and their drawn checks

.PHONY: layout extracted

LAYOUT_CELLS := gain_array cmfb_sc ota_fc

# Draw the cells from the kit's PCells; needs gdstk and klayout in $(PYTHON)
layout:
	KLAYOUT_PATH=$${KLAYOUT_PATH:-$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout} $(PYTHON) layout/draw.py

# Magic's extraction of each cell, its parallel fingers merged for the slice benches
extracted: layout
	@for cell in $(LAYOUT_CELLS); do \
		$(SIGNOFF) extract layout/extract.toml $$cell || exit $$?; \
		$(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit $$?; \
	done

# Every configuration reads the GDS and the merged extractions
signoff: extracted
