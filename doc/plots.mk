# =============================================================================
# plots.mk  datasheet plots of the stage from sign-off runs
# =============================================================================

PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PLOT_RUNS    := build/signoff
PLOT_PYTHON  ?= python3
PLOT_DRAW    := $(PLOT_PYTHON) scripts/plot_datasheet.py --runs $(PLOT_RUNS) --out doc

.PHONY: plots plots-draw

# xargs keeps two runs going at a time, whatever make's -j. signoff sim exits
# 1 when a row misses its limit, as settling does at several corners, so that
# status is let through and any other stops make. The drawing fails on a run
# that left no figures or records, and on a record that disagrees with the
# figures printed with it.
plots: logic layout
	printf '%s\n' $(PLOT_CORNERS) | xargs -P 2 -I{} sh -c \
	    'signoff sim signoff/elacas.toml trim --corner {} --out $(PLOT_RUNS)/plots_{}; test $$? -le 1'
	printf '%s\n' $(PLOT_CORNERS) | xargs -P 2 -I{} sh -c \
	    'signoff sim signoff/elacas.toml gain --corner {} --out $(PLOT_RUNS)/plots_gain_{}; test $$? -le 1'
	$(PLOT_DRAW)

# The plots are committed, so they are drawn on request only.
plots-draw:
	$(PLOT_DRAW)
