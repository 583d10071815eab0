rajcyclicradix MDAC residue gain and DAC levels
* Digits are forced. Each mini-conversion is a sample step and two cycles: cycle 1 gives
* the gain and the six DAC levels, cycle 2 the gain after a Cf reset that follows a
* resample phase.
.param video=1
.param tclk={video > 0.5 ? 250n : 1u}
.param tedge=1n
.param tlogic=1.5n
.param t0={4*tclk + tclk/2 + tlogic}
.param tconv={6*tclk}
.param tstop={t0 + 14*tconv}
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
* Twelve inputs give residues of +-0.25 or +-0.35 V in cycle 1 and cycle 2, two per digit, for the
* gain and the DAC levels; the last two reach +-0.75 V and show compression apart from the gain.
.param vin0=-0.55 vin1=-0.75 vin2=-0.316667 vin3=-0.516667 vin4=-0.016667 vin5=-0.216667 vin6=0.216667 vin7=0.016667 vin8=0.516667 vin9=0.316667 vin10=0.75 vin11=0.55 vin12=-0.416667 vin13=0.416667
.param first0=-5 first1=-5 first2=-3 first3=-3 first4=-1 first5=-1 first6=1 first7=1 first8=3 first9=3 first10=5 first11=5 first12=-5 first13=5
.param second0=3 second1=-1 second2=1 second3=-3 second4=3 second5=-1 second6=1 second7=-3 second8=3 second9=-1 second10=1 second11=-3 second12=5 second13=-5

* Sources are PWL, not behavioural: two groups of B-sources on PWL nodes cost 25 Newton
* iterations a time point against 5 without them.
vvinp vinp_src 0 pwl(0 {vcmin + vin0/2}
+ {t0 + 0*tconv + 2.5*tclk} {vcmin + vin0/2} {t0 + 0*tconv + 2.5*tclk + 20n} {vcmin + vin1/2}
+ {t0 + 1*tconv + 2.5*tclk} {vcmin + vin1/2} {t0 + 1*tconv + 2.5*tclk + 20n} {vcmin + vin2/2}
+ {t0 + 2*tconv + 2.5*tclk} {vcmin + vin2/2} {t0 + 2*tconv + 2.5*tclk + 20n} {vcmin + vin3/2}
+ {t0 + 3*tconv + 2.5*tclk} {vcmin + vin3/2} {t0 + 3*tconv + 2.5*tclk + 20n} {vcmin + vin4/2}
+ {t0 + 4*tconv + 2.5*tclk} {vcmin + vin4/2} {t0 + 4*tconv + 2.5*tclk + 20n} {vcmin + vin5/2}
+ {t0 + 5*tconv + 2.5*tclk} {vcmin + vin5/2} {t0 + 5*tconv + 2.5*tclk + 20n} {vcmin + vin6/2}
+ {t0 + 6*tconv + 2.5*tclk} {vcmin + vin6/2} {t0 + 6*tconv + 2.5*tclk + 20n} {vcmin + vin7/2}
+ {t0 + 7*tconv + 2.5*tclk} {vcmin + vin7/2} {t0 + 7*tconv + 2.5*tclk + 20n} {vcmin + vin8/2}
+ {t0 + 8*tconv + 2.5*tclk} {vcmin + vin8/2} {t0 + 8*tconv + 2.5*tclk + 20n} {vcmin + vin9/2}
+ {t0 + 9*tconv + 2.5*tclk} {vcmin + vin9/2} {t0 + 9*tconv + 2.5*tclk + 20n} {vcmin + vin10/2}
+ {t0 + 10*tconv + 2.5*tclk} {vcmin + vin10/2} {t0 + 10*tconv + 2.5*tclk + 20n} {vcmin + vin11/2}
+ {t0 + 11*tconv + 2.5*tclk} {vcmin + vin11/2} {t0 + 11*tconv + 2.5*tclk + 20n} {vcmin + vin12/2}
+ {t0 + 12*tconv + 2.5*tclk} {vcmin + vin12/2} {t0 + 12*tconv + 2.5*tclk + 20n} {vcmin + vin13/2})
vvinn vinn_src 0 pwl(0 {vcmin - vin0/2}
+ {t0 + 0*tconv + 2.5*tclk} {vcmin - vin0/2} {t0 + 0*tconv + 2.5*tclk + 20n} {vcmin - vin1/2}
+ {t0 + 1*tconv + 2.5*tclk} {vcmin - vin1/2} {t0 + 1*tconv + 2.5*tclk + 20n} {vcmin - vin2/2}
+ {t0 + 2*tconv + 2.5*tclk} {vcmin - vin2/2} {t0 + 2*tconv + 2.5*tclk + 20n} {vcmin - vin3/2}
+ {t0 + 3*tconv + 2.5*tclk} {vcmin - vin3/2} {t0 + 3*tconv + 2.5*tclk + 20n} {vcmin - vin4/2}
+ {t0 + 4*tconv + 2.5*tclk} {vcmin - vin4/2} {t0 + 4*tconv + 2.5*tclk + 20n} {vcmin - vin5/2}
+ {t0 + 5*tconv + 2.5*tclk} {vcmin - vin5/2} {t0 + 5*tconv + 2.5*tclk + 20n} {vcmin - vin6/2}
+ {t0 + 6*tconv + 2.5*tclk} {vcmin - vin6/2} {t0 + 6*tconv + 2.5*tclk + 20n} {vcmin - vin7/2}
+ {t0 + 7*tconv + 2.5*tclk} {vcmin - vin7/2} {t0 + 7*tconv + 2.5*tclk + 20n} {vcmin - vin8/2}
+ {t0 + 8*tconv + 2.5*tclk} {vcmin - vin8/2} {t0 + 8*tconv + 2.5*tclk + 20n} {vcmin - vin9/2}
+ {t0 + 9*tconv + 2.5*tclk} {vcmin - vin9/2} {t0 + 9*tconv + 2.5*tclk + 20n} {vcmin - vin10/2}
+ {t0 + 10*tconv + 2.5*tclk} {vcmin - vin10/2} {t0 + 10*tconv + 2.5*tclk + 20n} {vcmin - vin11/2}
+ {t0 + 11*tconv + 2.5*tclk} {vcmin - vin11/2} {t0 + 11*tconv + 2.5*tclk + 20n} {vcmin - vin12/2}
+ {t0 + 12*tconv + 2.5*tclk} {vcmin - vin12/2} {t0 + 12*tconv + 2.5*tclk + 20n} {vcmin - vin13/2})
rvinp vinp_src vinp {rsource}
rvinn vinn_src vinn {rsource}

