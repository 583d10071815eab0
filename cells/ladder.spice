.subckt ladder refp refn tap1 tap2 vcm tap4 tap5 vss

* DIVIDER
* Six equal segments of 6.67 kOhm, 20 uA from 0.8 V. The 1.41 um width keeps
* segment mismatch near 0.3 %.
* 6.67 kOhm, 1.41 um wide for matching
xr1 refn tap1 vss sky130_fd_pr__res_high_po w=1.41 l=27.75
* 6.67 kOhm, 1.41 um wide for matching
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=27.75
* 6.67 kOhm, 1.41 um wide for matching
xr3 tap2 vcm vss sky130_fd_pr__res_high_po w=1.41 l=27.75
* 6.67 kOhm, 1.41 um wide for matching
xr4 vcm tap4 vss sky130_fd_pr__res_high_po w=1.41 l=27.75
* 6.67 kOhm, 1.41 um wide for matching
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=27.75
* 6.67 kOhm, 1.41 um wide for matching
xr6 tap5 refp vss sky130_fd_pr__res_high_po w=1.41 l=27.75

* DECOUPLING
* 1.26 pF each, two give vcm 2 pF even at the low capacitance corner
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 1.26 pF each, two give vcm 2 pF even at the low capacitance corner
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 0.5 pF against comparator kickback
xc3 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.5 pF against comparator kickback
xc4 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.5 pF against comparator kickback
xc5 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.5 pF against comparator kickback
xc6 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends
