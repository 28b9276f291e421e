* blocks: gm, conductance, capacitance and current limits of each stage
.include ../cells/elacas_amp.spice

* trim code and output level, 4 and 0.9 V unless a copy of the deck sets others
.param code=4
.param level=0.9
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supply and references
Vdd   vdd 0 {vdd}
Vcm   vcmx 0 0.80
Vcb   cb 0 0.85

* trim levels
Vtr0  tr0   0 {vdd*bit0}
Vtr1  tr1   0 {vdd*bit1}
Vtr2  tr2   0 {vdd*bit2}
Vtr0b tr0_b 0 {vdd*(1-bit0)}
Vtr1b tr1_b 0 {vdd*(1-bit1)}
Vtr2b tr2_b 0 {vdd*(1-bit2)}

* -----------------------------------------------------------------------------
* Amplifier in its loop
* -----------------------------------------------------------------------------
* Amplifier in its phase-2 network with the next stage's load. The inductor
* closes the loop at DC only, so vout sits at the output level and the AC
* source drives x.

Iref  vdd iref {10u*iref_scale}
xamp  xin vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
XCS1  xn cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2  xn cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF   xn vout sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCN   vout 0  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh   vout vsh {level-0.80}
Ldc   vsh xn 1e9
Vinj  xin xn dc 0 ac 1

* The same loop driven from Cs's bottom plate, for the closed-loop gain that
* sets the effective Cf with the amplifier's own coupling from vout to x.
Irefc vdd irefc {10u*iref_scale}
xampc xc vcmx voutc irefc tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
XCS1c xc cbc   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2c xc cbc   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCFc  xc voutc sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCNc  voutc 0  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vshc  voutc vshc {level-0.80}
Ldcc  vshc xc 1e9
Vcbc  cbc 0 dc 0.85 ac 1

* -----------------------------------------------------------------------------
* Amplifiers with every stage node held or driven
* -----------------------------------------------------------------------------
* Each amplifier sits in the same loop, so its operating point is that of
* xamp. At 1 kHz the 1 F capacitors hold x, v1, v2 and vout at their operating
* levels and one of them is driven, so the current into a held node is the
* short-circuit current of the stage that drives it, and the real part of the
* current into the driven node is that node's conductance.

.subckt blocks_loop x vout iref vcmx cb tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd
xamp  x vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
XCS1  x cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2  x cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF   x vout sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCN   vout 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh   vout vsh {level-0.80}
Ldc   vsh x 1e9
.ends blocks_loop

.subckt blocks_port node drive=0
Vport source 0 dc 0 ac {drive}
Cport node source 1
.ends blocks_port

* x driven
Irefx vdd irefx {10u*iref_scale}
xlx   xx voutx irefx vcmx cb tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd blocks_loop
xpxx  xx          blocks_port drive=1
xpx1  xlx.xamp.v1 blocks_port
xpx2  xlx.xamp.v2 blocks_port
xpxo  voutx       blocks_port

* v1 driven
Iref1 vdd iref1 {10u*iref_scale}
xl1   x1 vout1 iref1 vcmx cb tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd blocks_loop
xp1x  x1          blocks_port
xp11  xl1.xamp.v1 blocks_port drive=1
xp12  xl1.xamp.v2 blocks_port
xp1o  vout1       blocks_port

* v2 driven
Iref2 vdd iref2 {10u*iref_scale}
xl2   x2 vout2 iref2 vcmx cb tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd blocks_loop
xp2x  x2          blocks_port
xp21  xl2.xamp.v1 blocks_port
xp22  xl2.xamp.v2 blocks_port drive=1
xp2o  vout2       blocks_port

* vout driven
Irefo vdd irefo {10u*iref_scale}
xlo   xo vouto irefo vcmx cb tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd blocks_loop
xpox  xo          blocks_port
xpo1  xlo.xamp.v1 blocks_port
xpo2  xlo.xamp.v2 blocks_port
xpoo  vouto       blocks_port drive=1

* -----------------------------------------------------------------------------
* Short-circuit currents over a large input
* -----------------------------------------------------------------------------
* Every stage node of xls is held by a source that is set to xamp's operating
* level after a first operating point. A source in series with one input then
* sweeps it 0.3 V either way, and each stage's current is read against its
* value at the operating level. i(vh*) is the current that the stage drives
* into its node.

Irefl vdd irefl {10u*iref_scale}
xls   xls_x vcmx xls_o irefl tr0 tr1 tr2 tr0_b tr1_b tr2_b 0 vdd vdd 0 elacas_amp
Vhx   xls_x    xls_sx 0
Vswx  xls_sx   0      0
Vh1   xls.v1   xls_s1 0
Vsw1  xls_s1   0      0
Vh2   xls.v2   xls_s2 0
Vsw2  xls_s2   0      0
Vho   xls_o    0      {level}

* -----------------------------------------------------------------------------
* Capacitor units alone
* -----------------------------------------------------------------------------

