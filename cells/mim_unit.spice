* written by atisr emit from designs/sw2r.tcl
* cap_mim_m3_1 unit, 9.245 x 9.245 um
.subckt mim_unit top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 w=9.245 l=9.245
.ends mim_unit
