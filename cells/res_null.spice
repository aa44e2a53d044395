* written by atisr emit from designs/sw2r.tcl
* nulling resistor segment, 5.73 um wide and 3.315 um long, body on the substrate
.subckt res_null r0 r1 b
XR0 r0 r1 b sky130_fd_pr__res_xhigh_po_5p73 l=3.315
.ends res_null
