* layout_coupling_truncated.spice  hand-written core in the form of the merged extraction, cut off before its end
.subckt elacas_core x vout vbc vss
X0 vout vbc oo vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=8 ad=37 as=37 pd=260 ps=260
Cw0 oo vout 3e-15
