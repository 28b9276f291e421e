# =============================================================================
# elacas_ctrl.sdc  phase, decision and enable timing of the control
# =============================================================================

current_design elacas_ctrl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period     100.0
set phi1_fall   47.5
set gap          2.5

create_clock -name phi1 -period $period -waveform [list 0 $phi1_fall] [get_ports phi1]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------
# 50 fF stands for a switch gate and its wiring, as in the ctrl bench.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_transition 0.2 [all_inputs]
set_load 0.05 [all_outputs]

# -----------------------------------------------------------------------------
# Phases
# -----------------------------------------------------------------------------
# phi1e falls 1 ns before phi1, and phi2 rises one gap after phi1 falls. Both
# inputs are launched at those edges. phi1e's rise is then timed 46.5 ns late,
# which tightens its setup check and leaves its hold check loose.

set_input_delay -clock phi1 -clock_fall -1.0 [get_ports phi1e]
set_input_delay -clock phi1 -clock_fall $gap [get_ports phi2]

# -----------------------------------------------------------------------------
# Decision and reset
# -----------------------------------------------------------------------------
# The sub-ADC's decision is valid 20 ns into phase 1 and holds until phi2
# rises. rst_n is given the same budget.

set decision [get_ports {dac_p dac_n rst_n}]
set_input_delay -clock phi1 -max 20.0 $decision
set_input_delay -clock phi1 -clock_fall -min $gap -add_delay $decision

# -----------------------------------------------------------------------------
# Enables
# -----------------------------------------------------------------------------
# The sampling enables must settle before phi2 rises (50 ns), so that S_in and
# S_fb open before a reference switch closes. The reference enables must
# settle one gap after phi2 rises (52.5 ns). phi2's fall, launched with its
# rise, gets the same 2.5 ns, which is the gap before phi1 rises.

set sampling  [get_ports {s_in s_in_b s_fb s_fb_b}]
set reference [get_ports {s_rp s_rp_b s_rm s_rm_b s_rn s_rn_b}]

set_output_delay -clock phi1 -max [expr {$period - $phi1_fall - $gap}]     $sampling
set_output_delay -clock phi1 -max [expr {$period - $phi1_fall - 2 * $gap}] $reference
set_output_delay -clock phi1 -min 0.0 [concat $sampling $reference]

# phi2 moves only while phi1 and phi1e are low, when both sampling enables are
# held off whatever phi2 does.
set_false_path -from [get_ports phi2] -to $sampling

# -----------------------------------------------------------------------------
# Trim
# -----------------------------------------------------------------------------
# The trim code is set once in production and is static in operation, so its
# paths to tr and tr_b are not timed.

set_false_path -from [get_ports {trim[*]}]
