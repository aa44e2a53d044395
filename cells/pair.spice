* written by atisr emit from designs/sw2r.tcl
* NMOS input pair, 4 fingers a device in ABBA order, two end dummies
.subckt pair inp inn dp dn tail vss
XA1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
XA2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
XA3 dp inp tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
XA4 dp inp tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
XB1 dn inn tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
XB2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
XB3 dn inn tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
XB4 dn inn tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
XD1 tail vss tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
XD2 tail vss tail vss sky130_fd_pr__nfet_01v8 w=11.27 l=1 ad=3.268 as=3.268 pd=23.12 ps=23.12
.ends pair
