.subckt clkgen samp amp res first samp_held res_held parity speed rst_n
+ ps psb pe peb pr prb pa pab pz pzb pc p1 p1b p2 p2b pst pstb vdd vss

* INPUT BUFFERS
* The phase inputs are register outputs of the sequencer, so each boundary starts when the
* registered word changes. The clock itself does not enter.
xi_samp1 samp samp_n vdd vss clkgen_inv
xi_samp2 samp_n samp_p vdd vss clkgen_inv
xi_amp1 amp amp_n vdd vss clkgen_inv
xi_amp2 amp_n amp_p vdd vss clkgen_inv
xi_res1 res res_n vdd vss clkgen_inv
xi_res2 res_n res_p vdd vss clkgen_inv
xi_first1 first first_n vdd vss clkgen_inv
xi_first2 first_n first_p vdd vss clkgen_inv
xi_held_s1 samp_held held_s_n vdd vss clkgen_inv
xi_held_r1 res_held held_r_n vdd vss clkgen_inv
xi_held_r2 held_r_n held_r vdd vss clkgen_inv
xi_parity1 parity parity_n vdd vss clkgen_inv
xi_parity2 parity_n parity_p vdd vss clkgen_inv
xi_speed1 speed speed_n vdd vss clkgen_inv
xi_speed2 speed_n speed_p vdd vss clkgen_inv
xi_reset rst_n reset_p vdd vss clkgen_inv

* STROBE
* pc rises once pe is seen low, or at once where res ends in samp (the c8 decision, pe
* stays high), and falls with timed, before pa rises. pe is sensed below about 0.5 V, so
* the top-plate switches are off before the comparators kick the bus.
xi_pe_low pe pe_low vdd vss clkgen_inv wn=1.68 wp=0.42 $ low threshold
xi_pe_high pe_low pe_high vdd vss clkgen_inv
xg_pc1 samp_p held_r c8_n vdd vss clkgen_nand2
xg_pc2 pe_high c8_n strobe_ready vdd vss clkgen_nand2
xg_pc3 first_p timed_n strobe_ready pc_n vdd vss clkgen_nand3
xi_pc pc_n pc vdd vss clkgen_inv wn=2 wp=4 nf=2

* SAMPLE AND RESAMPLE HOLD
* A sampling switch stays on into the next period until the strobe has been seen. go is the
* strobe condition without timed, so its delayed copy hold_end stays high for the rest of
* the period, ends the hold and starts the timer. hold_end and timed fall 2 to 4 ns after
* first, which keeps the switches off while the held bits of a skewed word settle.
xg_go first_p strobe_ready go_n vdd vss clkgen_nand2
xi_go go_n go vdd vss clkgen_inv
xd_hold go hold_end vdd vss clkgen_delay rl=20 cw=3 cl=2
xg_stop hold_end timed stop_n vdd vss clkgen_nor2
xg_keep_s samp_p stop_n keep_s_n vdd vss clkgen_nor2
xg_keep_r res_p stop_n keep_r_n vdd vss clkgen_nor2

* BOUNDARY TIMER
* timed rises a set time after the hold ends, chosen by speed, and ends the Cf reset. The
* timer starts with the hold end rather than with first, so the slow gates before ps or pr
* fall at the slow corners do not shorten the reset. Only the selected timer runs, to save
* the charge of the idle one. At a quarter bias the OTA slews back from a residue for about
* 70 ns and then rings for about 120 ns more, so the stills reset lasts at least 250 ns at
* the four corners, well above its 80 ns minimum.
xg_run_video hold_end speed_p run_video_n vdd vss clkgen_nand2
xg_run_stills hold_end speed_n run_stills_n vdd vss clkgen_nand2
xt_video run_video_n done_video vdd vss clkgen_timer rl=258 cwp=5 cwn=3 cl=4 nf=1
xt_stills run_stills_n done_stills vdd vss clkgen_timer rl=318 cwp=45 cwn=27 cl=4 nf=9
xg_sel1 done_video speed_p sel_video_n vdd vss clkgen_nand2
xg_sel2 done_stills speed_n sel_stills_n vdd vss clkgen_nand2
xg_sel3 sel_video_n sel_stills_n timed vdd vss clkgen_nand2
xi_timed timed timed_n vdd vss clkgen_inv

