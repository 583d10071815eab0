* pair, extracted by Magic
.subckt pair a b out vdd vss
X0 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 tail a out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 out b tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 vdd vdd out vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.58 ps=4.58
+ w=2 l=1
X6 out vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.3 ps=2.6 w=2 l=1
X7 tail vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cw0 out a 1.5e-15
Cw1 tail vss 2.0e-15
.ends pair