XCSu  csu 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
Vcsu  csu 0 dc 0.85 ac 1
XCFu  cfu 0 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
Vcfu  cfu 0 dc 0.85 ac 1
XCCu  ccu 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
Vccu  ccu 0 dc 0.9 ac 1
* the next stage's capacitor, at its phase-1 level
XCNu  cnu 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vcnu  cnu 0 dc 0.85 ac 1

.control
* inner stages' gain well above their poles, for the stage capacitances
ac lin 1 10e6 10e6
let a1 = mag(v(xamp.v1) / v(xin))
let a2 = mag(v(xamp.v2) / v(xamp.v1))

* capacitor units and the summing node with the other stage nodes held
let w10 = 2 * pi * 10e6
let cs_pf = 2 * imag(-i(vcsu)) / w10 * 1e12
let cf_pf = imag(-i(vcfu)) / w10 * 1e12
let cc_pf = imag(-i(vccu)) / w10 * 1e12
let cn_pf = imag(-i(vcnu)) / w10 * 1e12
let cxx_pf = imag(-i(v.xpxx.vport) / v(xx)) / w10 * 1e12
let cx_pf = cxx_pf - cs_pf - cf_pf

* transconductances in the main response's band, above the inner poles and
* the corner where vb follows v1
let gm1_10mhz_us = mag(i(v.xpx1.vport) / v(xx)) * 1e6
let gmo_10mhz_us = mag(i(v.xpxo.vport) / v(xx)) * 1e6
let gm2_10mhz_us = mag(i(v.xp12.vport) / v(xl1.xamp.v1)) * 1e6
let gmf_10mhz_us = mag(i(v.xp1o.vport) / v(xl1.xamp.v1)) * 1e6
let gm3_10mhz_us = mag(i(v.xp2o.vport) / v(xl2.xamp.v2)) * 1e6

* output node: A = (gm3 a1 a2 + gmf a1 + gmo) / (GL + s CL) at 100 MHz
ac lin 1 100e6 100e6
let ao_re = real(v(vout) / v(xin))
let ao_im = imag(v(vout) / v(xin))
let b1_re = real(v(xamp.v1) / v(xin))
let b1_im = imag(v(xamp.v1) / v(xin))
let b2_re = real(v(xamp.v2) / v(xin))
let b2_im = imag(v(xamp.v2) / v(xin))

* output node with x held, so that it holds Cf
let co_pf = imag(-i(v.xpoo.vport) / v(vouto)) / (2 * pi * 100e6) * 1e12

* transconductances and conductances at 1 kHz
ac lin 1 1e3 1e3
let gm1 = abs(real(i(v.xpx1.vport) / v(xx)))
let gmo = abs(real(i(v.xpxo.vport) / v(xx)))
let g1  = real(-i(v.xp11.vport) / v(xl1.xamp.v1))
let gm2 = abs(real(i(v.xp12.vport) / v(xl1.xamp.v1)))
let gmf = abs(real(i(v.xp1o.vport) / v(xl1.xamp.v1)))
let g2  = real(-i(v.xp22.vport) / v(xl2.xamp.v2))
let gm3 = abs(real(i(v.xp2o.vport) / v(xl2.xamp.v2)))
let gl  = real(-i(v.xpoo.vport) / v(vouto))

let c1_pf = gm1 / (2 * pi * 10e6 * ac1.a1) * 1e12
let c2_pf = gm2 / (2 * pi * 10e6 * ac1.a2) * 1e12

let gm1_us = gm1 * 1e6
let g1_us  = g1 * 1e6
let gm2_us = gm2 * 1e6
let g2_us  = g2 * 1e6
let gm3_us = gm3 * 1e6
let gmf_us = gmf * 1e6
let gmo_us = gmo * 1e6
let gl_us  = gl * 1e6
echo "gm1_us = $&gm1_us"
echo "g1_us = $&g1_us"
echo "c1_pf = $&c1_pf"
echo "gm2_us = $&gm2_us"
echo "g2_us = $&g2_us"
echo "c2_pf = $&c2_pf"
echo "gm3_us = $&gm3_us"
echo "gmf_us = $&gmf_us"
echo "gmo_us = $&gmo_us"
echo "gl_us = $&gl_us"
let ao_re = ac2.ao_re
let ao_im = ac2.ao_im
let b1_re = ac2.b1_re
let b1_im = ac2.b1_im
let b2_re = ac2.b2_re
let b2_im = ac2.b2_im
echo "a_100mhz_re = $&ao_re"
echo "a_100mhz_im = $&ao_im"
echo "v1_100mhz_re = $&b1_re"
echo "v1_100mhz_im = $&b1_im"
echo "v2_100mhz_re = $&b2_re"
echo "v2_100mhz_im = $&b2_im"

