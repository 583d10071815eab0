rajcyclicradix first conversions after a supply ramp
* vdd ramps in 5 us with the clock scaled to it, and rst_n rises 2 clocks after vdd settles.
.param video=1
.param tclk={video > 0.5 ? 250n : 1u}
.param tedge=1n
.param tramp=5u
.param trst={tramp + 2*tclk}
.param nconv=3
.param tstop={trst + (2 + 16*nconv)*tclk}
.param tmax={video > 0.5 ? 5n : 10n}
.param vcmin=0.9
.param vin=0.13828125
.param rsource=500

.include ../levels/adc_top.spice

* SOURCE MODEL
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdd 0.5
vrefp refp_src 0 pwl(0 0 {tramp} 1.3)
rrefp refp_src refp 20
vrefn refn_src 0 pwl(0 0 {tramp} 0.5)
rrefn refn_src refn 20
ibias_src vdd_src ibias 10u
rbias_src vdd_src ibias 10meg
vclock clock 0 pulse(0 1 {tclk/2 - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
bclk clk_src 0 v={v(clock)*v(vdd_src)}
rclk clk_src clk 50
bspeed speed_src 0 v={video*v(vdd_src)}
rspeed speed_src speed 1k
vrstn rst_step 0 pwl(0 0 {trst} 0 {trst + tedge} 1)
brst rst_src 0 v={v(rst_step)*v(vdd_src)}
rrst rst_src rst_n 1k
bvinp vinp_src 0 v={min(v(vdd_src), vcmin) + vin/2*v(vdd_src)/vdd}
bvinn vinn_src 0 v={min(v(vdd_src), vcmin) - vin/2*v(vdd_src)/vdd}
rvinp vinp_src vinp {rsource}
rvinn vinn_src vinn {rsource}

* DUT
xdut vdd 0 vinp vinn refp refn ibias clk speed rst_n
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done adc_top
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

.save v(vinp) v(vinn) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.xana.pa) v(vdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done)
.tran 1n {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vinp) v(vinn) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.xana.pa) v(vdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done)
.endc
.end
