rajcyclicradix +2Vref/3 comparator offset on the ladder
* A slow ramp crosses the threshold while the comparator strobes at 20 MHz; the input at
* the first high decision, less the tap difference, is the offset of this mismatch sample.
* Decisions before the third strobe are ignored, because the hold node starts from an
* operating point that may hold q high.
.param tstrobe=50n
.param tramp=12u
.param vcmin=0.9
.param vthreshold={2*0.8/3}
.param vspan=60m

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 20
vrefn refn_src 0 0.5
rrefn refn_src refn 20
vclk clk_src 0 pulse(0 {vdd} {tstrobe/2} 1n 1n {tstrobe/2 - 1n} {tstrobe})
rclk clk_src clk 50
vdiff vd 0 pwl(0 {vthreshold - vspan} {tramp} {vthreshold + vspan})
bvinp inp_src 0 v={vcmin + v(vd)/2}
bvinn inn_src 0 v={vcmin - v(vd)/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

xladder refp refn tap1 tap2 vcm tap4 tap5 0 ladder
xcmp inp inn tap5 tap1 clk q qb vdd 0 comparator
cq q 0 20f
cqb qb 0 20f

* input and tap differences, for the measures
bdin din 0 v={v(inp) - v(inn)}
bdth dth 0 v={v(tap5) - v(tap1)}

.save v(din) v(dth) v(q)
.tran 1n {tramp} 0 2n
.meas tran vtrip find v(din) when v(q)='vdd/2' rise=1 from={3*tstrobe}
.meas tran vtaps find v(dth) when v(q)='vdd/2' rise=1 from={3*tstrobe}
.meas tran offset_mv param='1000*(vtrip - vtaps)'
.end
