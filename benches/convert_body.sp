.include ../levels/adc_top.spice

* SOURCE MODEL
* Supply and references through series resistance, inputs through a column-line
* impedance, clock and controls with finite edges, bias as a Norton source.
.param tclk={video > 0.5 ? 250n : 1u}
.param tedge=1n
.param trst={4*tclk}
.param rsource=500
.param vcmin=0.9
.param tsample={5.5*tclk}
.param tperiod={16*tclk}
.param tstop={(6 + 16*nconv)*tclk}
.param tmax={video > 0.5 ? 5n : 10n}

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_r 0.5
vsense_vdd vdd_r vdd 0

vrefp refp_src 0 1.3
rrefp refp_src refp_r 20
vsense_refp refp_r refp 0
vrefn refn_src 0 0.5
rrefn refn_src refn_r 20
vsense_refn refn_r refn 0

ibias_src vdd_src ibias_r 10u
rbias_src vdd_src ibias_r 10meg
vsense_ibias ibias_r ibias 0

vclk clk_src 0 pulse(0 {vdd} {tclk/2 - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_src clk 50
vspeed speed_src 0 {video*vdd}
rspeed speed_src speed 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + tedge} {vdd})
rrst rst_src rst_n 1k

* one DC input a conversion, changed half a clock after each sampling instant
.param tchange={tsample + tclk/2}
vdiff vd 0 pwl(0 {vin0}
+ {tchange} {vin0} {tchange + 20n} {vin1}
+ {tchange + tperiod} {vin1} {tchange + tperiod + 20n} {vin2}
+ {tchange + 2*tperiod} {vin2} {tchange + 2*tperiod + 20n} {vin3}
+ {tchange + 3*tperiod} {vin3} {tchange + 3*tperiod + 20n} {vin4}
+ {tchange + 4*tperiod} {vin4} {tchange + 4*tperiod + 20n} {vin5}
+ {tchange + 5*tperiod} {vin5} {tchange + 5*tperiod + 20n} {vin6}
+ {tchange + 6*tperiod} {vin6} {tchange + 6*tperiod + 20n} {vin7})
bvinp vinp_src 0 v={vcmin + v(vd)/2}
bvinn vinn_src 0 v={vcmin - v(vd)/2}
rvinp vinp_src vinp {rsource}
rvinn vinn_src vinn {rsource}

* DUT
xdut vdd 0 vinp vinn refp refn ibias clk speed rst_n
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done adc_top

* OUTPUT LOADS
* code pins drive a 20 fF digital input each
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
ccode6 code6 0 20f
ccode7 code7 0 20f
ccode8 code8 0 20f
ccode9 code9 0 20f
cdone done 0 20f

.save v(vinp) v(vinn) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.xana.pa) v(xdut.xana.ps)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done)
+ v(vdd) i(vsense_vdd) v(refp) i(vsense_refp) v(refn) i(vsense_refn) v(ibias) i(vsense_ibias)
.tran 1n {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata convert.txt v(vinp) v(vinn) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.xana.pa) v(xdut.xana.ps)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done)
+ v(vdd) i(vsense_vdd) v(refp) i(vsense_refp) v(refn) i(vsense_refn) v(ibias) i(vsense_ibias)
.endc
