* written by atisr emit from designs/sw2r.tcl
.subckt mim_array vg out top0 top1 top2 top3
* integrating capacitor: 21 fixed units and the trim groups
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
xc_12 vg out mim_unit
xc_13 vg out mim_unit
xc_14 vg out mim_unit
xc_15 vg out mim_unit
xc_16 vg out mim_unit
xc_17 vg out mim_unit
xc_18 vg out mim_unit
xc_19 vg out mim_unit
xc_20 vg out mim_unit
xc_21 vg out mim_unit
xc0_1 top0 out mim_unit
xc0_2 top0 out mim_unit
xc1_1 top1 out mim_unit
xc1_2 top1 out mim_unit
xc1_3 top1 out mim_unit
xc1_4 top1 out mim_unit
xc2_1 top2 out mim_unit
xc2_2 top2 out mim_unit
xc2_3 top2 out mim_unit
xc2_4 top2 out mim_unit
xc2_5 top2 out mim_unit
xc2_6 top2 out mim_unit
xc2_7 top2 out mim_unit
xc2_8 top2 out mim_unit
xc3_1 top3 out mim_unit
xc3_2 top3 out mim_unit
xc3_3 top3 out mim_unit
xc3_4 top3 out mim_unit
xc3_5 top3 out mim_unit
xc3_6 top3 out mim_unit
xc3_7 top3 out mim_unit
xc3_8 top3 out mim_unit
xc3_9 top3 out mim_unit
xc3_10 top3 out mim_unit
xc3_11 top3 out mim_unit
xc3_12 top3 out mim_unit
xc3_13 top3 out mim_unit
xc3_14 top3 out mim_unit
xc3_15 top3 out mim_unit
xc3_16 top3 out mim_unit
.ends mim_array
