rajcyclicradix MDAC residue gain and DAC levels
* Digits are forced so that residues reach 0.75 V. Each mini-conversion is a sample
* step and two cycles: cycle 1 gives the gain and the six DAC levels, cycle 2 the gain
* after a Cf reset that follows a resample phase.
.param video=1
.param tclk={video > 0.5 ? 250n : 1u}
.param tedge=1n
.param tlogic=1.5n
.param t0={4*tclk + tclk/2 + tlogic}
.param tconv={6*tclk}
.param tstop={t0 + 12*tconv + tclk}
.param vcmin=0.9
.param rsource=500

.include ../levels/mdac_core.spice
.include ../levels/subadc.spice

* SOURCE MODEL
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 20
vrefn refn_src 0 0.5
rrefn refn_src refn 20
ibias_src vdd_src ibias 10u
rbias_src vdd_src ibias 10meg
vclk clk_src 0 pulse(0 {vdd} {tclk/2 - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_src clk 50
vspeed speed_src 0 {video*vdd}
rspeed speed_src speed 1k
vrst rst_src 0 pwl(0 0 {2*tclk} 0 {2*tclk + tedge} {vdd})
rrst rst_src rst_n 1k

* SEQUENCER STAND-IN
* The registered word follows each rising clock edge by the bridge delay, one sample step
* and two cycles. Before t0 the word holds the first sample period, whose decision and
* resample hold end in the first 30 ns.
vsamp samp_src 0 pwl(0 {vdd} {2*tclk} {vdd} {2*tclk + tedge} 0 {6*tclk - tedge} 0 {6*tclk} {vdd}) td={t0} r=0
vamp amp_src 0 pwl(0 0 {2*tclk} 0 {2*tclk + tedge} {vdd} {3*tclk} {vdd} {3*tclk + tedge} 0
+ {4*tclk} 0 {4*tclk + tedge} {vdd} {5*tclk} {vdd} {5*tclk + tedge} 0 {6*tclk} 0) td={t0} r=0
vres res_src 0 pwl(0 0 {3*tclk} 0 {3*tclk + tedge} {vdd} {4*tclk} {vdd} {4*tclk + tedge} 0
+ {5*tclk} 0 {5*tclk + tedge} {vdd} {6*tclk - tedge} {vdd} {6*tclk} 0) td={t0} r=0
vfirst first_src 0 pwl(0 {vdd} {tclk} {vdd} {tclk + tedge} 0 {2*tclk} 0 {2*tclk + tedge} {vdd}
+ {3*tclk} {vdd} {3*tclk + tedge} 0 {4*tclk} 0 {4*tclk + tedge} {vdd} {5*tclk} {vdd} {5*tclk + tedge} 0
+ {6*tclk - tedge} 0 {6*tclk} {vdd}) td={t0} r=0
vsamp_held samp_held_src 0 pwl(0 {vdd} {3*tclk} {vdd} {3*tclk + tedge} 0 {6*tclk - tedge} 0 {6*tclk} {vdd}) td={t0} r=0
vres_held res_held_src 0 pwl(0 {vdd} {tclk} {vdd} {tclk + tedge} 0 {3*tclk} 0 {3*tclk + tedge} {vdd}
+ {6*tclk} {vdd}) td={t0} r=0
vparity parity_src 0 pulse(0 {vdd} {tclk/2 + tlogic} {tedge} {tedge} {tclk - tedge} {2*tclk})
rsamp samp_src samp 100
ramp amp_src amp 100
rres res_src res 100
rfirst first_src first 100
rsamp_held samp_held_src samp_held 100
rres_held res_held_src res_held 100
rparity parity_src parity 100

* INPUTS AND FORCED DIGITS
vdiff vd 0 pwl(0 -0.41667
+ {t0 + 0*tconv + 2.5*tclk} -0.41667 {t0 + 0*tconv + 2.5*tclk + 20n} -0.78
+ {t0 + 1*tconv + 2.5*tclk} -0.78 {t0 + 1*tconv + 2.5*tclk + 20n} -0.15
+ {t0 + 2*tconv + 2.5*tclk} -0.15 {t0 + 2*tconv + 2.5*tclk + 20n} -0.65
+ {t0 + 3*tconv + 2.5*tclk} -0.65 {t0 + 3*tconv + 2.5*tclk + 20n} 0.11667
+ {t0 + 4*tconv + 2.5*tclk} 0.11667 {t0 + 4*tconv + 2.5*tclk + 20n} -0.38333
+ {t0 + 5*tconv + 2.5*tclk} -0.38333 {t0 + 5*tconv + 2.5*tclk + 20n} 0.38333
+ {t0 + 6*tconv + 2.5*tclk} 0.38333 {t0 + 6*tconv + 2.5*tclk + 20n} -0.11667
+ {t0 + 7*tconv + 2.5*tclk} -0.11667 {t0 + 7*tconv + 2.5*tclk + 20n} 0.65
+ {t0 + 8*tconv + 2.5*tclk} 0.65 {t0 + 8*tconv + 2.5*tclk + 20n} 0.15
+ {t0 + 9*tconv + 2.5*tclk} 0.15 {t0 + 9*tconv + 2.5*tclk + 20n} 0.78
+ {t0 + 10*tconv + 2.5*tclk} 0.78 {t0 + 10*tconv + 2.5*tclk + 20n} 0.41667)

vdigit digit 0 pwl(0 -5
+ {t0 + 0*tconv + 4*tclk} -5 {t0 + 0*tconv + 4*tclk + 1n} 5
+ {t0 + 1*tconv + 2*tclk} 5 {t0 + 1*tconv + 2*tclk + 1n} -5
+ {t0 + 1*tconv + 4*tclk} -5 {t0 + 1*tconv + 4*tclk + 1n} -3
+ {t0 + 2*tconv + 2*tclk} -3 {t0 + 2*tconv + 2*tclk + 1n} -3
+ {t0 + 2*tconv + 4*tclk} -3 {t0 + 2*tconv + 4*tclk + 1n} 5
+ {t0 + 3*tconv + 2*tclk} 5 {t0 + 3*tconv + 2*tclk + 1n} -3
+ {t0 + 3*tconv + 4*tclk} -3 {t0 + 3*tconv + 4*tclk + 1n} -5
+ {t0 + 4*tconv + 2*tclk} -5 {t0 + 4*tconv + 2*tclk + 1n} -1
+ {t0 + 4*tconv + 4*tclk} -1 {t0 + 4*tconv + 4*tclk + 1n} 5
+ {t0 + 5*tconv + 2*tclk} 5 {t0 + 5*tconv + 2*tclk + 1n} -1
+ {t0 + 5*tconv + 4*tclk} -1 {t0 + 5*tconv + 4*tclk + 1n} -5
+ {t0 + 6*tconv + 2*tclk} -5 {t0 + 6*tconv + 2*tclk + 1n} 1
+ {t0 + 6*tconv + 4*tclk} 1 {t0 + 6*tconv + 4*tclk + 1n} 5
+ {t0 + 7*tconv + 2*tclk} 5 {t0 + 7*tconv + 2*tclk + 1n} 1
+ {t0 + 7*tconv + 4*tclk} 1 {t0 + 7*tconv + 4*tclk + 1n} -5
+ {t0 + 8*tconv + 2*tclk} -5 {t0 + 8*tconv + 2*tclk + 1n} 3
+ {t0 + 8*tconv + 4*tclk} 3 {t0 + 8*tconv + 4*tclk + 1n} 5
+ {t0 + 9*tconv + 2*tclk} 5 {t0 + 9*tconv + 2*tclk + 1n} 3
+ {t0 + 9*tconv + 4*tclk} 3 {t0 + 9*tconv + 4*tclk + 1n} -5
+ {t0 + 10*tconv + 2*tclk} -5 {t0 + 10*tconv + 2*tclk + 1n} 5
+ {t0 + 10*tconv + 4*tclk} 5 {t0 + 10*tconv + 4*tclk + 1n} 3
+ {t0 + 11*tconv + 2*tclk} 3 {t0 + 11*tconv + 2*tclk + 1n} 5
+ {t0 + 11*tconv + 4*tclk} 5 {t0 + 11*tconv + 4*tclk + 1n} -5)
bvinp vinp_src 0 v={vcmin + v(vd)/2}
bvinn vinn_src 0 v={vcmin - v(vd)/2}
rvinp vinp_src vinp {rsource}
rvinn vinn_src vinn {rsource}
* thermometer lines from the digit, n = (c + 5)/2 comparators high
bt1 t1_src 0 v={v(digit) > -4 ? vdd : 0}
bt2 t2_src 0 v={v(digit) > -2 ? vdd : 0}
bt3 t3_src 0 v={v(digit) > 0 ? vdd : 0}
bt4 t4_src 0 v={v(digit) > 2 ? vdd : 0}
bt5 t5_src 0 v={v(digit) > 4 ? vdd : 0}
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k
rt5 t5_src t5 1k

* DUT
* The sub-ADC is the real load on the outputs and vcm; its decisions are not used.
xbias ibias speed vbn vbnc vbp vbpc vbref vdd 0 bias
xclkgen samp amp res first samp_held res_held parity speed rst_n
+ ps psb pe peb pr prb pa pab pz pzb pc p1 p1b p2 p2b pst pstb vdd 0 clkgen
xcore vinp vinn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb
+ p1 p1b p2 p2b pst pstb vbn vbnc vbp vbpc vbref vdd 0 mdac_core
xsubadc vinp vinn outp outn refp refn vcm ps psb pr prb pc q1 q2 q3 q4 q5 vdd 0 subadc

.save v(vinp) v(vinn) v(outp) v(outn) v(pa) v(samp) v(res) v(digit) v(vdd)
.tran 1n {tstop} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata mdac.txt v(vinp) v(vinn) v(outp) v(outn) v(pa) v(samp) v(res) v(digit) v(vdd)
.endc
.end
