* gain: open-loop DC gain over the output range, code 0
* The leaf cells are included for the core's own configuration, which lists
* elacas_core alone. A configuration that lists a cell supplies it instead.
.include ../cells/elacas_core.spice
.include ../cells/elacas_bias.spice
.include ../cells/elacas_amp.spice

* supply, bias, references
Vdd  vdd 0 {vdd}
Vcm  vcmx 0 0.80

* code 0, the lowest gain
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr0b tr0_b 0 {vdd}
Vtr1b tr1_b 0 {vdd}
Vtr2b tr2_b 0 {vdd}

* One amplifier for each output level, each with its phase-2 network and
* next-stage load. The inductor closes the loop at DC only, so vout sits at
* VCMX + vsh while the AC ratio vout/xin is the amplifier's own gain.

* output at 0.5 V
Iref0 vdd iref0 {10u*iref_scale}
xamp0 xin0 vcmx vout0 iref0 tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
XCS10 xn0 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS20 xn0 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF0  xn0 vout0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCN0  vout0 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh0  vout0 vsh0 -0.30
Ldc0  vsh0 xn0 1e9
Vinj0 xin0 xn0 dc 0 ac 1

* output at 0.7 V
Iref1 vdd iref1 {10u*iref_scale}
xamp1 xin1 vcmx vout1 iref1 tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
XCS11 xn1 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS21 xn1 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF1  xn1 vout1 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCN1  vout1 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh1  vout1 vsh1 -0.10
Ldc1  vsh1 xn1 1e9
Vinj1 xin1 xn1 dc 0 ac 1

* output at 0.9 V
Iref2 vdd iref2 {10u*iref_scale}
xamp2 xin2 vcmx vout2 iref2 tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
XCS12 xn2 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS22 xn2 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF2  xn2 vout2 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCN2  vout2 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh2  vout2 vsh2 0.10
Ldc2  vsh2 xn2 1e9
Vinj2 xin2 xn2 dc 0 ac 1

* output at 1.1 V
Iref3 vdd iref3 {10u*iref_scale}
xamp3 xin3 vcmx vout3 iref3 tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
XCS13 xn3 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS23 xn3 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF3  xn3 vout3 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCN3  vout3 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh3  vout3 vsh3 0.30
Ldc3  vsh3 xn3 1e9
Vinj3 xin3 xn3 dc 0 ac 1

* output at 1.3 V
Iref4 vdd iref4 {10u*iref_scale}
xamp4 xin4 vcmx vout4 iref4 tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
XCS14 xn4 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS24 xn4 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF4  xn4 vout4 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCN4  vout4 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh4  vout4 vsh4 0.50
Ldc4  vsh4 xn4 1e9
Vinj4 xin4 xn4 dc 0 ac 1

* output at 1.37 V, 70 mV above the range end. The level was set for S_fb's
* common offset of up to 62.6 mV at ff_cold before its dummy took that charge
* back. The row holds it, so the top residue keeps a margin.
Iref5 vdd iref5 {10u*iref_scale}
xamp5 xin5 vcmx vout5 iref5 tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
XCS15 xn5 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS25 xn5 cb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF5  xn5 vout5 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCN5  vout5 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh5  vout5 vsh5 0.57
Ldc5  vsh5 xn5 1e9
Vinj5 xin5 xn5 dc 0 ac 1

Vcb cb 0 0.85

.control
ac lin 1 10 10
let g0 = db(v(vout0)/v(xin0))
echo "gain_05_db = $&g0"
let g1 = db(v(vout1)/v(xin1))
echo "gain_07_db = $&g1"
let g2 = db(v(vout2)/v(xin2))
echo "gain_09_db = $&g2"
let g3 = db(v(vout3)/v(xin3))
echo "gain_11_db = $&g3"
let g4 = db(v(vout4)/v(xin4))
echo "gain_13_db = $&g4"
let dc_gain_db = min(min(min(g0, g1), min(g2, g3)), g4)
echo "dc_gain_db = $&dc_gain_db"
let g5 = db(v(vout5)/v(xin5))
echo "gain_137_db = $&g5"
.endc
.end
