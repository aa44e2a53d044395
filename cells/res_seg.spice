* written by atisr emit from designs/sw2r.tcl
* res_xhigh_po segment, 5.73 um wide and 50.225 um long, body on the substrate
.subckt res_seg r0 r1 b
XR0 r0 r1 b sky130_fd_pr__res_xhigh_po_5p73 l=50.225
.ends res_seg
