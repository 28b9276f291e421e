# =============================================================================
# layout.mk  drawn amplifier core and its plot
# =============================================================================

LAYOUT_DIR := build/gds
MERGED_DIR := build/merged

.PHONY: layout layout-plot

layout: $(LAYOUT_DIR)/elacas_core.gds $(MERGED_DIR)/elacas_core.spice

$(LAYOUT_DIR)/elacas_core.gds: layout/elacas_core.py cells/elacas_core.spice
	$(BOUNDED) elacas_core.py 600 python3 layout/elacas_core.py cells/elacas_core.spice $@

# The benches simulate the extraction with its parallel fingers merged, since
# Magic's one device a finger took over 1 GB for every copy of the core.
$(MERGED_DIR)/elacas_core.spice: $(LAYOUT_DIR)/elacas_core.gds scripts/merge_fingers.py signoff/elacas_core.toml
	$(BOUNDED) signoff-extract 1200 signoff extract -D merged= signoff/elacas_core.toml elacas_core
	mkdir -p $(MERGED_DIR)
	$(BOUNDED) merge_fingers 300 python3 scripts/merge_fingers.py build/extracted/elacas_core.spice $@

# The plot is committed, so it is drawn on request only.
layout-plot: doc/elacas_core.png

doc/elacas_core.png: $(LAYOUT_DIR)/elacas_core.gds layout/plot_core.py
	$(BOUNDED) klayout 600 klayout -zz -r layout/plot_core.py -rd gds=$< -rd png=$@
