# =============================================================================
# slack.tcl  worst setup and hold slack of the routed control
# =============================================================================

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

set open 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach term [$inst getITerms] {
    set type [[$term getMTerm] getSigType]
    if { ($type == "POWER" || $type == "GROUND") && [$term getNet] == "NULL" } {
      incr open
    }
  }
}
puts "elacas open supply pins $open"

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  puts [format "elacas setup %s %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "elacas hold %s %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
