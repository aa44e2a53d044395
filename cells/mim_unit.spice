* cap_mim_m3_1 unit, 10 x 10 um
.subckt mim_unit top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mim_unit
