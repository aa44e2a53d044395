* NMOS input pair, four fingers a device in ABBA order, two end dummies
.subckt pair inp inn dp dn tail vss
XA1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
XA2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
XA3 dp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
XA4 dp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
XB1 dn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
XB2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
XB3 dn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
XB4 dn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD1 tail vss tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD2 tail vss tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
.ends pair