* thermometer line i is high when the forced digit exceeds its threshold, n = (c + 5)/2 lines high
.subckt mdac_thermometer out threshold=0
vline out 0 pwl(0 0
+ {t0 + 0*tconv + 2*tclk} {0} {t0 + 0*tconv + 2*tclk + 1n} {vdd*(first0 > threshold)}
+ {t0 + 0*tconv + 4*tclk} {vdd*(first0 > threshold)} {t0 + 0*tconv + 4*tclk + 1n} {vdd*(second0 > threshold)}
+ {t0 + 1*tconv + 2*tclk} {vdd*(second0 > threshold)} {t0 + 1*tconv + 2*tclk + 1n} {vdd*(first1 > threshold)}
+ {t0 + 1*tconv + 4*tclk} {vdd*(first1 > threshold)} {t0 + 1*tconv + 4*tclk + 1n} {vdd*(second1 > threshold)}
+ {t0 + 2*tconv + 2*tclk} {vdd*(second1 > threshold)} {t0 + 2*tconv + 2*tclk + 1n} {vdd*(first2 > threshold)}
+ {t0 + 2*tconv + 4*tclk} {vdd*(first2 > threshold)} {t0 + 2*tconv + 4*tclk + 1n} {vdd*(second2 > threshold)}
+ {t0 + 3*tconv + 2*tclk} {vdd*(second2 > threshold)} {t0 + 3*tconv + 2*tclk + 1n} {vdd*(first3 > threshold)}
+ {t0 + 3*tconv + 4*tclk} {vdd*(first3 > threshold)} {t0 + 3*tconv + 4*tclk + 1n} {vdd*(second3 > threshold)}
+ {t0 + 4*tconv + 2*tclk} {vdd*(second3 > threshold)} {t0 + 4*tconv + 2*tclk + 1n} {vdd*(first4 > threshold)}
+ {t0 + 4*tconv + 4*tclk} {vdd*(first4 > threshold)} {t0 + 4*tconv + 4*tclk + 1n} {vdd*(second4 > threshold)}
+ {t0 + 5*tconv + 2*tclk} {vdd*(second4 > threshold)} {t0 + 5*tconv + 2*tclk + 1n} {vdd*(first5 > threshold)}
+ {t0 + 5*tconv + 4*tclk} {vdd*(first5 > threshold)} {t0 + 5*tconv + 4*tclk + 1n} {vdd*(second5 > threshold)}
+ {t0 + 6*tconv + 2*tclk} {vdd*(second5 > threshold)} {t0 + 6*tconv + 2*tclk + 1n} {vdd*(first6 > threshold)}
+ {t0 + 6*tconv + 4*tclk} {vdd*(first6 > threshold)} {t0 + 6*tconv + 4*tclk + 1n} {vdd*(second6 > threshold)}
+ {t0 + 7*tconv + 2*tclk} {vdd*(second6 > threshold)} {t0 + 7*tconv + 2*tclk + 1n} {vdd*(first7 > threshold)}
+ {t0 + 7*tconv + 4*tclk} {vdd*(first7 > threshold)} {t0 + 7*tconv + 4*tclk + 1n} {vdd*(second7 > threshold)}
+ {t0 + 8*tconv + 2*tclk} {vdd*(second7 > threshold)} {t0 + 8*tconv + 2*tclk + 1n} {vdd*(first8 > threshold)}
+ {t0 + 8*tconv + 4*tclk} {vdd*(first8 > threshold)} {t0 + 8*tconv + 4*tclk + 1n} {vdd*(second8 > threshold)}
+ {t0 + 9*tconv + 2*tclk} {vdd*(second8 > threshold)} {t0 + 9*tconv + 2*tclk + 1n} {vdd*(first9 > threshold)}
+ {t0 + 9*tconv + 4*tclk} {vdd*(first9 > threshold)} {t0 + 9*tconv + 4*tclk + 1n} {vdd*(second9 > threshold)}
+ {t0 + 10*tconv + 2*tclk} {vdd*(second9 > threshold)} {t0 + 10*tconv + 2*tclk + 1n} {vdd*(first10 > threshold)}
+ {t0 + 10*tconv + 4*tclk} {vdd*(first10 > threshold)} {t0 + 10*tconv + 4*tclk + 1n} {vdd*(second10 > threshold)}
+ {t0 + 11*tconv + 2*tclk} {vdd*(second10 > threshold)} {t0 + 11*tconv + 2*tclk + 1n} {vdd*(first11 > threshold)}
+ {t0 + 11*tconv + 4*tclk} {vdd*(first11 > threshold)} {t0 + 11*tconv + 4*tclk + 1n} {vdd*(second11 > threshold)}
+ {t0 + 12*tconv + 2*tclk} {vdd*(second11 > threshold)} {t0 + 12*tconv + 2*tclk + 1n} {vdd*(first12 > threshold)}
+ {t0 + 12*tconv + 4*tclk} {vdd*(first12 > threshold)} {t0 + 12*tconv + 4*tclk + 1n} {vdd*(second12 > threshold)}
+ {t0 + 13*tconv + 2*tclk} {vdd*(second12 > threshold)} {t0 + 13*tconv + 2*tclk + 1n} {vdd*(first13 > threshold)}
+ {t0 + 13*tconv + 4*tclk} {vdd*(first13 > threshold)} {t0 + 13*tconv + 4*tclk + 1n} {vdd*(second13 > threshold)})
.ends
xt1 t1_src mdac_thermometer threshold=-4
xt2 t2_src mdac_thermometer threshold=-2
xt3 t3_src mdac_thermometer threshold=0
xt4 t4_src mdac_thermometer threshold=2
xt5 t5_src mdac_thermometer threshold=4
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
* outputs from the drawn core to the sub-ADC's mux
cwoutp outp 0 10f
cwoutn outn 0 10f

.save v(vinp) v(vinn) v(outp) v(outn) v(pa) v(samp) v(res) v(t1) v(t2) v(t3) v(t4) v(t5) v(vdd)
* The Cf reset is not resolved at a 20 ns step: stills read a cycle-2 gain of 3.011 at 20 ns
* and 3.0047 at 5 ns, so both modes take 5 ns.
.tran 1n {tstop} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata mdac.txt v(vinp) v(vinn) v(outp) v(outn) v(pa) v(samp) v(res) v(t1) v(t2) v(t3) v(t4) v(t5) v(vdd)
.endc
.end
