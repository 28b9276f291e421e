# =============================================================================
# pre_cts.tcl  clock tree settings of the control logic
# =============================================================================

# phi1 also drives the enable gates, and the tree builder crashes on it with
# signal 11. It clocks only two registers, so it is routed as a plain net.
set_cts_config -skip_nets phi1
