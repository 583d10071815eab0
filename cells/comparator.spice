.subckt comparator inp inn thp thn clk q qb vdd vss

* PREAMPLIFIER
* Each input device has its own poly resistor to the shared tail, so the side currents
* differ by ((inp - inn) - (thp - thn))/R whatever the bus and ladder common modes.
* Plain devices on one tail weigh exponential currents, and the outer trip points then
* moved by twice the common-mode offset. pa rises when (inp - inn) exceeds (thp - thn).

* Tail reference from a poly resistor, so the load drops follow the poly corner and the supply.
* A PMOS source here gave 1.2 to 4.0 uA over the corners, and at ff, 1.98 V, -40 C with slow
* poly the second stage sat at 0.5 V and the latch never decided.
* 400 kOhm, about 2.4 uA at tt
xr0 vdd nref vss sky130_fd_pr__res_high_po w=0.35 l=400
* reference diode
xm2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first stage tail, eight reference units
xm3 tail1 nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45
* second stage tail, four reference units
xm4 tail2 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87

* W*L = 8 um2 for offset
xm5 pb1 inp sinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W*L = 8 um2 for offset
xm6 pb1 thn sthn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W*L = 8 um2 for offset
xm7 pa1 inn sinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W*L = 8 um2 for offset
xm8 pa1 thp sthp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 175 kOhm each, so that a device still conducts 0.3 V below the mean gate
xr1 sinp tail1 vss sky130_fd_pr__res_high_po w=0.35 l=175
xr2 sthn tail1 vss sky130_fd_pr__res_high_po w=0.35 l=175
xr3 sinn tail1 vss sky130_fd_pr__res_high_po w=0.35 l=175
xr4 sthp tail1 vss sky130_fd_pr__res_high_po w=0.35 l=175

* equal to the degeneration for unity gain, 0.7 V drop
xr5 vdd pa1 vss sky130_fd_pr__res_high_po w=0.35 l=175
xr6 vdd pb1 vss sky130_fd_pr__res_high_po w=0.35 l=175

* SECOND STAGE
* W*L = 16 um2 for offset
xm9 pb pa1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* W*L = 16 um2 for offset
xm10 pa pb1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.3 V drop, gain near 8
xr7 vdd pa vss sky130_fd_pr__res_high_po w=0.35 l=150
xr8 vdd pb vss sky130_fd_pr__res_high_po w=0.35 l=150

* STRONGARM LATCH
* short for speed
xm11 ltail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=0.5 for offset, divided by the preamplifier gain
xm12 da pa ltail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=0.5 for offset, divided by the preamplifier gain
xm13 db pb ltail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short for regeneration speed
xm14 xa xb da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short for regeneration speed
xm15 xb xa db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short for regeneration speed
xm16 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short for regeneration speed
xm17 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* Precharge the input drains too, so no decision is carried into the next strobe.
* minimum width, reset has all of clk low
xm18 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, reset has all of clk low
xm19 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, reset has all of clk low
xm20 da clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, reset has all of clk low
xm21 db clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CAPTURE WINDOW
* The decision is passed to a storage node only for the first few ns of each strobe
* and then held as charge. A static SR latch was flipped in long converter runs by the
* simulator itself, at time steps of a few ns with both of its inputs idle, while a
* node held by its capacitance alone has no second state to fall into.
* slow fall, sets the window length
xm22 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fast rise, so the window is ready again soon after the strobe
xm23 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate load of the window delay
xm24 late clkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate load of the window delay
xm25 late clkn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverter
xm26 clkf clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
xm27 clkf clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* window NOR, two in series
xm28 open1 late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* window NOR, two in series
xm29 open clkf open1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum size
xm30 open late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size
xm31 open clkf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
xm32 openb open vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
xm33 openb open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* xa and xb see equal inverters, whose outputs are low in every reset.
* minimum size, light load
xm34 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, light load
xm35 ya xa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size, matches the xa load
xm36 yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, matches the xa load
xm37 yb xb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HOLD
* standard Vt for low leakage over a 2 us hold
xm38 ya open hold vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* standard Vt for low leakage over a 2 us hold
xm39 ya openb hold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long gates store about 30 fF, so the turn-off charge moves hold by little
xm40 qb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long gates store about 30 fF, so the turn-off charge moves hold by little
xm41 qb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the DAC gates and the bridge
xm42 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the DAC gates and the bridge
xm43 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
