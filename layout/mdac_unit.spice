.subckt mdac_unit top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ half-unit as drawn in the array
.ends
