* written by atisr emit from designs/sw2r.tcl
.subckt sw2r vin vout vcm clk iref trim0 trim1 trim2 trim3 vdd vss
* Switched-2R lossy integrator
xres vin vout x1 x2 vss res_array
xs1 x1 vg phi1 phi1b vdd vss tgate
xs2 x2 vg phi2 phi2b vdd vss tgate
xphases clk phi1 phi1b phi2 phi2b vdd vss phases
xcap vg vout top0 top1 top2 top3 mim_array
xtrim vg vout top0 top1 top2 top3 trim0 trim1 trim2 trim3 vdd vss trim
xamp vcm vg vout iref vdd vss opamp
.ends sw2r