let cs_pf = ac1.cs_pf
let cf_pf = ac1.cf_pf
let cx_pf = ac1.cx_pf
let cc_pf = ac1.cc_pf
let cn_pf = ac1.cn_pf
let gm1_10mhz_us = ac1.gm1_10mhz_us
let gm2_10mhz_us = ac1.gm2_10mhz_us
let gm3_10mhz_us = ac1.gm3_10mhz_us
let gmf_10mhz_us = ac1.gmf_10mhz_us
let gmo_10mhz_us = ac1.gmo_10mhz_us
let co_pf = ac2.co_pf
echo "cs_pf = $&cs_pf"
echo "cf_pf = $&cf_pf"
echo "cc_pf = $&cc_pf"
echo "cn_pf = $&cn_pf"
echo "gm1_10mhz_us = $&gm1_10mhz_us"
echo "gm2_10mhz_us = $&gm2_10mhz_us"
echo "gm3_10mhz_us = $&gm3_10mhz_us"
echo "gmf_10mhz_us = $&gmf_10mhz_us"
echo "gmo_10mhz_us = $&gmo_10mhz_us"
echo "cx_pf = $&cx_pf"
echo "co_pf = $&co_pf"

* inner nodes with their neighbours held, as the closed loop's slow tail sees them
ac lin 1 1e6 1e6
let c1_held_pf = imag(-i(v.xp11.vport) / v(xl1.xamp.v1)) / (2 * pi * 1e6) * 1e12
let c2_held_pf = imag(-i(v.xp22.vport) / v(xl2.xamp.v2)) / (2 * pi * 1e6) * 1e12
echo "c1_held_pf = $&c1_held_pf"
echo "c2_held_pf = $&c2_held_pf"

* closed-loop gain well above the inductor's path and below the stage poles
ac lin 1 10e3 10e3
let gain_cl = mag(v(voutc) / v(cbc))
echo "gain_cl = $&gain_cl"

* the amplifier's gain in its loop and each stage's port figures over frequency
ac dec 20 1e4 1e9
let a_loop  = v(vout) / v(xin)
let a1_loop = v(xamp.v1) / v(xin)
let a2_loop = v(xamp.v2) / v(xin)
let y_xx = -i(v.xpxx.vport) / v(xx)
let y_1x = i(v.xpx1.vport) / v(xx)
let y_ox = i(v.xpxo.vport) / v(xx)
let y_11 = -i(v.xp11.vport) / v(xl1.xamp.v1)
let y_21 = i(v.xp12.vport) / v(xl1.xamp.v1)
let y_o1 = i(v.xp1o.vport) / v(xl1.xamp.v1)
let y_22 = -i(v.xp22.vport) / v(xl2.xamp.v2)
let y_o2 = i(v.xp2o.vport) / v(xl2.xamp.v2)
let y_oo = -i(v.xpoo.vport) / v(vouto)
let y_xo = i(v.xpox.vport) / v(vouto)
set wr_singlescale
set wr_vecnames
wrdata blocks_loop.txt a_loop a1_loop a2_loop
wrdata blocks_ports.txt y_xx y_1x y_ox y_11 y_21 y_o1 y_22 y_o2 y_oo y_xo

* operating levels of the loop, onto the held amplifier
op
let x_op  = v(xin)
let v1_op = v(xamp.v1)
let v2_op = v(xamp.v2)
let vo_op = v(vout)
alter vhx dc = x_op
alter vh1 dc = v1_op
alter vh2 dc = v2_op
alter vho dc = vo_op
echo "x_op_v = $&x_op"
echo "v1_op_v = $&v1_op"
echo "v2_op_v = $&v2_op"
echo "vout_op_v = $&vo_op"

* x swept: OTA1 into v1, GMO into vout
dc vswx -0.3 0.3 0.01
let i1 = i(vh1) - i(vh1)[30]
let io = i(vho) - i(vho)[30]
let i1_max_ua = vecmax(i1) * 1e6
let i1_min_ua = vecmin(i1) * 1e6
let io_max_ua = vecmax(io) * 1e6
let io_min_ua = vecmin(io) * 1e6
echo "i1_max_ua = $&i1_max_ua"
echo "i1_min_ua = $&i1_min_ua"
echo "io_max_ua = $&io_max_ua"
echo "io_min_ua = $&io_min_ua"

* v1 swept: OTA2 into v2, GMF into vout
dc vsw1 -0.3 0.3 0.01
let i2 = i(vh2) - i(vh2)[30]
let iff = i(vho) - i(vho)[30]
let i2_max_ua = vecmax(i2) * 1e6
let i2_min_ua = vecmin(i2) * 1e6
let if_max_ua = vecmax(iff) * 1e6
let if_min_ua = vecmin(iff) * 1e6
echo "i2_max_ua = $&i2_max_ua"
echo "i2_min_ua = $&i2_min_ua"
echo "if_max_ua = $&if_max_ua"
echo "if_min_ua = $&if_min_ua"

* v2 swept: OTA3 into vout
dc vsw2 -0.3 0.3 0.01
let i3 = i(vho) - i(vho)[30]
let i3_max_ua = vecmax(i3) * 1e6
let i3_min_ua = vecmin(i3) * 1e6
echo "i3_max_ua = $&i3_max_ua"
echo "i3_min_ua = $&i3_min_ua"
.endc
.end
