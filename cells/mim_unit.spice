* written by atisr emit from designs/sw2r.tcl
* cap_mim_m3_1 unit, 6.59 x 6.59 um
.subckt mim_unit top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 w=6.59 l=6.59
.ends mim_unit
