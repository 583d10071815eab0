.subckt comparator inp inn thp thn clk q qb vdd vss

* PREAMPLIFIER
* The two input pairs sit in a static stage ahead of the StrongARM latch. With
* the pairs on the clocked tail, every strobe formed their channels afresh and
* pulled each gate by a charge set by its own voltage, which moved the outer
* thresholds by over 100 mV through the shared bus.
* Side a carries inn and thp, side b carries inp and thn, so pa rises when
* (inp - inn) exceeds (thp - thn). One shared tail keeps the trip point
* symmetric whatever the pairs' nonlinearity.
* long triode tail near 1 uA, gate on vdd because the cell has no bias input
xm1 tail vdd tailm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second half of the tail, W=0.42 at L=20 does not converge at ss
xm2 tailm vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W*L = 8 um2 for offset
xm3 pb inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W*L = 8 um2 for offset
xm4 pb thn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W*L = 8 um2 for offset
xm5 pa inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W*L = 8 um2 for offset
xm6 pa thp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* triode load near 400 kOhm, gain 1.7 to 6
xm7 pa vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* triode load near 400 kOhm, gain 1.7 to 6
xm8 pb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STRONGARM LATCH
* short for speed
xm9 ltail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=0.5 for offset, divided by the preamplifier gain
xm10 da pa ltail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=0.5 for offset, divided by the preamplifier gain
xm11 db pb ltail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short for regeneration speed
xm12 xa xb da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short for regeneration speed
xm13 xb xa db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short for regeneration speed
xm14 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short for regeneration speed
xm15 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* Precharge the input drains too, so no decision is carried into the next strobe.
* minimum width, reset has all of clk low
xm16 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, reset has all of clk low
xm17 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, reset has all of clk low
xm18 da clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, reset has all of clk low
xm19 db clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* The latch outputs see only these equal inverters, whose outputs are low in
* every reset. Driving the SR latch directly loaded xa and xb by the held
* state and gave hysteresis.
* minimum size, light load
xm20 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, light load
xm21 ya xa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size, light load
xm22 yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, light load
xm23 yb xb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* NOR pair, ya sets q and yb resets it
* two in series, twice the inverter pull-up
xm24 pq yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two in series, twice the inverter pull-up
xm25 q qb pq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum size, light load
xm26 q yb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size, light load
xm27 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two in series, twice the inverter pull-up
xm28 pqb ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two in series, twice the inverter pull-up
xm29 qb q pqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum size, light load
xm30 qb ya vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size, light load
xm31 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
