# =============================================================================
# plan.mk  frequency plan's settling over corners and scaled conductances
# =============================================================================

.PHONY: plan

# The blocks and gain benches run through signoff sim on copies of the
# configuration under build/plan, three corners at a time, and both models
# run on their figures. build/plan/plan.txt holds the table and plan.csv a
# line for each corner and model, a failed one too.
plan: logic layout
	python3 scripts/plan.py
