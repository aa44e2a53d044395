* written by atisr emit from designs/sw2r.tcl
.subckt mim_array vg out top0 top1 top2 top3
* integrating capacitor: 11 fixed units and the trim groups
xc_1 vg out mim_unit
xc_2 vg out mim_unit
xc_3 vg out mim_unit
xc_4 vg out mim_unit
xc_5 vg out mim_unit
xc_6 vg out mim_unit
xc_7 vg out mim_unit
xc_8 vg out mim_unit
xc_9 vg out mim_unit
xc_10 vg out mim_unit
xc_11 vg out mim_unit
xc0_1 top0 out mim_unit
xc1_1 top1 out mim_unit
xc1_2 top1 out mim_unit
xc2_1 top2 out mim_unit
xc2_2 top2 out mim_unit
xc2_3 top2 out mim_unit
xc2_4 top2 out mim_unit
xc3_1 top3 out mim_unit
xc3_2 top3 out mim_unit
xc3_3 top3 out mim_unit
xc3_4 top3 out mim_unit
xc3_5 top3 out mim_unit
xc3_6 top3 out mim_unit
xc3_7 top3 out mim_unit
xc3_8 top3 out mim_unit
.ends mim_array
