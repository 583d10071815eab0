* SWITCH PRIMITIVES

.subckt mdac_array_tg a b on onb vdd vss wn=1 wp=2
* LVT on both sides: the switched nodes sit between 0.5 and 1.3 V
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt mdac_array_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
.ends

.subckt mdac_array_nand a b y vdd vss
xmn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, 2x
xmn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* DAC HALF-UNITS

.subckt mdac_array_unit top vin out hi lo ps psb pr prb hib lo_on vdd vss
xcs top bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ half-unit, 98 fF
xps vin bot ps psb vdd vss mdac_array_tg wn=1 wp=2 $ 100 fF per gate keeps tau under 1 ns
xpr out bot pr prb vdd vss mdac_array_tg wn=1 wp=2
xmhi bot hib hi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refp at 1.3 V needs only a PMOS
xmlo bot lo_on lo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refn at 0.5 V needs only an NMOS
.ends

.subckt mdac_array_unit_cm top vin out vcm ps psb pr prb pa pab vdd vss
xcs top bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ sixth half-unit, held at vcm in amplify
xps vin bot ps psb vdd vss mdac_array_tg wn=1 wp=2
xpr out bot pr prb vdd vss mdac_array_tg wn=1 wp=2
xpa vcm bot pa pab vdd vss mdac_array_tg wn=1 wp=2
.ends

* ONE SIDE

.subckt mdac_array_side vin sum out refp refn vcm hib1 hib2 hib3 hib4 hib5 lo1 lo2 lo3 lo4 lo5
+ ps psb pe peb pr prb pa pab pz pzb vdd vss
xu1 top vin out refp refn ps psb pr prb hib1 lo1 vdd vss mdac_array_unit
xu2 top vin out refp refn ps psb pr prb hib2 lo2 vdd vss mdac_array_unit
xu3 top vin out refp refn ps psb pr prb hib3 lo3 vdd vss mdac_array_unit
xu4 top vin out refp refn ps psb pr prb hib4 lo4 vdd vss mdac_array_unit
xu5 top vin out refp refn ps psb pr prb hib5 lo5 vdd vss mdac_array_unit
xu6 top vin out vcm ps psb pr prb pa pab vdd vss mdac_array_unit_cm

* feedback pair
xcf1 sum out sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Cf = 2 half-units, gain of 3
xcf2 sum out sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* top plates carry 600 fF, so these are wider than the unit switches
xpe vcm top pe peb vdd vss mdac_array_tg wn=4 wp=8
xpa sum top pa pab vdd vss mdac_array_tg wn=4 wp=8
xpz sum out pz pzb vdd vss mdac_array_tg wn=2 wp=4 $ reset tau near 1 ns against 200 fF
* In the Cf reset the output is held at vcm as well, so the OTA sees no loop that could ring and
* the summing node opens pz at vcm whatever residue came before.
xpv out vcm pz pzb vdd vss mdac_array_tg wn=4 wp=8 $ tau under pz/9 with the OTA and CMFB on the output
.ends

* DAC GATING
* Unit i joins refp on the p side and refn on the n side when t(i) is high in amplify.

.subckt mdac_array_gate t pa hib_p lo_p hib_n lo_n vdd vss
xinv t tb vdd vss mdac_array_inv
xup pa t hib_p vdd vss mdac_array_nand
xdn pa tb hib_n vdd vss mdac_array_nand
xlop hib_n lo_p vdd vss mdac_array_inv
xlon hib_p lo_n vdd vss mdac_array_inv
.ends

.subckt mdac_array vinp vinn sump sumn outp outn refp refn vcm t1 t2 t3 t4 t5
+ ps psb pe peb pr prb pa pab pz pzb vdd vss
xg1 t1 pa hp1 lp1 hn1 ln1 vdd vss mdac_array_gate
xg2 t2 pa hp2 lp2 hn2 ln2 vdd vss mdac_array_gate
xg3 t3 pa hp3 lp3 hn3 ln3 vdd vss mdac_array_gate
xg4 t4 pa hp4 lp4 hn4 ln4 vdd vss mdac_array_gate
xg5 t5 pa hp5 lp5 hn5 ln5 vdd vss mdac_array_gate

xsidep vinp sump outp refp refn vcm hp1 hp2 hp3 hp4 hp5 lp1 lp2 lp3 lp4 lp5
+ ps psb pe peb pr prb pa pab pz pzb vdd vss mdac_array_side
xsiden vinn sumn outn refp refn vcm hn1 hn2 hn3 hn4 hn5 ln1 ln2 ln3 ln4 ln5
+ ps psb pe peb pr prb pa pab pz pzb vdd vss mdac_array_side
.ends
