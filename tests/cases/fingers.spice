* cell, extracted by Magic
.subckt cell vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X3 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=0.15
X4 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.3
X5 y cb sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X6 y cb sky130_fd_pr__cap_mim_m3_1 l=3
+ w=3
Cw0 y vss 1.5e-15
Cw1 a vss 2e-16
.ends cell
