# =============================================================================
# Makefile  build, headline step and tests of elacas
# =============================================================================

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every tool run of the build fails with the tool's name once its time is up
BOUNDED := bash scripts/bounded.sh

.PHONY: all step test unit signoff clean

all: logic layout step

include logic/logic.mk
include layout/layout.mk
include flow/flow.mk
include doc/plots.mk
include model/model.mk
include model/plan.mk

# -----------------------------------------------------------------------------
# Headline step at tt
# -----------------------------------------------------------------------------
# The trim bench applies the 0.5 V headline step at every code and settles the
# chosen one, so it is the headline run.

step: logic layout
	signoff sim signoff/elacas.toml trim --corner tt

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

# The Icarus logic benches run once, as the signoff logic bench.
unit: logic
	python3 -m pytest -q tests

signoff: logic layout
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config; \
	done

test: unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
