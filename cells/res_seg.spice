* res_xhigh_po unit segment, 5.73 um wide
.subckt res_seg r0 r1
XR0 r0 r1 vss sky130_fd_pr__res_xhigh_po_5p73 l=10
.ends res_seg
