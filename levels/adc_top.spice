.include adc_analog.spice
.include mdac_core.spice
.include subadc.spice

.subckt adc_top vdd vss vinp vinn refp refn ibias clk speed rst_n
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
xana vinp vinn refp refn ibias speed rst_n samp amp res first samp_held res_held parity
+ t1 t2 t3 t4 t5 vdd vss adc_analog

* SEQUENCER
* The logic runs in Icarus; only clk, rst_n, the comparator decisions and its own outputs cross a bridge.
* clkgen takes the registered phase state, never the clock.
abridge_in [clk rst_n t1 t2 t3 t4 t5] [clk_d rst_n_d t1_d t2_d t3_d t4_d t5_d] adc_top_in
asequencer [t5_d t4_d t3_d t2_d t1_d rst_n_d clk_d]
+ [parity_d res_held_d samp_held_d first_d done_d code9_d code8_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d res_d amp_d samp_d] adc_top_sequencer
abridge_out [samp_d amp_d res_d first_d samp_held_d res_held_d parity_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d done_d]
+ [samp amp res first samp_held res_held parity
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done] adc_top_out

.model adc_top_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model adc_top_sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"])
.model adc_top_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends
