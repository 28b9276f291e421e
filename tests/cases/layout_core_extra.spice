* layout_core_extra.spice  small core: one pair with odd nf, a tail, a clamp
.subckt elacas_core x vcmx v1 vbn vdd vss
XM1A    o1d    x      o1t    vss  sky130_fd_pr__nfet_01v8 W=6      L=1     nf=3
XM1B    v1     vcmx   o1t    vss  sky130_fd_pr__nfet_01v8 W=6      L=1     nf=3
XM1C    o1d    o1d    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4      L=1     nf=1
XM1D    v1     o1d    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4      L=1     nf=1
XM1T    o1t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=48     L=1     nf=2
XCL1    v1     vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=2      L=0.5   nf=1
.ends elacas_core
