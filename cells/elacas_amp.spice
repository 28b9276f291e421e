* =============================================================================
* elacas_amp.spice  amplifier: core, bias and stage loads
* =============================================================================

.subckt elacas_amp x vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd vss

xbias iref vbn vb vb3 vbc vout vdd vss elacas_bias
xcore x vcmx v1 v2 vout vb vb3 vbc vbn tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd vss elacas_core

* stage loads
XC1 v1 vss sky130_fd_pr__cap_mim_m3_1 W=2  L=2  MF=1 $ 10 fF, the gates carry C1
XC2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1 $ 1.36 pF, centres the 60 ns residual's zero crossing in the codes from ss to ff

* estimated wire loads outside the drawn core
* The core's own wiring comes from its extracted layout, and the stage cell
* holds the wiring of x and vout outside the amplifier.
Cw_v1   v1   vss 2f
Cw_v2   v2   vss 2f
Cw_vbn  vbn  vss 15f
Cw_vb   vb   vss 5f
Cw_vb3  vb3  vss 5f
Cw_vbc  vbc  vss 5f

.ends elacas_amp
