* =============================================================================
* elacas_amp.spice  amplifier: core, bias and stage loads
* =============================================================================

.subckt elacas_amp x vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b s_fb s_fb_b vdd vss

xbias iref vbn vb vb3 vbc vout vdd vss elacas_bias
xcore x vcmx v1 v2 vout vb vb3 vbc vbn tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd vss elacas_core

* stage loads
XC1 v1 vss sky130_fd_pr__cap_mim_m3_1 W=2  L=2  MF=1 $ 10 fF, the gates carry C1
XC2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=25.4 L=25.4 MF=1 $ 1.31 pF, centres the 60 ns residual's zero crossing in the codes from ss to ff

* carry of v2 into the next conversion
* v2 ends each phase 2 about 81 mV lower for every volt of residue above VCMX,
* and the reset returns it only through OTA2, so one residue carried 0.8 to
* 1.5 mV per volt into the next. CC follows vout while S_fb is open and is laid
* onto v2 as S_fb closes, which gives v2 back that charge at once. It is about
* 0.08 of C2 for that reason.
XCC cc vss sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 $ 0.1 pF
XMCON   cc     s_fb_b vout   vss  sky130_fd_pr__nfet_01v8 W=2      L=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ small, for little charge at the clock edges
XMCOP   cc     s_fb   vout   vdd  sky130_fd_pr__pfet_01v8 W=4      L=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58   
XMCVN   cc     s_fb   v2     vss  sky130_fd_pr__nfet_01v8 W=2      L=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58   
XMCVP   cc     s_fb_b v2     vdd  sky130_fd_pr__pfet_01v8 W=4      L=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58   

* estimated wire loads outside the drawn core
* The core's own wiring comes from its extracted layout, and the stage cell
* holds the wiring of x and vout outside the amplifier.
Cw_v1   v1   vss 2f
Cw_v2   v2   vss 2f
Cw_vbn  vbn  vss 15f
Cw_vb   vb   vss 5f
Cw_vb3  vb3  vss 5f
Cw_vbc  vbc  vss 5f
Cw_cc   cc   vss 3f

.ends elacas_amp
