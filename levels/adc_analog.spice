.subckt adc_analog vinp vinn refp refn ibias speed rst_n samp amp res first samp_held res_held parity
+ t1 t2 t3 t4 t5 vdd vss
xbias ibias speed vbn vbnc vbp vbpc vbref vdd vss bias
xclkgen samp amp res first samp_held res_held parity speed rst_n
+ ps psb pe peb pr prb pa pab pz pzb pc p1 p1b p2 p2b pst pstb vdd vss clkgen
xcore vinp vinn outp outn refp refn vcm t1 t2 t3 t4 t5 ps psb pe peb pr prb pa pab pz pzb
+ p1 p1b p2 p2b pst pstb vbn vbnc vbp vbpc vbref vdd vss mdac_core
xsubadc vinp vinn outp outn refp refn vcm ps psb pr prb pc t1 t2 t3 t4 t5 vdd vss subadc

* WIRE ESTIMATES
* Phase lines cross the core from clkgen; t1..t5 run from the sub-ADC to the DAC gating.
* The outputs leave the drawn core for the sub-ADC's mux.
cwoutp outp vss 10f
cwoutn outn vss 10f
cwpa pa vss 30f
cwpe pe vss 30f
cwps ps vss 30f
cwpr pr vss 30f
cwpz pz vss 20f
cwpc pc vss 30f
cwt1 t1 vss 10f
cwt2 t2 vss 10f
cwt3 t3 vss 10f
cwt4 t4 vss 10f
cwt5 t5 vss 10f
.ends
