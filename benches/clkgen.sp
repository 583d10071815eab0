rajcyclicradix phase generator driven by the sequencer
* The sequencer runs in Icarus behind the same bridges as in adc_top. Reset covers four
* clocks, then one conversion and three steps of the next, so every boundary occurs at least once.
.param video=1
.param tclk={video > 0.5 ? 250n : 1u}
.param tedge=1n
.param trst={4*tclk}
.param tstop={trst + 20*tclk}

* SOURCE MODEL
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_r 0.5
vsense_vdd vdd_r vdd 0
vclk clk_src 0 pulse(0 {vdd} {tclk/2 - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_src clk 50
vspeed speed_src 0 {video*vdd}
rspeed speed_src speed 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + tedge} {vdd})
rrst rst_src rst_n 1k

* digit +1 at every decision, held as the comparators would
vthermo thermo_src 0 {vdd}
vthermo_low thermo_low 0 0
rt1 thermo_src t1 1k
rt2 thermo_src t2 1k
rt3 thermo_src t3 1k
rt4 thermo_low t4 1k
rt5 thermo_low t5 1k

* SEQUENCER
abridge_in [clk rst_n t1 t2 t3 t4 t5] [clk_d rst_n_d t1_d t2_d t3_d t4_d t5_d] bench_in
asequencer [t5_d t4_d t3_d t2_d t1_d rst_n_d clk_d]
+ [parity_d res_held_d samp_held_d first_d done_d code9_d code8_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d res_d amp_d samp_d] bench_sequencer

* ROUTED WORD SKEW
* first and amp change first, the held bits and res last, up to the word spread of the routed
* sequencer at the slow corner. These are the orders in which a late bit could let a gate see
* a state that the word never holds, such as res after amp has gone, or held_r after first.
* A negative skew reverses the order.
.param skew=0.74
.func late(share) {1p + 1n*(skew >= 0 ? share*skew : (share - 1)*skew)}
askew_first first_d first_k skew_first
askew_amp amp_d amp_k skew_amp
askew_parity parity_d parity_k skew_parity
askew_samp samp_d samp_k skew_samp
askew_samp_held samp_held_d samp_held_k skew_samp_held
askew_res_held res_held_d res_held_k skew_res_held
askew_res res_d res_k skew_res
.model skew_first d_buffer(rise_delay={late(0)} fall_delay={late(0)})
.model skew_amp d_buffer(rise_delay={late(0)} fall_delay={late(0)})
.model skew_parity d_buffer(rise_delay={late(0.3)} fall_delay={late(0.3)})
.model skew_samp d_buffer(rise_delay={late(0.5)} fall_delay={late(0.5)})
.model skew_samp_held d_buffer(rise_delay={late(0.8)} fall_delay={late(0.8)})
.model skew_res_held d_buffer(rise_delay={late(0.9)} fall_delay={late(0.9)})
.model skew_res d_buffer(rise_delay={late(1)} fall_delay={late(1)})
abridge_out [samp_k amp_k res_k first_k samp_held_k res_held_k parity_k]
+ [samp amp res first samp_held res_held parity] bench_out
.model bench_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model bench_sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"])
.model bench_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* DUT
xdut samp amp res first samp_held res_held parity speed rst_n
+ ps psb pe peb pr prb pa pab pz pzb pc p1 p1b p2 p2b pst pstb vdd 0 clkgen

* LOADS
* switch gates and wires as in the converter, rounded up
cps ps 0 1p
cpsb psb 0 1p
cpe pe 0 1p
cpeb peb 0 1p
cpr pr 0 1p
cprb prb 0 1p
cpa pa 0 1p
cpab pab 0 1p
cpz pz 0 1p
cpzb pzb 0 1p
cpc pc 0 100f
cp1 p1 0 100f
cp1b p1b 0 100f
cp2 p2 0 100f
cp2b p2b 0 100f
cpst pst 0 100f
cpstb pstb 0 100f

.save v(clk) v(rst_n) v(samp) v(amp) v(res) v(first) v(samp_held) v(res_held) v(parity)
+ v(ps) v(psb) v(pe) v(peb) v(pr) v(prb) v(pa) v(pab) v(pz) v(pzb) v(pc)
+ v(p1) v(p1b) v(p2) v(p2b) v(pst) v(pstb) v(vdd) i(vsense_vdd)
.param tmax={video > 0.5 ? 0.5n : 2n}
.tran 0.1n {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata clkgen.txt v(clk) v(rst_n) v(samp) v(amp) v(res) v(first) v(samp_held) v(res_held) v(parity)
+ v(ps) v(psb) v(pe) v(peb) v(pr) v(prb) v(pa) v(pab) v(pz) v(pzb) v(pc)
+ v(p1) v(p1b) v(p2) v(p2b) v(pst) v(pstb) v(vdd) i(vsense_vdd)
.endc
.end
