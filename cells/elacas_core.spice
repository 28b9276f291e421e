* =============================================================================
* elacas_core.spice  cascade, feedforward transconductors, trim
* =============================================================================
* Every path inverts from x to vout: OTA1 (+), OTA2 (+), OTA3 (-); GMF (-);
* GMO (-). Each inverting input sits on the output-side device, which the
* cascode isolates in GMF and GMO. Tails run in weak inversion because the
* OTA1 and GMO tails sit only about 0.1 V above vss at ss_cold.

.subckt elacas_core x vcmx v1 v2 vout vb vb3 vbc vbn tr0 tr1 tr2 tr0_b tr1_b tr2_b vdd vss

* -----------------------------------------------------------------------------
* OTA1, first stage
* -----------------------------------------------------------------------------
XM1A    o1d    x      o1t    vss  sky130_fd_pr__nfet_01v8 W=12     L=3     nf=2  ad=3.48    as=3.48    pd=25.16   ps=25.16   $ X on the diode side: no Miller on X
XM1B    v1     vcmx   o1t    vss  sky130_fd_pr__nfet_01v8 W=12     L=3     nf=2  ad=3.48    as=3.48    pd=25.16   ps=25.16   $ L = 3 for a stage gain near 160
XM1C    o1d    o1d    vdd    vdd  sky130_fd_pr__pfet_01v8 W=8      L=1     nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ dense for a fast mirror: x reaches v1 through it
XM1D    v1     o1d    vdd    vdd  sky130_fd_pr__pfet_01v8 W=8      L=1     nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58  
XM1T    o1t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=94.5   L=1     nf=8  ad=27.4    as=27.4    pd=193.64  ps=193.64 $ 21 uA at 0.22 uA/um, like every tail, for a Vdsat near 55 mV

* -----------------------------------------------------------------------------
* OTA2, second stage
* -----------------------------------------------------------------------------
XM2A    o2d    v1     o2t    vss  sky130_fd_pr__nfet_01v8 W=12     L=3     nf=2  ad=3.48    as=3.48    pd=25.16   ps=25.16   $ same circuit as OTA1
XM2B    v2     vb     o2t    vss  sky130_fd_pr__nfet_01v8 W=12     L=3     nf=2  ad=3.48    as=3.48    pd=25.16   ps=25.16  
XM2C    o2d    o2d    vdd    vdd  sky130_fd_pr__pfet_01v8 W=8      L=1     nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58  
XM2D    v2     o2d    vdd    vdd  sky130_fd_pr__pfet_01v8 W=8      L=1     nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58  
XM2T    o2t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=94.5   L=1     nf=8  ad=27.4    as=27.4    pd=193.64  ps=193.64

* -----------------------------------------------------------------------------
* OTA3, trimmed output stage of the cascade
* -----------------------------------------------------------------------------
XM3A    o3d    vb3    o3t    vss  sky130_fd_pr__nfet_01v8 W=9.6    L=0.5   nf=2  ad=2.784   as=2.784   pd=19.78   ps=19.78   $ vb3 replica density (7 uA/um) at the code-7 tail
XM3B    vout   v2     o3t    vss  sky130_fd_pr__nfet_01v8 W=9.6    L=0.5   nf=2  ad=2.784   as=2.784   pd=19.78   ps=19.78   $ v2 on the output side
XM3C    o3d    o3d    vdd    vdd  sky130_fd_pr__pfet_01v8 W=51.2   L=0.5   nf=3  ad=14.85   as=14.85   pd=104.14  ps=104.14 
XM3D    vout   o3d    vdd    vdd  sky130_fd_pr__pfet_01v8 W=51.2   L=0.5   nf=3  ad=14.85   as=14.85   pd=104.14  ps=104.14 

