# =============================================================================
# elacas_ctrl.tcl  Yosys synthesis of elacas_ctrl to sky130_fd_sc_hd
# =============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/logic

# read
read_liberty -lib $liberty
read_slang --blackboxed-module elacas_ctrl_drive rtl/elacas_ctrl.sv
hierarchy -check -top elacas_ctrl

# map
synth -top elacas_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* -dont_use sky130_fd_sc_hd__*_1
opt_clean -purge

# output drivers
read_verilog logic/elacas_ctrl_drive.v
hierarchy -check -top elacas_ctrl
flatten
opt_clean -purge

# write
check -assert
tee -o $out/elacas_ctrl.stat.txt stat -liberty $liberty
write_verilog -noattr $out/elacas_ctrl.v
