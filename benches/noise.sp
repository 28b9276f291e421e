* noise: input-referred noise estimate of both phases, code 4
.include ../cells/elacas.spice

xdut vdd 0 vin vout vcmx vrefp vrefm vrefn iref phi1 phi1e phi2 dac_p dac_n
+    t2 t1 t0 rst_n elacas

* supply and bias
Vdd   vdd 0 {vdd}
Iref  vdd iref {10u*iref_scale}

* references, 10 ohm and 50 pF at each pin
Vcmx_s  vcmx_s  0 0.80
Rcmx    vcmx_s  vcmx  10
Ccmx    vcmx    0 50p
Vrefp_s vrefp_s 0 1.05
Rrefp   vrefp_s vrefp 10
Crefp   vrefp   0 50p
Vrefm_s vrefm_s 0 0.85
Rrefm   vrefm_s vrefm 10
Crefm   vrefm   0 50p
Vrefn_s vrefn_s 0 0.65
Rrefn   vrefn_s vrefn 10
Crefn   vrefn   0 50p

* input
Vin_s vin_s 0 0.85 ac 1
Rin   vin_s vin 100

* static clocks, phase 1 first; reset holds the mid reference
.param sample=1
Vphi1_s  phi1_s  0 {vdd*sample}
Rphi1    phi1_s  phi1  100
Vphi1e_s phi1e_s 0 {vdd*sample}
Rphi1e   phi1e_s phi1e 100
Vphi2_s  phi2_s  0 {vdd*(1-sample)}
Rphi2    phi2_s  phi2  100
Vrst     rst_n 0 0
Vdp      dac_p 0 0
Vdn      dac_n 0 0

* code 4
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0

* next stage: sampling in phase 2, held at VREFM in phase 1
Vnx_s   nx_s  0 {vdd*(1-sample)}
Rnx     nx_s  nx  100
Vnxb_s  nxb_s 0 {vdd*sample}
Rnxb    nxb_s nxb 100
Vnr_s   nr_s  0 {vdd*sample}
Rnr     nr_s  nr  100
Vnrb_s  nrb_s 0 {vdd*(1-sample)}
Rnrb    nrb_s nrb 100
Vnpre   vnpre 0 0.85
xnext   vout  nload nx nxb vdd 0 elacas_switch
xnref   vnpre nload nr nrb vdd 0 elacas_switch
XCnext  nload 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

* The inductor gives the summing node a DC level in the static phase 2. It is
* open over the integrated band, which starts at 1 kHz, far above its 4 Hz
* resonance with Cs and Cf.
Ldc vout xdut.x 1e9

* The static phase-2 point has no start of its own: at ss and 125 C the
* solver found no operating point from zero with the extracted core.
.nodeset v(vout)=0.85 v(xdut.x)=0.80 v(xdut.xamp.v1)=0.85 v(xdut.xamp.v2)=0.9

.control
set filetype=binary

* -----------------------------------------------------------------------------
* Temperature and capacitors
* -----------------------------------------------------------------------------

op
let kelvin = @rin[temp] + 273.15
let cs = @c.xdut.xcs1.c1[capacitance] + @c.xdut.xcs2.c1[capacitance]
let cnext = @c.xcnext.c1[capacitance]
let ktc = 1.380649e-23*kelvin*(1/cs + 0.25/cnext)
let kts_uv = sqrt(1.380649e-23*kelvin/cs)*1e6
echo "phase 1: kT/Cs of $&kts_uv uV stands in for S_in, Rin and S_fb"

* -----------------------------------------------------------------------------
* Setup of the estimate
* -----------------------------------------------------------------------------
* The reset stores the amplifier's own noise on the island and phase 2
* amplifies it again, so scripts/noise_estimate.py counts each generator of
* xdut.xamp as two correlated samples, taken when S_fb opens at phi1e's fall
* (46.5 ns) and when the next stage's switch opens at phi2's fall (97.5 ns).
* Switches, references and the next stage's load count once in each phase.

echo "interval_s 51e-9" > noise_setup.txt
echo "gain 2" >> noise_setup.txt
echo "ktc_v2 $&ktc" >> noise_setup.txt
echo "amplifier xdut.xamp" >> noise_setup.txt
echo "sampled xdut.xsin xdut.xsfb rin" >> noise_setup.txt

* Blocks of the contributors. The extraction renumbers the core's devices,
* so the script places each one by the nets that the expanded listing gives.
echo "core xdut.xamp.xcore" >> noise_setup.txt
echo "bias xdut.xamp.xbias" >> noise_setup.txt
echo "switches xdut.xsin xdut.xsrp xdut.xsrm xdut.xsrn xdut.xsfb xdut.xmdummy xdut.xmleak xdut.xamp.xmcon xdut.xamp.xmcop xdut.xamp.xmcvn xdut.xamp.xmcvp xnext xnref" >> noise_setup.txt
echo "logic xdut.xctrl" >> noise_setup.txt
echo "sources rin rcmx rrefp rrefm rrefn rphi1 rphi1e rphi2 rnx rnxb rnr rnrb" >> noise_setup.txt
listing e > noise_devices.txt

* -----------------------------------------------------------------------------
* Phase 1, noise held on Cs
* -----------------------------------------------------------------------------

noise v(xdut.x, xdut.cb) vin_s dec 20 1k 100G 1
setplot previous
write noise_phase1.raw

* -----------------------------------------------------------------------------
* Phase 2, output noise over the closed-loop gain of 2
* -----------------------------------------------------------------------------

alterparam sample=0
reset
noise v(vout) vin_s dec 20 1k 100G 1
setplot previous
write noise_phase2.raw
.endc
.end
