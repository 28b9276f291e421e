# =============================================================================
# flow.mk  OpenROAD flow of the control logic
# =============================================================================

.PHONY: flow

# The bench removes build/flow and runs the whole flow on every call.
flow: logic
	$(BOUNDED) flow.py 3600 python3 scripts/flow.py
