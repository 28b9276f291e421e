* stage stand-in with its wire loads, for the model's reader
.subckt elacas vdd vss vin vout vcmx
XCS1 x cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF  x vout sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 $ a comment
Cw_cb   cb   vss 25f
Cw_x    x    vss 10f
Cw_vout vout vss 0.03p
Cw_sw   s_in vss 10f
.ends elacas
