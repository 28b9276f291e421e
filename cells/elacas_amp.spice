* =============================================================================
* elacas_amp.spice  amplifier: core, bias and stage loads
* =============================================================================

.subckt elacas_amp x vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd vss

xbias iref vbn vb vb3 vbc vout vdd vss elacas_bias
xcore x vcmx v1 v2 vout vb vb3 vbc vbn tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd vss elacas_core

* stage loads
XC1 v1 vss sky130_fd_pr__cap_mim_m3_1 W=2  L=2  MF=1 $ 10 fF, the gates carry C1
XC2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=26.45 L=26.45 MF=1 $ 1.4 pF, centres the 60 ns residual's zero crossing in the codes from ss to ff

* estimated wire loads
Cw_x    x    vss 10f
Cw_v1   v1   vss 5f
Cw_v2   v2   vss 5f
Cw_vout vout vss 20f
Cw_vbn  vbn  vss 30f

.ends elacas_amp