* NON-OVERLAP STRETCH
xd_pa_late pa pa_late vdd vss clkgen_delay rl=50 cw=5 cl=2
xg_pa_ext pa pa_late pa_ext_n vdd vss clkgen_nor2
xi_pa_ext pa_ext_n pa_ext vdd vss clkgen_inv
xd_pr_late pr pr_late vdd vss clkgen_delay rl=50 cw=5 cl=2
xg_pr_ext pr pr_late pr_ext_n vdd vss clkgen_nor2
xi_pr_ext pr_ext_n pr_ext vdd vss clkgen_inv

* PHASE LOGIC
* pz is high through the sample step and from the fall of pr, and timed ends it in amp only.
* pa waits for pz below about 0.5 V and a short delay, 1.3 to 2.5 ns after pz in video. Stills
* waits longer, where the boundary has time to spare.
xg_pe pa_ext amp_p pe_pre vdd vss clkgen_nor2
xg_pr held_r_n pa_ext keep_r_n pr_pre vdd vss clkgen_nor3
xg_ps held_s_n pr_ext keep_s_n ps_pre vdd vss clkgen_nor3
xg_pz1 pr res_p pa_ext pz_block_n vdd vss clkgen_nor3 wp=4 $ pz rises soon after pr is low
xi_pz2 pz_block_n pz_block vdd vss clkgen_inv
xg_pz3 timed amp_p timed_amp_n vdd vss clkgen_nand2
xi_pz4 timed_amp_n timed_amp vdd vss clkgen_inv
xg_pz5 timed_amp pz_block pz_pre vdd vss clkgen_nor2
xi_pz_low pz pz_low vdd vss clkgen_inv wn=1.68 wp=0.42 $ low threshold
xd_pz_late pz_low pz_clear vdd vss clkgen_delay rl=16 cw=3 cl=2
xd_pz_later pz_clear pz_clear_stills vdd vss clkgen_delay rl=30 cw=3 cl=2
xg_pz_ok1 pz_clear speed_p pz_ok_video_n vdd vss clkgen_nand2
xi_pz_ok2 pz_clear_stills pz_ok_stills_n vdd vss clkgen_inv
xg_pz_ok3 pz_ok_video_n pz_ok_stills_n pz_ok vdd vss clkgen_nand2
xg_pa1 amp_p timed pz_ok pa_pre_n vdd vss clkgen_nand3
xi_pa2 pa_pre_n pa_pre vdd vss clkgen_inv

* PHASE DRIVERS
xd_ps ps_pre ps psb vdd vss clkgen_driver
xd_pe pe_pre pe peb vdd vss clkgen_driver
xd_pr pr_pre pr prb vdd vss clkgen_driver
xd_pa pa_pre pa pab vdd vss clkgen_driver
xd_pz pz_pre pz pzb vdd vss clkgen_driver

* CMFB REFRESH
* The parity is delayed past the fall of pe or pa at the same edge, and each phase waits
* for the other as driven.
xd_parity parity_p tick vdd vss clkgen_delay rl=120 cw=3 cl=2
xi_tick tick tick_n vdd vss clkgen_inv
xg_p1 tick_n p2_seen p1_pre vdd vss clkgen_nor2
xg_p2 tick p1_seen p2_pre vdd vss clkgen_nor2
xi_p1_seen1 p1 p1_seen_n vdd vss clkgen_inv
xi_p1_seen2 p1_seen_n p1_seen vdd vss clkgen_inv
xi_p2_seen1 p2 p2_seen_n vdd vss clkgen_inv
xi_p2_seen2 p2_seen_n p2_seen vdd vss clkgen_inv
xd_p1 p1_pre p1 p1b vdd vss clkgen_driver_small
xd_p2 p2_pre p2 p2b vdd vss clkgen_driver_small

* PRESET
xd_pst reset_p pst pstb vdd vss clkgen_driver_small

.ends clkgen

* HELPERS

