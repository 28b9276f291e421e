* =============================================================================
* stage_env_driven.sp  references, clocks and next-stage load, kit-driven
* =============================================================================
* As stage_env.sp, but with the stage's clocks driven by kit buffers, the next
* stage's switches by a kit buffer and inverter, and the references held by a
* decoupling capacitor behind 10 ohm of wiring, as a converter's own clock
* tree and reference buffer give them. Needs .param tper and tp2 from the
* deck, a supply on vdd with IREF on iref, and the kit cells
* sky130_fd_sc_hd__buf_2, buf_8 and inv_4. The trim bench runs its sequence of
* residues spread over the range in it.

* references, 1 ohm into 50 pF, then 10 ohm to each pin
Vcmx_s  vcmx_s  0 0.80
Rcmx_s  vcmx_s  vcmx_d  1
Ccmx    vcmx_d  0 50p
Rcmx    vcmx_d  vcmx  10
Vrefp_s vrefp_s 0 1.05
Rrefp_s vrefp_s vrefp_d 1
Crefp   vrefp_d 0 50p
Rrefp   vrefp_d vrefp 10
Vrefm_s vrefm_s 0 0.85
Rrefm_s vrefm_s vrefm_d 1
Crefm   vrefm_d 0 50p
Rrefm   vrefm_d vrefm 10
Vrefn_s vrefn_s 0 0.65
Rrefn_s vrefn_s vrefn_d 1
Crefn   vrefn_d 0 50p
Rrefn   vrefn_d vrefn 10

* clocks, 0.2 ns edges into buf_2; 50% points at the inputs as in stage_env.sp
Vphi1_s  phi1_s  0 pulse(0 {vdd} -0.1n 0.2n 0.2n 47.3n {tper})
xbphi1   phi1_s  0 0 vdd vdd phi1  sky130_fd_sc_hd__buf_2
Vphi1e_s phi1e_s 0 pulse(0 {vdd} -0.1n 0.2n 0.2n 46.3n {tper})
xbphi1e  phi1e_s 0 0 vdd vdd phi1e sky130_fd_sc_hd__buf_2
Vphi2_s  phi2_s  0 pulse(0 {vdd} 49.9n 0.2n 0.2n {tp2-0.2n} {tper})
xbphi2   phi2_s  0 0 vdd vdd phi2  sky130_fd_sc_hd__buf_2

* next stage: sampling switch on phi2, held at vnpre (from the deck) on phi1,
* each switch's enable from buf_8 and its complement from inv_4
Vnx_s    nx_s    0 pulse(0 {vdd} 49.9n 0.2n 0.2n {tp2-0.2n} {tper})
xbnx     nx_s    0 0 vdd vdd nx    sky130_fd_sc_hd__buf_8
xbnxb    nx_s    0 0 vdd vdd nxb   sky130_fd_sc_hd__inv_4
Vnr_s    nr_s    0 pulse(0 {vdd} -0.1n 0.2n 0.2n 47.3n {tper})
xbnr     nr_s    0 0 vdd vdd nr    sky130_fd_sc_hd__buf_8
xbnrb    nr_s    0 0 vdd vdd nrb   sky130_fd_sc_hd__inv_4
xnext    vout  nload nx nxb vdd 0 elacas_switch
xnref    vnpre nload nr nrb vdd 0 elacas_switch
XCnext   nload 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
