# =============================================================================
# pre_floorplan.tcl  supplies and dont-touch of the output drivers
# =============================================================================

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------
# The flow's own global_connect skips dont-touch instances, so every supply pin
# is connected here, before the drivers are marked.

add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VNB$}
global_connect

# -----------------------------------------------------------------------------
# Output drivers
# -----------------------------------------------------------------------------
# The buf_8 and inv_4 of each pair are the cells that the benches simulate, so
# the flow may neither resize nor remove them.

set drivers [get_cells {*true_out *complement_out}]
if { [llength $drivers] != [llength [all_outputs]] } {
  error "[llength $drivers] output drivers for [llength [all_outputs]] outputs"
}
set_dont_touch $drivers