.subckt clkgen_inv a y vdd vss wn=0.42 wp=0.84 nf=1
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*nf} ps={2*wn+0.58*nf} $ width set per instance
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58*nf} ps={2*wp+0.58*nf} $ twice wn for even edges
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss
xm1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair at twice width
xm2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair at twice width
xm3 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as inverter pull-up
xm4 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as inverter pull-up
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdd vss
xm1 y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three at three times width
xm2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three at three times width
xm3 mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three at three times width
xm4 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as inverter pull-up
xm5 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as inverter pull-up
xm6 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as inverter pull-up
.ends clkgen_nand3

.subckt clkgen_nor2 a b y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm3 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pair at twice width
xm4 y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pair at twice width
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vdd vss wp=2
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm4 mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ stack of three
xm5 mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ stack of three
xm6 y c mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ stack of three
.ends clkgen_nor3

* Non-inverting RC delay. The MOS gate capacitor is smaller in the slow corner and
* larger in the fast one, which offsets part of the resistor spread.
.subckt clkgen_delay a y vdd vss rl=20 cw=1 cl=4
xi1 a drive vdd vss clkgen_inv
xr1 drive node vss sky130_fd_pr__res_high_po w=0.35 l={rl} $ length sets the delay
xm1 vss node vss vss sky130_fd_pr__nfet_01v8 w={cw} l={cl} nf=1 ad={0.29*cw} as={0.29*cw} pd={2*cw+0.58} ps={2*cw+0.58} $ gate area sets the delay
xi2 node sense vdd vss clkgen_inv
xi3 sense sharp vdd vss clkgen_inv
xi4 sharp y vdd vss clkgen_inv
.ends clkgen_delay

* Phase driver for about 1 pF of switch gates, with its complement one stage behind. The
* output stage gives edges under 1 ns at ss_cold in video, because every edge of the
* boundary adds to the 40 ns.
.subckt clkgen_driver a y yb vdd vss
xi1 a true1 vdd vss clkgen_inv wn=2 wp=4
xi2 true1 y vdd vss clkgen_inv wn=10.08 wp=24 nf=8
xi3 a comp1 vdd vss clkgen_inv wn=1 wp=2
xi4 comp1 comp2 vdd vss clkgen_inv wn=2 wp=4
xi5 comp2 yb vdd vss clkgen_inv wn=10.08 wp=24 nf=8
.ends clkgen_driver

* Smaller pair for the strobe, CMFB and preset lines
.subckt clkgen_driver_small a y yb vdd vss
xi1 a true1 vdd vss clkgen_inv
xi2 true1 y vdd vss clkgen_inv wn=1 wp=2
xi3 a comp1 vdd vss clkgen_inv
xi4 comp1 comp2 vdd vss clkgen_inv
xi5 comp2 yb vdd vss clkgen_inv wn=1 wp=2
.ends clkgen_driver_small

* Timer: y rises a set time after a_n falls. The NMOS share of the gate capacitor grows at
* the fast corners and the PMOS share shrinks with a slow PMOS, which leaves the delay following
* mostly the poly resistance.
.subckt clkgen_timer a_n y vdd vss rl=258 cwp=5 cwn=3 cl=4 nf=1
xi1 a_n drive vdd vss clkgen_inv wn=1 wp=2
xr1 drive node vss sky130_fd_pr__res_high_po w=0.35 l={rl} $ length sets the delay
xm1 vdd node vdd vdd sky130_fd_pr__pfet_01v8 w={cwp} l={cl} nf={nf} ad={0.29*cwp} as={0.29*cwp} pd={2*cwp+0.58*nf} ps={2*cwp+0.58*nf} $ gate area sets the delay
xm2 vss node vss vss sky130_fd_pr__nfet_01v8 w={cwn} l={cl} nf={nf} ad={0.29*cwn} as={0.29*cwn} pd={2*cwn+0.58*nf} ps={2*cwn+0.58*nf} $ 3 to 5 against the PMOS, least spread
xm3 node a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the capacitor between runs
xi2 node sense vdd vss clkgen_inv wn=3 wp=0.64 $ low threshold
xi3 sense y vdd vss clkgen_inv
.ends clkgen_timer
