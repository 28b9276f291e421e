* layout_coupling.spice  hand-written core in the form of the merged extraction
.subckt elacas_core x vout vbc vss
X0 vout vbc oo vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=8 ad=37 as=37 pd=260 ps=260
X1 vout vbc fo vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=4 ad=24 as=24 pd=170 ps=170
Cw0 oo vout 3e-15
Cw1 vout oo 1.5f
Cw2 fo vout 0.25f
Cw3 oo x 9e-15
Cw4 fo oo 6e-15
Cw5 vout vss
+ 4e-14
.ends elacas_core
.subckt elacas_other oo vout
Cw0 oo vout 1e-12
.ends elacas_other
