# ----------------------------------------------------------------------------
# layout.mk : drawn blocks and their plots
# ----------------------------------------------------------------------------

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= python3
export KLAYOUT_PATH

.PHONY: layout layout-plot
layout: build/layout/cdac.gds build/layout/sw_top.gds build/layout/comparator.gds

# The kit's PCell library writes its preprocessed modules to the shared temporary
# folder as it loads, so two builds at once (signoff's fault copies) take turns.
build/layout/cdac.gds: layout/cdac.py layout/layout.mk
	mkdir -p build/layout
	flock /tmp/sg13g2_pycell.lock $(PYTHON_EXE) layout/cdac.py $@

build/layout/sw_top.gds: layout/sw_top.py layout/layout.mk
	mkdir -p build/layout
	flock /tmp/sg13g2_pycell.lock $(PYTHON_EXE) layout/sw_top.py $@

build/layout/comparator.gds: layout/comparator.py circuit/comparator.sp layout/layout.mk
	mkdir -p build/layout
	flock /tmp/sg13g2_pycell.lock $(PYTHON_EXE) layout/comparator.py $@

# python3 with matplotlib and the klayout module
layout-plot: build/layout/cdac.gds build/layout/sw_top.gds build/layout/comparator.gds
	python3 layout/plot_cdac.py build/layout/cdac.gds doc/cdac_layout.png
	python3 layout/plot_block.py build/layout/sw_top.gds sw_top doc/sw_top_layout.png
	python3 layout/plot_block.py build/layout/comparator.gds comparator doc/comparator_layout.png

# ---- Own kit rules: LU.b, wide-line space, vias inside their metals --------
# Every count must be zero.
KIT_RULES_GDS = build/layout/cdac.gds build/layout/sw_top.gds build/layout/comparator.gds

.PHONY: kit-rules
kit-rules: $(KIT_RULES_GDS)
	for gds in $^; do \
	  python3 layout/kit_rules.py $$gds > build/layout/kit_rules_$$(basename $$gds .gds).txt || exit 1; \
	  echo "== $$gds"; cat build/layout/kit_rules_$$(basename $$gds .gds).txt; \
	  grep -qx 'lu_b_violations = 0' build/layout/kit_rules_$$(basename $$gds .gds).txt || exit 1; \
	  grep -qx 'wide_space_violations = 0' build/layout/kit_rules_$$(basename $$gds .gds).txt || exit 1; \
	  grep -qx 'via_outside_violations = 0' build/layout/kit_rules_$$(basename $$gds .gds).txt || exit 1; \
	done

# ---- Input pair of the comparator: centroids of inp and inn must coincide --
# A gradient across the pair moves both halves alike only while their
# centroids coincide. 0.01 um allows for the grid.
.PHONY: pair-centroid
pair-centroid: build/layout/comparator.gds
	PAIR_GDS=$< python3 -m meas.pair_centroid > build/layout/pair_centroid.txt
	cat build/layout/pair_centroid.txt
	awk '$$1 == "centroid_um" { found = 1; if ($$3 > 0.01) exit 1 } END { if (!found) exit 1 }' build/layout/pair_centroid.txt
