# =============================================================================
# post_global_route.tcl  phi1's waveform back after global routing
# =============================================================================

# The flow's clock-period estimate redefines each clock with the default
# waveform, which moves phi1's fall from 47.5 to 50 ns in every later SDC.
# The constraints that this step read are read again.
read_sdc $::env(RESULTS_DIR)/4_cts.sdc
set_propagated_clock [all_clocks]
