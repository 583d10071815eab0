rajcyclicradix switch settling over the signal range
* Each switch group is held closed and driven with a 10 mV step at levels from 0.5 to
* 1.3 V. The charge drawn through the switch, or the bus voltage, gives the time constant.
.param tlevel=50n
.param vstep=10m
.param vcmref=0.9
.param tstop={18*tlevel}

.include ../levels/subadc.spice

* STAIRCASE
* Level k is reached at 2k tlevel and stepped by vstep at (2k + 1) tlevel.
.subckt switches_stair out step=1
vstair out 0 pwl(0 {0.5}
+ {1*tlevel} {0.5} {1*tlevel + 0.1n} {0.5 + step*vstep}
+ {2*tlevel} {0.5 + step*vstep} {2*tlevel + 1n} {0.6}
+ {3*tlevel} {0.6} {3*tlevel + 0.1n} {0.6 + step*vstep}
+ {4*tlevel} {0.6 + step*vstep} {4*tlevel + 1n} {0.7}
+ {5*tlevel} {0.7} {5*tlevel + 0.1n} {0.7 + step*vstep}
+ {6*tlevel} {0.7 + step*vstep} {6*tlevel + 1n} {0.8}
+ {7*tlevel} {0.8} {7*tlevel + 0.1n} {0.8 + step*vstep}
+ {8*tlevel} {0.8 + step*vstep} {8*tlevel + 1n} {0.9}
+ {9*tlevel} {0.9} {9*tlevel + 0.1n} {0.9 + step*vstep}
+ {10*tlevel} {0.9 + step*vstep} {10*tlevel + 1n} {1.0}
+ {11*tlevel} {1.0} {11*tlevel + 0.1n} {1.0 + step*vstep}
+ {12*tlevel} {1.0 + step*vstep} {12*tlevel + 1n} {1.1}
+ {13*tlevel} {1.1} {13*tlevel + 0.1n} {1.1 + step*vstep}
+ {14*tlevel} {1.1 + step*vstep} {14*tlevel + 1n} {1.2}
+ {15*tlevel} {1.2} {15*tlevel + 0.1n} {1.2 + step*vstep}
+ {16*tlevel} {1.2 + step*vstep} {16*tlevel + 1n} {1.3}
+ {17*tlevel} {1.3} {17*tlevel + 0.1n} {1.3 + step*vstep})
.ends

* COMMON SOURCES
vsupply vdd 0 {vdd}
vrefp refp 0 1.3
vrefn refn 0 0.5
vcm vcm 0 {vcmref}
vhigh high 0 {vdd}
vlow low 0 0

* SAMPLE: ps, pe and pz closed, the inputs driven
xdrive_sp sample_p switches_stair
xdrive_sn sample_n switches_stair
vsense_sp sample_p vinp_s 0
vsense_sn sample_n vinn_s 0
xsample vinp_s vinn_s sump_s sumn_s vcm vcm refp refn vcm low low low low low
+ high low high low low high low high high low vdd 0 mdac_array

* RESAMPLE: pr and pe closed, the outputs driven
xdrive_rp resample_p switches_stair
xdrive_rn resample_n switches_stair
vsense_rp resample_p outp_r 0
vsense_rn resample_n outn_r 0
rhold_p sump_r vcm 1e12
rhold_n sumn_r vcm 1e12
xresample vcm vcm sump_r sumn_r outp_r outn_r refp refn vcm low low low low low
+ low high high low high low low high low high vdd 0 mdac_array

* RESET: pz closed between a summing node on the staircase and an output stepped from it
* The output clamp goes to the drive ahead of the sense source, so the sense carries pz alone.
xdrive_zs reset_s switches_stair step=0
xdrive_zo reset_o switches_stair
vsense_zo reset_o outp_z 0
xreset vcm vcm reset_s vcm outp_z vcm refp refn reset_o low low low low low
+ high low high low low high low high high low vdd 0 mdac_array

* CLAMP: the output stepped from a vcm on the staircase, pz closed, the plates left open
* cclamp stands for the OTA's extracted output capacitance, its 0.10 pF between the outputs
* counted twice, and the CMFB's 0.1 pF sense capacitor.
xdrive_vv clamp_v switches_stair step=0
xdrive_vo clamp_o switches_stair
vsense_vo clamp_o outp_v 0
cclamp outp_v 0 0.33p
xclamp vcm vcm sump_v vcm outp_v vcm refp refn clamp_v low low low low low
+ low high low high low high low high high low vdd 0 mdac_array

* COMPARATOR BUS: the input gates of cmp_mux closed, five comparators idle
xdrive_bp bus_p switches_stair
xdrive_bn bus_n switches_stair
xbus bus_p bus_n vcm vcm refp refn vcm_bus high low low high low t1 t2 t3 t4 t5 vdd 0 subadc

.save v(vinp_s) i(vsense_sp) i(vsense_sn) i(vsense_rp) i(vsense_rn) i(vsense_zo) i(vsense_vo) v(reset_s) v(outp_z)
+ v(bus_p) v(xbus.cmpp) v(xbus.cmpn)
.tran 0.1n {tstop} 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata switches.txt v(vinp_s) i(vsense_sp) i(vsense_sn) i(vsense_rp) i(vsense_rn) i(vsense_zo) i(vsense_vo) v(reset_s) v(outp_z)
+ v(bus_p) v(xbus.cmpp) v(xbus.cmpn)
.endc
.end
