* merge_core.spice  hand-written core in the form of Magic's extraction
.subckt core a b g vdd vss
Cw0 a vss 1.5e-15
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=1 ps=5 w=4 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=12 as=0.5 ps=4 w=4 l=0.5
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=100 pd=400 as=1k ps=2k w=4 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
X4 b b vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=1
Cw1 a b 2e-16
.ends core