* tail, I3 = (0.7 + 0.1 code) I3nom in 6.6 uA units. The code-0 tail must
* source the GMO and GMF mirror error at a 1.3 V output plus three sigma of
* the offset currents of GMO, GMF and OTA1 times gmo, or OTA3 steers fully
* and the DC gain collapses. Fourteen base units hold every mismatch sample
* at ss_cold, where twelve left one of thirty at 77 dB.
XM3T0   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3   $ base, 0.7 of I3nom
XM3T1   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T2   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T3   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T4   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T5   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T6   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T7   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T8   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T9   o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T10  o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T11  o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T12  o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3T13  o3t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B00  o3t    g3b0   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3   $ bit 0
XM3B01  o3t    g3b0   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B10  o3t    g3b1   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3   $ bit 1
XM3B11  o3t    g3b1   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B12  o3t    g3b1   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B13  o3t    g3b1   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B20  o3t    g3b2   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3   $ bit 2
XM3B21  o3t    g3b2   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B22  o3t    g3b2   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B23  o3t    g3b2   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B24  o3t    g3b2   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B25  o3t    g3b2   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B26  o3t    g3b2   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XM3B27  o3t    g3b2   vss    vss  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2  ad=8.66    as=8.66    pd=60.3    ps=60.3  
XMS0P   g3b0   tr0    vbn    vss  sky130_fd_pr__nfet_01v8 W=1      L=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ gate switch
XMS0N   g3b0   tr0_b  vss    vss  sky130_fd_pr__nfet_01v8 W=1      L=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58   
XMS1P   g3b1   tr1    vbn    vss  sky130_fd_pr__nfet_01v8 W=1      L=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ gate switch
XMS1N   g3b1   tr1_b  vss    vss  sky130_fd_pr__nfet_01v8 W=1      L=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58   
XMS2P   g3b2   tr2    vbn    vss  sky130_fd_pr__nfet_01v8 W=1      L=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ gate switch
XMS2N   g3b2   tr2_b  vss    vss  sky130_fd_pr__nfet_01v8 W=1      L=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58   

* -----------------------------------------------------------------------------
* GMF, feedforward from v1
* -----------------------------------------------------------------------------
XMFA    fd     vb     ft     vss  sky130_fd_pr__nfet_01v8 W=84     L=0.5   nf=4  ad=24.36   as=24.36   pd=170.32  ps=170.32    $ gm/Id near 14 at 210 uA
XMFB    fo     v1     ft     vss  sky130_fd_pr__nfet_01v8 W=84     L=0.5   nf=4  ad=24.36   as=24.36   pd=170.32  ps=170.32  
XMFCA   fdc    vbc    fd     vss  sky130_fd_pr__nfet_01v8 W=84     L=0.5   nf=4  ad=24.36   as=24.36   pd=170.32  ps=170.32   $ cascodes keep Cgd off v1 and vout
XMFCB   vout   vbc    fo     vss  sky130_fd_pr__nfet_01v8 W=84     L=0.5   nf=4  ad=24.36   as=24.36   pd=170.32  ps=170.32  
XMFPA   fdc    fdc    vdd    vdd  sky130_fd_pr__pfet_01v8 W=158    L=0.5   nf=8  ad=45.82   as=45.82   pd=320.64  ps=320.64  
XMFPB   vout   fdc    vdd    vdd  sky130_fd_pr__pfet_01v8 W=158    L=0.5   nf=8  ad=45.82   as=45.82   pd=320.64  ps=320.64  
XMFT    ft     vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=1890   L=1     nf=126 ad=548.1   as=548.1   pd=3816.5  ps=3816.5  $ 420 uA, under 0.9 of GMO's tail with OTA3 at code 7

* -----------------------------------------------------------------------------
* GMO, feedforward from x
* -----------------------------------------------------------------------------
XMOA    od     vcmx   ot     vss  sky130_fd_pr__nfet_01v8 W=176    L=0.5   nf=22 ad=51.04   as=51.04   pd=358.32  ps=358.32  $ wide for a low Vgs: the tail has under 0.1 V at ss_cold
XMOB    oo     x      ot     vss  sky130_fd_pr__nfet_01v8 W=176    L=0.5   nf=22 ad=51.04   as=51.04   pd=358.32  ps=358.32 
XMOCA   odc    vbc    od     vss  sky130_fd_pr__nfet_01v8 W=128    L=0.5   nf=8  ad=37.12   as=37.12   pd=260.64  ps=260.64 
XMOCB   vout   vbc    oo     vss  sky130_fd_pr__nfet_01v8 W=128    L=0.5   nf=8  ad=37.12   as=37.12   pd=260.64  ps=260.64 
XMOPA   odc    odc    vdd    vdd  sky130_fd_pr__pfet_01v8 W=240    L=0.5   nf=16 ad=69.6    as=69.6    pd=489.28  ps=489.28  $ mirror pole near 450 MHz
XMOPB   vout   odc    vdd    vdd  sky130_fd_pr__pfet_01v8 W=240    L=0.5   nf=16 ad=69.6    as=69.6    pd=489.28  ps=489.28  $ sets most of GL
XMOT    ot     vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=3420   L=1     nf=228 ad=991.8   as=991.8   pd=6906    ps=6906  $ 760 uA, sets wu and keeps R8 with OTA3 at code 7

.ends elacas_core
