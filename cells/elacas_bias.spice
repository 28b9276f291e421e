* =============================================================================
* elacas_bias.spice  bias mirrors and reference levels
* =============================================================================
* Each level is a diode replica at its stage's current density, stacked on a
* poly resistor that adds the tail's headroom. IREF is constant, so the shift
* holds over temperature and supply, where a triode device's drop rose 0.1 to
* 0.2 V at 125 C.

.subckt elacas_bias iref vbn vb vb3 vbc iout vdd vss

* reference
XMR     iref   iref   vss    vss  sky130_fd_pr__nfet_01v8 W=10     L=1     nf=1  ad=2.9     as=2.9     pd=20.58   ps=20.58   $ sinks IREF at 1 uA/um
XMN1    pd     iref   vss    vss  sky130_fd_pr__nfet_01v8 W=10     L=1     nf=1  ad=2.9     as=2.9     pd=20.58   ps=20.58  
XMPD    pd     pd     vdd    vdd  sky130_fd_pr__pfet_01v8 W=8      L=1     nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58  

* tail gate line
XMPN    vbn    pd     vdd    vdd  sky130_fd_pr__pfet_01v8 W=32     L=1     nf=4  ad=9.28    as=9.28    pd=66.32   ps=66.32   $ 40 uA, charges the tails' 35 pF of gate within 0.6 us of power-up
XMRN    vbn    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=180    L=1     nf=12 ad=52.2    as=52.2    pd=366.96  ps=366.96  $ 0.22 uA/um, the density of every tail, for a Vdsat near 55 mV

* vb
XMPB    vb     pd     vdd    vdd  sky130_fd_pr__pfet_01v8 W=8      L=1     nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 10 uA
XMVB    vb     vb     vbs    vss  sky130_fd_pr__nfet_01v8 W=15     L=3     nf=2  ad=4.35    as=4.35    pd=31.16   ps=31.16   $ OTA2 pair density
XRVB    vbs    vss    vss  sky130_fd_pr__res_high_po w=0.35 l=15                                         $ 16 kohm, GMF's tail at about 0.13 V

* vb3
XMPB3   vb3    pd     vdd    vdd  sky130_fd_pr__pfet_01v8 W=8      L=1     nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 10 uA
XMVB3   vb3    vb3    vb3s   vss  sky130_fd_pr__nfet_01v8 W=1.42   L=0.5   nf=1  ad=0.412   as=0.412   pd=3.42    ps=3.42    $ OTA3 pair density
XRVB3   vb3s   vss    vss  sky130_fd_pr__res_high_po w=0.35 l=11                                         $ 12 kohm

* vbc
XMPBC   vbc    pd     vdd    vdd  sky130_fd_pr__pfet_01v8 W=32     L=1     nf=4  ad=9.28    as=9.28    pd=66.32   ps=66.32   $ 40 uA, so vbc recovers from the step's kick in tens of ns
XMVBC   vbc    vbc    vbcs   vss  sky130_fd_pr__nfet_01v8 W=16     L=0.5   nf=2  ad=4.64    as=4.64    pd=33.16   ps=33.16   $ GMO cascode density
XRVBC   vbcs   vss    vss  sky130_fd_pr__res_high_po w=0.35 l=6.7                                        $ 7.5 kohm, cascode sources near 0.3 V at every corner

* standing current into the output
* At a 1.3 V output and 1.7 V the PMOS output devices of GMO and GMF deliver
* up to 60 uA less than their cascodes sink, which steered OTA3's code-0 tail
* fully at ss_cold. This current takes a little more than the middle of that
* share, because the mismatch samples that fail ask for more source current.
XMPO    iout   pd     vdd    vdd  sky130_fd_pr__pfet_01v8 W=36     L=1     nf=4  ad=10.44   as=10.44   pd=74.32   ps=74.32   $ 45 uA

* decoupling
XCN  vbn vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ 1 pF, holds vbn against tail kicks
XCB  vb  vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ OTA2's Miller Cgd couples v2 onto vb
XCB3 vb3 vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XCBC vbc vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

.ends elacas_bias
