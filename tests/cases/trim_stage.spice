* two-port stand-in of the stage for the loop-gain copy
.include amp_levels.spice

.subckt elacas vdd vss vin vout vcmx vrefp vrefm vrefn iref phi1 phi1e phi2 dac_p dac_n trim2 trim1 trim0 rst_n
xctrl phi1 phi1e phi2 dac_p dac_n rst_n trim0 trim1 trim2
+     s_in s_in_b s_fb s_fb_b s_rp s_rp_b s_rm s_rm_b s_rn s_rn_b
+     tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd vss elacas_ctrl
xamp sum vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b vss vdd vdd vss elacas_amp
xsfb vout sum s_fb s_fb_b vdd vss elacas_switch
XCF  sum vout sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
.ends elacas
