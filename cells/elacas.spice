* =============================================================================
* elacas.spice  residue stage, gain of two
* =============================================================================
* Cs and Cf keep their top plates on the summing node x. S_fb opens on phi1e,
* ahead of S_in, so the charge on x is frozen before the input side moves.

.include elacas_amp.spice

.subckt elacas vdd vss vin vout vcmx vrefp vrefm vrefn iref phi1 phi1e phi2 dac_p dac_n trim2 trim1 trim0 rst_n

* control
xctrl phi1 phi1e phi2 dac_p dac_n rst_n trim0 trim1 trim2
+     s_in s_in_b s_fb s_fb_b s_rp s_rp_b s_rm s_rm_b s_rn s_rn_b
+     tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd vss elacas_ctrl

* amplifier
xamp x vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b s_fb s_fb_b vdd vss elacas_amp

* switches
xsin  vin   cb s_in s_in_b vdd vss elacas_switch
xsrp  vrefp cb s_rp s_rp_b vdd vss elacas_switch
xsrm  vrefm cb s_rm s_rm_b vdd vss elacas_switch
xsrn  vrefn cb s_rn s_rn_b vdd vss elacas_tg
xsfb  vout  x  s_fb s_fb_b vdd vss elacas_switch

* S_fb dummy and the summing node's leakage
* Drain and source both sit on x, and the gate turns on as S_fb opens, so its
* channel takes back from x the charge that S_fb leaves there. At 125 C the n+
* junctions of S_fb and the dummy on x leak about 0.58 nA to the substrate,
* and with the 0.14 nA of S_fb's p+ junction the output drifted by 1.1 mV/us
* while phi2 was high. An off PMOS with both junctions on x and its n-well on
* vdd returns that current, with no charge of its own at the clock's edges.
XMDUMMY x s_fb_b x vss sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ S_fb's width, as its gate is not boosted
XMLEAK  x vdd x vdd sky130_fd_pr__pfet_01v8 W=28 L=0.15 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ p+ junctions for the 0.44 nA that the n+ ones leak beyond S_fb's p+

* capacitors, two 0.5 pF units for Cs and one for Cf
XCS1 x cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2 x cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF  x vout sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 $ 0.6 fF short of a unit: GMO and S_fb add that much from x to vout

* estimated wire loads
Cw_cb   cb   vss 25f
Cw_x    x    vss 10f
Cw_vout vout vss 25f
Cw_sw   s_in vss 10f

.ends elacas
