# =============================================================================
# model.mk  stage model's ramp over the corners
# =============================================================================

MODEL_CONFIG  ?= signoff/elacas.toml
MODEL_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot

.PHONY: ramp ramp-plot

# The model bench runs at each corner through signoff, two at a time, and the
# ramp then runs on each corner's parameters. build/model/ramp.csv holds a
# line for each corner, a failed one too.
ramp:
	python3 scripts/model_ramp.py --config $(MODEL_CONFIG) --corners $(MODEL_CORNERS)

# needs matplotlib
ramp-plot:
	python3 scripts/model_ramp.py --plot --corners $(MODEL_CORNERS)
