* ctrl bench: elacas_ctrl switch enables at transistor level
* ==============================================================================
* ctrl.sp  switch control levels and clock-to-enable delay
* ==============================================================================

.csparam supply       = {vdd}
.csparam ctrl_periods = 4

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------------------------
* Clocks, 100 ohm each
* ------------------------------------------------------------------------------
* Edges are centred on the nominal times, so phi1 and phi1e start mid-edge.

Vphi1  phi1_src  0 PULSE(0 {vdd} -0.1n 0.2n 0.2n 47.3n 100n)
Vphi1e phi1e_src 0 PULSE(0 {vdd} -0.1n 0.2n 0.2n 46.3n 100n)
Vphi2  phi2_src  0 PULSE(0 {vdd} 49.9n 0.2n 0.2n 47.3n 100n)
Rphi1  phi1_src  phi1  100
Rphi1e phi1e_src phi1e 100
Rphi2  phi2_src  phi2  100

* ------------------------------------------------------------------------------
* Decision and reset
* ------------------------------------------------------------------------------
* Decisions by period: dac_p, dac_n, neither, both. Each is set 20 ns into
* phase 1. Reset is held for the first 5 ns.

Vdac_p dac_p_src 0 PWL(0 {vdd} 120n {vdd} 120.2n 0    320n 0    320.2n {vdd})
Vdac_n dac_n_src 0 PWL(0 0     120n 0     120.2n {vdd} 220n {vdd} 220.2n 0    320n 0 320.2n {vdd})
Vrst   rst_src   0 PWL(0 0     5n   0     5.2n   {vdd})
Rdac_p dac_p_src dac_p 100
Rdac_n dac_n_src dac_n 100
Rrst   rst_src   rst_n 100

* ------------------------------------------------------------------------------
* Trim, code 4
* ------------------------------------------------------------------------------

Vtrim2 trim2_src 0 {vdd}
Vtrim1 trim1_src 0 0
Vtrim0 trim0_src 0 0
Rtrim2 trim2_src trim2 100
Rtrim1 trim1_src trim1 100
Rtrim0 trim0_src trim0 100

* ------------------------------------------------------------------------------
* Control and its loads
* ------------------------------------------------------------------------------
* 50 fF stands for a switch gate and its wiring on every output.

Xctrl phi1 phi1e phi2 dac_p dac_n rst_n trim0 trim1 trim2
+     s_in s_in_b s_fb s_fb_b s_rp s_rp_b s_rm s_rm_b s_rn s_rn_b
+     tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd vss elacas_ctrl

Cs_in   s_in   0 50f
Cs_in_b s_in_b 0 50f
Cs_fb   s_fb   0 50f
Cs_fb_b s_fb_b 0 50f
Cs_rp   s_rp   0 50f
Cs_rp_b s_rp_b 0 50f
Cs_rm   s_rm   0 50f
Cs_rm_b s_rm_b 0 50f
Cs_rn   s_rn   0 50f
Cs_rn_b s_rn_b 0 50f
Ctr0    tr0    0 50f
Ctr1    tr1    0 50f
Ctr2    tr2    0 50f
Ctr0_b  tr0_b  0 50f
Ctr1_b  tr1_b  0 50f
Ctr2_b  tr2_b  0 50f

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------

.include ../scripts/ctrl_measure.sp

.end
