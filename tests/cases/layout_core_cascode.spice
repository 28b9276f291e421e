* layout_core_cascode.spice  small GMO with its output cascode
.subckt elacas_core x vcmx vout vbc vbn vdd vss
XMOA    od     vcmx   ot     vss  sky130_fd_pr__nfet_01v8 W=8      L=0.5   nf=2
XMOB    oo     x      ot     vss  sky130_fd_pr__nfet_01v8 W=8      L=0.5   nf=2
XMOCA   odc    vbc    od     vss  sky130_fd_pr__nfet_01v8 W=8      L=0.5   nf=2
XMOCB   vout   vbc    oo     vss  sky130_fd_pr__nfet_01v8 W=8      L=0.5   nf=2
XMOPA   odc    odc    vdd    vdd  sky130_fd_pr__pfet_01v8 W=8      L=0.5   nf=2
XMOPB   vout   odc    vdd    vdd  sky130_fd_pr__pfet_01v8 W=8      L=0.5   nf=2
XMOT    ot     vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=16     L=1     nf=2
.ends elacas_core
