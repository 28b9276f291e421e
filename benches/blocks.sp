* blocks: gm, conductance and capacitance of each stage, code 4, output 0.9 V
.include ../cells/elacas_amp.spice

* supply and references
Vdd   vdd 0 {vdd}
Vcm   vcmx 0 0.80
Vcb   cb 0 0.85

* code 4
Vtr0  tr0   0 0
Vtr1  tr1   0 0
Vtr2  tr2   0 {vdd}
Vtr0b tr0_b 0 {vdd}
Vtr1b tr1_b 0 {vdd}
Vtr2b tr2_b 0 0

* -----------------------------------------------------------------------------
* Amplifier in its loop
* -----------------------------------------------------------------------------
* Amplifier in its phase-2 network with the next stage's load. The inductor
* closes the loop at DC only, so vout sits at 0.9 V and the AC source drives x.

Iref  vdd iref {10u*iref_scale}
xamp  xin vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd 0 elacas_amp
XCS1  xn cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2  xn cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF   xn vout sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCN   vout 0  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh   vout vsh 0.10
Ldc   vsh xn 1e9
Vinj  xin xn dc 0 ac 1

* -----------------------------------------------------------------------------
* Amplifiers with every stage node held or driven
* -----------------------------------------------------------------------------
* Each amplifier sits in the same loop, so its operating point is that of
* xamp. At 1 kHz the 1 F capacitors hold x, v1, v2 and vout at their operating
* levels and one of them is driven, so the current into a held node is the
* short-circuit current of the stage that drives it, and the real part of the
* current into the driven node is that node's conductance.

.subckt blocks_loop x vout iref vcmx cb tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd
xamp  x vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd 0 elacas_amp
XCS1  x cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2  x cb   sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF   x vout sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCN   vout 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh   vout vsh 0.10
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

.control
* inner stages' gain well above their poles, for the stage capacitances
ac lin 1 10e6 10e6
let a1 = mag(v(xamp.v1) / v(xin))
let a2 = mag(v(xamp.v2) / v(xamp.v1))

* output node: A = (gm3 a1 a2 + gmf a1 + gmo) / (GL + s CL) at 100 MHz
ac lin 1 100e6 100e6
let ao_re = real(v(vout) / v(xin))
let ao_im = imag(v(vout) / v(xin))
let b1_re = real(v(xamp.v1) / v(xin))
let b1_im = imag(v(xamp.v1) / v(xin))
let b2_re = real(v(xamp.v2) / v(xin))
let b2_im = imag(v(xamp.v2) / v(xin))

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
.endc
.end
