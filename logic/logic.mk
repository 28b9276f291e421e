# =============================================================================
# logic.mk  synthesis and Icarus benches of elacas_ctrl
# =============================================================================

LOGIC_DIR     := build/logic
LOGIC_SOURCES := rtl/elacas_ctrl.sv logic/elacas_ctrl.tcl logic/elacas_ctrl_drive.v

.PHONY: logic logic-test

logic: $(LOGIC_DIR)/elacas_ctrl.spice

# abc writes its scratch files under TMPDIR, kept in the build folder
$(LOGIC_DIR)/elacas_ctrl.v: $(LOGIC_SOURCES)
	mkdir -p $(LOGIC_DIR)/tmp
	TMPDIR=$(abspath $(LOGIC_DIR)/tmp) $(BOUNDED) yosys 300 yosys -q -l $(LOGIC_DIR)/yosys.log -c logic/elacas_ctrl.tcl

$(LOGIC_DIR)/elacas_ctrl.spice: $(LOGIC_DIR)/elacas_ctrl.v scripts/ctrl_netlist.py
	$(BOUNDED) ctrl_netlist 120 python3 scripts/ctrl_netlist.py $< $@

logic-test: $(LOGIC_DIR)/elacas_ctrl.v
	$(BOUNDED) run_logic 600 python3 tests/logic/run_logic.py --strict
