* written by atisr emit from designs/sw2r.tcl
* op-amp loop gain and DC gain in the integrator's feedback
vsupply vdd 0 {vdd}
vmid cm 0 {vdd/2}
.subckt feedback out vg vin cm vdd s1_n s1_p s2_n s2_p bit0 bit0_b bit1 bit1_b bit2 bit2_b bit3 bit3_b
* with both switches open only C closes the loop, so 1 Mohm holds the DC point
rhold out vg 1meg
rload out cm 10e3
cload out cm 1e-12
xr1fb_1_1 out r1fb_1_1 0 res_seg
xr1fb_1_2 r1fb_1_1 r1fb_1_2 0 res_seg
xr1fb_1_3 r1fb_1_2 r1fb_1_3 0 res_seg
xr1fb_1_4 r1fb_1_3 r1fb_1_4 0 res_seg
xr1fb_1_5 r1fb_1_4 r1fb_1_5 0 res_seg
xr1fb_1_6 r1fb_1_5 r1fb_1_6 0 res_seg
xr1fb_1_7 r1fb_1_6 r1fb_1_7 0 res_seg
xr1fb_1_8 r1fb_1_7 r1fb_1_8 0 res_seg
xr1fb_1_9 r1fb_1_8 r1fb_1_9 0 res_seg
xr1fb_1_10 r1fb_1_9 r1fb_1_10 0 res_seg
xr1fb_1_11 r1fb_1_10 r1fb_1_11 0 res_seg
xr1fb_1_12 r1fb_1_11 x1 0 res_seg
xr1fb_2_1 out r1fb_2_1 0 res_seg
xr1fb_2_2 r1fb_2_1 r1fb_2_2 0 res_seg
xr1fb_2_3 r1fb_2_2 r1fb_2_3 0 res_seg
xr1fb_2_4 r1fb_2_3 r1fb_2_4 0 res_seg
xr1fb_2_5 r1fb_2_4 r1fb_2_5 0 res_seg
xr1fb_2_6 r1fb_2_5 r1fb_2_6 0 res_seg
xr1fb_2_7 r1fb_2_6 r1fb_2_7 0 res_seg
xr1fb_2_8 r1fb_2_7 r1fb_2_8 0 res_seg
xr1fb_2_9 r1fb_2_8 r1fb_2_9 0 res_seg
xr1fb_2_10 r1fb_2_9 r1fb_2_10 0 res_seg
xr1fb_2_11 r1fb_2_10 r1fb_2_11 0 res_seg
xr1fb_2_12 r1fb_2_11 x1 0 res_seg
xr1fb_3_1 out r1fb_3_1 0 res_seg
xr1fb_3_2 r1fb_3_1 r1fb_3_2 0 res_seg
xr1fb_3_3 r1fb_3_2 r1fb_3_3 0 res_seg
xr1fb_3_4 r1fb_3_3 r1fb_3_4 0 res_seg
xr1fb_3_5 r1fb_3_4 r1fb_3_5 0 res_seg
xr1fb_3_6 r1fb_3_5 r1fb_3_6 0 res_seg
xr1fb_3_7 r1fb_3_6 r1fb_3_7 0 res_seg
xr1fb_3_8 r1fb_3_7 r1fb_3_8 0 res_seg
xr1fb_3_9 r1fb_3_8 r1fb_3_9 0 res_seg
xr1fb_3_10 r1fb_3_9 r1fb_3_10 0 res_seg
xr1fb_3_11 r1fb_3_10 r1fb_3_11 0 res_seg
xr1fb_3_12 r1fb_3_11 x1 0 res_seg
xr1fb_4_1 out r1fb_4_1 0 res_seg
xr1fb_4_2 r1fb_4_1 r1fb_4_2 0 res_seg
xr1fb_4_3 r1fb_4_2 r1fb_4_3 0 res_seg
xr1fb_4_4 r1fb_4_3 r1fb_4_4 0 res_seg
xr1fb_4_5 r1fb_4_4 r1fb_4_5 0 res_seg
xr1fb_4_6 r1fb_4_5 r1fb_4_6 0 res_seg
xr1fb_4_7 r1fb_4_6 r1fb_4_7 0 res_seg
xr1fb_4_8 r1fb_4_7 r1fb_4_8 0 res_seg
xr1fb_4_9 r1fb_4_8 r1fb_4_9 0 res_seg
xr1fb_4_10 r1fb_4_9 r1fb_4_10 0 res_seg
xr1fb_4_11 r1fb_4_10 r1fb_4_11 0 res_seg
xr1fb_4_12 r1fb_4_11 x1 0 res_seg
xr1in_1_1 vin r1in_1_1 0 res_seg
xr1in_1_2 r1in_1_1 r1in_1_2 0 res_seg
xr1in_1_3 r1in_1_2 r1in_1_3 0 res_seg
xr1in_1_4 r1in_1_3 r1in_1_4 0 res_seg
xr1in_1_5 r1in_1_4 r1in_1_5 0 res_seg
xr1in_1_6 r1in_1_5 r1in_1_6 0 res_seg
xr1in_1_7 r1in_1_6 r1in_1_7 0 res_seg
xr1in_1_8 r1in_1_7 r1in_1_8 0 res_seg
xr1in_1_9 r1in_1_8 r1in_1_9 0 res_seg
xr1in_1_10 r1in_1_9 r1in_1_10 0 res_seg
xr1in_1_11 r1in_1_10 r1in_1_11 0 res_seg
xr1in_1_12 r1in_1_11 r1in_1_12 0 res_seg
xr1in_1_13 r1in_1_12 r1in_1_13 0 res_seg
xr1in_1_14 r1in_1_13 r1in_1_14 0 res_seg
xr1in_1_15 r1in_1_14 x1 0 res_seg
xr1in_2_1 vin r1in_2_1 0 res_seg
xr1in_2_2 r1in_2_1 r1in_2_2 0 res_seg
xr1in_2_3 r1in_2_2 r1in_2_3 0 res_seg
xr1in_2_4 r1in_2_3 r1in_2_4 0 res_seg
xr1in_2_5 r1in_2_4 r1in_2_5 0 res_seg
xr1in_2_6 r1in_2_5 r1in_2_6 0 res_seg
xr1in_2_7 r1in_2_6 r1in_2_7 0 res_seg
xr1in_2_8 r1in_2_7 r1in_2_8 0 res_seg
xr1in_2_9 r1in_2_8 r1in_2_9 0 res_seg
xr1in_2_10 r1in_2_9 r1in_2_10 0 res_seg
xr1in_2_11 r1in_2_10 r1in_2_11 0 res_seg
xr1in_2_12 r1in_2_11 r1in_2_12 0 res_seg
xr1in_2_13 r1in_2_12 r1in_2_13 0 res_seg
xr1in_2_14 r1in_2_13 r1in_2_14 0 res_seg
xr1in_2_15 r1in_2_14 x1 0 res_seg
xr1in_3_1 vin r1in_3_1 0 res_seg
xr1in_3_2 r1in_3_1 r1in_3_2 0 res_seg
xr1in_3_3 r1in_3_2 r1in_3_3 0 res_seg
xr1in_3_4 r1in_3_3 r1in_3_4 0 res_seg
xr1in_3_5 r1in_3_4 r1in_3_5 0 res_seg
xr1in_3_6 r1in_3_5 r1in_3_6 0 res_seg
xr1in_3_7 r1in_3_6 r1in_3_7 0 res_seg
xr1in_3_8 r1in_3_7 r1in_3_8 0 res_seg
xr1in_3_9 r1in_3_8 r1in_3_9 0 res_seg
xr1in_3_10 r1in_3_9 r1in_3_10 0 res_seg
xr1in_3_11 r1in_3_10 r1in_3_11 0 res_seg
xr1in_3_12 r1in_3_11 r1in_3_12 0 res_seg
xr1in_3_13 r1in_3_12 r1in_3_13 0 res_seg
xr1in_3_14 r1in_3_13 r1in_3_14 0 res_seg
xr1in_3_15 r1in_3_14 x1 0 res_seg
xr1in_4_1 vin r1in_4_1 0 res_seg
xr1in_4_2 r1in_4_1 r1in_4_2 0 res_seg
xr1in_4_3 r1in_4_2 r1in_4_3 0 res_seg
xr1in_4_4 r1in_4_3 r1in_4_4 0 res_seg
xr1in_4_5 r1in_4_4 r1in_4_5 0 res_seg
xr1in_4_6 r1in_4_5 r1in_4_6 0 res_seg
xr1in_4_7 r1in_4_6 r1in_4_7 0 res_seg
xr1in_4_8 r1in_4_7 r1in_4_8 0 res_seg
xr1in_4_9 r1in_4_8 r1in_4_9 0 res_seg
xr1in_4_10 r1in_4_9 r1in_4_10 0 res_seg
xr1in_4_11 r1in_4_10 r1in_4_11 0 res_seg
xr1in_4_12 r1in_4_11 r1in_4_12 0 res_seg
xr1in_4_13 r1in_4_12 r1in_4_13 0 res_seg
xr1in_4_14 r1in_4_13 r1in_4_14 0 res_seg
xr1in_4_15 r1in_4_14 x1 0 res_seg
xr2fb_1_1 out r2fb_1_1 0 res_seg
xr2fb_1_2 r2fb_1_1 r2fb_1_2 0 res_seg
xr2fb_1_3 r2fb_1_2 r2fb_1_3 0 res_seg
xr2fb_1_4 r2fb_1_3 r2fb_1_4 0 res_seg
xr2fb_1_5 r2fb_1_4 r2fb_1_5 0 res_seg
xr2fb_1_6 r2fb_1_5 r2fb_1_6 0 res_seg
xr2fb_1_7 r2fb_1_6 r2fb_1_7 0 res_seg
xr2fb_1_8 r2fb_1_7 r2fb_1_8 0 res_seg
xr2fb_1_9 r2fb_1_8 r2fb_1_9 0 res_seg
xr2fb_1_10 r2fb_1_9 r2fb_1_10 0 res_seg
xr2fb_1_11 r2fb_1_10 r2fb_1_11 0 res_seg
xr2fb_1_12 r2fb_1_11 r2fb_1_12 0 res_seg
xr2fb_1_13 r2fb_1_12 r2fb_1_13 0 res_seg
xr2fb_1_14 r2fb_1_13 r2fb_1_14 0 res_seg
xr2fb_1_15 r2fb_1_14 r2fb_1_15 0 res_seg
xr2fb_1_16 r2fb_1_15 r2fb_1_16 0 res_seg
xr2fb_1_17 r2fb_1_16 r2fb_1_17 0 res_seg
xr2fb_1_18 r2fb_1_17 r2fb_1_18 0 res_seg
xr2fb_1_19 r2fb_1_18 r2fb_1_19 0 res_seg
xr2fb_1_20 r2fb_1_19 r2fb_1_20 0 res_seg
xr2fb_1_21 r2fb_1_20 r2fb_1_21 0 res_seg
xr2fb_1_22 r2fb_1_21 r2fb_1_22 0 res_seg
xr2fb_1_23 r2fb_1_22 r2fb_1_23 0 res_seg
xr2fb_1_24 r2fb_1_23 r2fb_1_24 0 res_seg
xr2fb_1_25 r2fb_1_24 r2fb_1_25 0 res_seg
xr2fb_1_26 r2fb_1_25 r2fb_1_26 0 res_seg
xr2fb_1_27 r2fb_1_26 r2fb_1_27 0 res_seg
xr2fb_1_28 r2fb_1_27 x2 0 res_seg
xr2fb_2_1 out r2fb_2_1 0 res_seg
xr2fb_2_2 r2fb_2_1 r2fb_2_2 0 res_seg
xr2fb_2_3 r2fb_2_2 r2fb_2_3 0 res_seg
xr2fb_2_4 r2fb_2_3 r2fb_2_4 0 res_seg
xr2fb_2_5 r2fb_2_4 r2fb_2_5 0 res_seg
xr2fb_2_6 r2fb_2_5 r2fb_2_6 0 res_seg
xr2fb_2_7 r2fb_2_6 r2fb_2_7 0 res_seg
xr2fb_2_8 r2fb_2_7 r2fb_2_8 0 res_seg
xr2fb_2_9 r2fb_2_8 r2fb_2_9 0 res_seg
xr2fb_2_10 r2fb_2_9 r2fb_2_10 0 res_seg
xr2fb_2_11 r2fb_2_10 r2fb_2_11 0 res_seg
xr2fb_2_12 r2fb_2_11 r2fb_2_12 0 res_seg
xr2fb_2_13 r2fb_2_12 r2fb_2_13 0 res_seg
xr2fb_2_14 r2fb_2_13 r2fb_2_14 0 res_seg
xr2fb_2_15 r2fb_2_14 r2fb_2_15 0 res_seg
xr2fb_2_16 r2fb_2_15 r2fb_2_16 0 res_seg
xr2fb_2_17 r2fb_2_16 r2fb_2_17 0 res_seg
xr2fb_2_18 r2fb_2_17 r2fb_2_18 0 res_seg
xr2fb_2_19 r2fb_2_18 r2fb_2_19 0 res_seg
xr2fb_2_20 r2fb_2_19 r2fb_2_20 0 res_seg
xr2fb_2_21 r2fb_2_20 r2fb_2_21 0 res_seg
xr2fb_2_22 r2fb_2_21 r2fb_2_22 0 res_seg
xr2fb_2_23 r2fb_2_22 r2fb_2_23 0 res_seg
xr2fb_2_24 r2fb_2_23 r2fb_2_24 0 res_seg
xr2fb_2_25 r2fb_2_24 r2fb_2_25 0 res_seg
xr2fb_2_26 r2fb_2_25 r2fb_2_26 0 res_seg
xr2fb_2_27 r2fb_2_26 r2fb_2_27 0 res_seg
xr2fb_2_28 r2fb_2_27 x2 0 res_seg
xr2fb_3_1 out r2fb_3_1 0 res_seg
xr2fb_3_2 r2fb_3_1 r2fb_3_2 0 res_seg
xr2fb_3_3 r2fb_3_2 r2fb_3_3 0 res_seg
xr2fb_3_4 r2fb_3_3 r2fb_3_4 0 res_seg
xr2fb_3_5 r2fb_3_4 r2fb_3_5 0 res_seg
xr2fb_3_6 r2fb_3_5 r2fb_3_6 0 res_seg
xr2fb_3_7 r2fb_3_6 r2fb_3_7 0 res_seg
xr2fb_3_8 r2fb_3_7 r2fb_3_8 0 res_seg
xr2fb_3_9 r2fb_3_8 r2fb_3_9 0 res_seg
xr2fb_3_10 r2fb_3_9 r2fb_3_10 0 res_seg
xr2fb_3_11 r2fb_3_10 r2fb_3_11 0 res_seg
xr2fb_3_12 r2fb_3_11 r2fb_3_12 0 res_seg
xr2fb_3_13 r2fb_3_12 r2fb_3_13 0 res_seg
xr2fb_3_14 r2fb_3_13 r2fb_3_14 0 res_seg
xr2fb_3_15 r2fb_3_14 r2fb_3_15 0 res_seg
xr2fb_3_16 r2fb_3_15 r2fb_3_16 0 res_seg
xr2fb_3_17 r2fb_3_16 r2fb_3_17 0 res_seg
xr2fb_3_18 r2fb_3_17 r2fb_3_18 0 res_seg
xr2fb_3_19 r2fb_3_18 r2fb_3_19 0 res_seg
xr2fb_3_20 r2fb_3_19 r2fb_3_20 0 res_seg
xr2fb_3_21 r2fb_3_20 r2fb_3_21 0 res_seg
xr2fb_3_22 r2fb_3_21 r2fb_3_22 0 res_seg
xr2fb_3_23 r2fb_3_22 r2fb_3_23 0 res_seg
xr2fb_3_24 r2fb_3_23 r2fb_3_24 0 res_seg
xr2fb_3_25 r2fb_3_24 r2fb_3_25 0 res_seg
xr2fb_3_26 r2fb_3_25 r2fb_3_26 0 res_seg
xr2fb_3_27 r2fb_3_26 r2fb_3_27 0 res_seg
xr2fb_3_28 r2fb_3_27 x2 0 res_seg
xr2fb_4_1 out r2fb_4_1 0 res_seg
xr2fb_4_2 r2fb_4_1 r2fb_4_2 0 res_seg
xr2fb_4_3 r2fb_4_2 r2fb_4_3 0 res_seg
xr2fb_4_4 r2fb_4_3 r2fb_4_4 0 res_seg
xr2fb_4_5 r2fb_4_4 r2fb_4_5 0 res_seg
xr2fb_4_6 r2fb_4_5 r2fb_4_6 0 res_seg
xr2fb_4_7 r2fb_4_6 r2fb_4_7 0 res_seg
xr2fb_4_8 r2fb_4_7 r2fb_4_8 0 res_seg
xr2fb_4_9 r2fb_4_8 r2fb_4_9 0 res_seg
xr2fb_4_10 r2fb_4_9 r2fb_4_10 0 res_seg
xr2fb_4_11 r2fb_4_10 r2fb_4_11 0 res_seg
xr2fb_4_12 r2fb_4_11 r2fb_4_12 0 res_seg
xr2fb_4_13 r2fb_4_12 r2fb_4_13 0 res_seg
xr2fb_4_14 r2fb_4_13 r2fb_4_14 0 res_seg
xr2fb_4_15 r2fb_4_14 r2fb_4_15 0 res_seg
xr2fb_4_16 r2fb_4_15 r2fb_4_16 0 res_seg
xr2fb_4_17 r2fb_4_16 r2fb_4_17 0 res_seg
xr2fb_4_18 r2fb_4_17 r2fb_4_18 0 res_seg
xr2fb_4_19 r2fb_4_18 r2fb_4_19 0 res_seg
xr2fb_4_20 r2fb_4_19 r2fb_4_20 0 res_seg
xr2fb_4_21 r2fb_4_20 r2fb_4_21 0 res_seg
xr2fb_4_22 r2fb_4_21 r2fb_4_22 0 res_seg
xr2fb_4_23 r2fb_4_22 r2fb_4_23 0 res_seg
xr2fb_4_24 r2fb_4_23 r2fb_4_24 0 res_seg
xr2fb_4_25 r2fb_4_24 r2fb_4_25 0 res_seg
xr2fb_4_26 r2fb_4_25 r2fb_4_26 0 res_seg
xr2fb_4_27 r2fb_4_26 r2fb_4_27 0 res_seg
xr2fb_4_28 r2fb_4_27 x2 0 res_seg
xr2in_1_1 vin r2in_1_1 0 res_seg
xr2in_1_2 r2in_1_1 r2in_1_2 0 res_seg
xr2in_1_3 r2in_1_2 r2in_1_3 0 res_seg
xr2in_1_4 r2in_1_3 r2in_1_4 0 res_seg
xr2in_1_5 r2in_1_4 r2in_1_5 0 res_seg
xr2in_1_6 r2in_1_5 r2in_1_6 0 res_seg
xr2in_1_7 r2in_1_6 r2in_1_7 0 res_seg
xr2in_1_8 r2in_1_7 r2in_1_8 0 res_seg
xr2in_1_9 r2in_1_8 r2in_1_9 0 res_seg
xr2in_1_10 r2in_1_9 r2in_1_10 0 res_seg
xr2in_1_11 r2in_1_10 r2in_1_11 0 res_seg
xr2in_1_12 r2in_1_11 r2in_1_12 0 res_seg
xr2in_1_13 r2in_1_12 r2in_1_13 0 res_seg
xr2in_1_14 r2in_1_13 r2in_1_14 0 res_seg
xr2in_1_15 r2in_1_14 r2in_1_15 0 res_seg
xr2in_1_16 r2in_1_15 r2in_1_16 0 res_seg
xr2in_1_17 r2in_1_16 r2in_1_17 0 res_seg
xr2in_1_18 r2in_1_17 r2in_1_18 0 res_seg
xr2in_1_19 r2in_1_18 r2in_1_19 0 res_seg
xr2in_1_20 r2in_1_19 r2in_1_20 0 res_seg
xr2in_1_21 r2in_1_20 r2in_1_21 0 res_seg
xr2in_1_22 r2in_1_21 r2in_1_22 0 res_seg
xr2in_1_23 r2in_1_22 r2in_1_23 0 res_seg
xr2in_1_24 r2in_1_23 r2in_1_24 0 res_seg
xr2in_1_25 r2in_1_24 r2in_1_25 0 res_seg
xr2in_1_26 r2in_1_25 r2in_1_26 0 res_seg
xr2in_1_27 r2in_1_26 r2in_1_27 0 res_seg
xr2in_1_28 r2in_1_27 r2in_1_28 0 res_seg
xr2in_1_29 r2in_1_28 r2in_1_29 0 res_seg
xr2in_1_30 r2in_1_29 r2in_1_30 0 res_seg
xr2in_1_31 r2in_1_30 r2in_1_31 0 res_seg
xr2in_1_32 r2in_1_31 r2in_1_32 0 res_seg
xr2in_1_33 r2in_1_32 r2in_1_33 0 res_seg
xr2in_1_34 r2in_1_33 r2in_1_34 0 res_seg
xr2in_1_35 r2in_1_34 x2 0 res_seg
xr2in_2_1 vin r2in_2_1 0 res_seg
xr2in_2_2 r2in_2_1 r2in_2_2 0 res_seg
xr2in_2_3 r2in_2_2 r2in_2_3 0 res_seg
xr2in_2_4 r2in_2_3 r2in_2_4 0 res_seg
xr2in_2_5 r2in_2_4 r2in_2_5 0 res_seg
xr2in_2_6 r2in_2_5 r2in_2_6 0 res_seg
xr2in_2_7 r2in_2_6 r2in_2_7 0 res_seg
xr2in_2_8 r2in_2_7 r2in_2_8 0 res_seg
xr2in_2_9 r2in_2_8 r2in_2_9 0 res_seg
xr2in_2_10 r2in_2_9 r2in_2_10 0 res_seg
xr2in_2_11 r2in_2_10 r2in_2_11 0 res_seg
xr2in_2_12 r2in_2_11 r2in_2_12 0 res_seg
xr2in_2_13 r2in_2_12 r2in_2_13 0 res_seg
xr2in_2_14 r2in_2_13 r2in_2_14 0 res_seg
xr2in_2_15 r2in_2_14 r2in_2_15 0 res_seg
xr2in_2_16 r2in_2_15 r2in_2_16 0 res_seg
xr2in_2_17 r2in_2_16 r2in_2_17 0 res_seg
xr2in_2_18 r2in_2_17 r2in_2_18 0 res_seg
xr2in_2_19 r2in_2_18 r2in_2_19 0 res_seg
xr2in_2_20 r2in_2_19 r2in_2_20 0 res_seg
xr2in_2_21 r2in_2_20 r2in_2_21 0 res_seg
xr2in_2_22 r2in_2_21 r2in_2_22 0 res_seg
xr2in_2_23 r2in_2_22 r2in_2_23 0 res_seg
xr2in_2_24 r2in_2_23 r2in_2_24 0 res_seg
xr2in_2_25 r2in_2_24 r2in_2_25 0 res_seg
xr2in_2_26 r2in_2_25 r2in_2_26 0 res_seg
xr2in_2_27 r2in_2_26 r2in_2_27 0 res_seg
xr2in_2_28 r2in_2_27 r2in_2_28 0 res_seg
xr2in_2_29 r2in_2_28 r2in_2_29 0 res_seg
xr2in_2_30 r2in_2_29 r2in_2_30 0 res_seg
xr2in_2_31 r2in_2_30 r2in_2_31 0 res_seg
xr2in_2_32 r2in_2_31 r2in_2_32 0 res_seg
xr2in_2_33 r2in_2_32 r2in_2_33 0 res_seg
xr2in_2_34 r2in_2_33 r2in_2_34 0 res_seg
xr2in_2_35 r2in_2_34 x2 0 res_seg
xr2in_3_1 vin r2in_3_1 0 res_seg
xr2in_3_2 r2in_3_1 r2in_3_2 0 res_seg
xr2in_3_3 r2in_3_2 r2in_3_3 0 res_seg
xr2in_3_4 r2in_3_3 r2in_3_4 0 res_seg
xr2in_3_5 r2in_3_4 r2in_3_5 0 res_seg
xr2in_3_6 r2in_3_5 r2in_3_6 0 res_seg
xr2in_3_7 r2in_3_6 r2in_3_7 0 res_seg
xr2in_3_8 r2in_3_7 r2in_3_8 0 res_seg
xr2in_3_9 r2in_3_8 r2in_3_9 0 res_seg
xr2in_3_10 r2in_3_9 r2in_3_10 0 res_seg
xr2in_3_11 r2in_3_10 r2in_3_11 0 res_seg
xr2in_3_12 r2in_3_11 r2in_3_12 0 res_seg
xr2in_3_13 r2in_3_12 r2in_3_13 0 res_seg
xr2in_3_14 r2in_3_13 r2in_3_14 0 res_seg
xr2in_3_15 r2in_3_14 r2in_3_15 0 res_seg
xr2in_3_16 r2in_3_15 r2in_3_16 0 res_seg
xr2in_3_17 r2in_3_16 r2in_3_17 0 res_seg
xr2in_3_18 r2in_3_17 r2in_3_18 0 res_seg
xr2in_3_19 r2in_3_18 r2in_3_19 0 res_seg
xr2in_3_20 r2in_3_19 r2in_3_20 0 res_seg
xr2in_3_21 r2in_3_20 r2in_3_21 0 res_seg
xr2in_3_22 r2in_3_21 r2in_3_22 0 res_seg
xr2in_3_23 r2in_3_22 r2in_3_23 0 res_seg
xr2in_3_24 r2in_3_23 r2in_3_24 0 res_seg
xr2in_3_25 r2in_3_24 r2in_3_25 0 res_seg
xr2in_3_26 r2in_3_25 r2in_3_26 0 res_seg
xr2in_3_27 r2in_3_26 r2in_3_27 0 res_seg
xr2in_3_28 r2in_3_27 r2in_3_28 0 res_seg
xr2in_3_29 r2in_3_28 r2in_3_29 0 res_seg
xr2in_3_30 r2in_3_29 r2in_3_30 0 res_seg
xr2in_3_31 r2in_3_30 r2in_3_31 0 res_seg
xr2in_3_32 r2in_3_31 r2in_3_32 0 res_seg
xr2in_3_33 r2in_3_32 r2in_3_33 0 res_seg
xr2in_3_34 r2in_3_33 r2in_3_34 0 res_seg
xr2in_3_35 r2in_3_34 x2 0 res_seg
xr2in_4_1 vin r2in_4_1 0 res_seg
xr2in_4_2 r2in_4_1 r2in_4_2 0 res_seg
xr2in_4_3 r2in_4_2 r2in_4_3 0 res_seg
xr2in_4_4 r2in_4_3 r2in_4_4 0 res_seg
xr2in_4_5 r2in_4_4 r2in_4_5 0 res_seg
xr2in_4_6 r2in_4_5 r2in_4_6 0 res_seg
xr2in_4_7 r2in_4_6 r2in_4_7 0 res_seg
xr2in_4_8 r2in_4_7 r2in_4_8 0 res_seg
xr2in_4_9 r2in_4_8 r2in_4_9 0 res_seg
xr2in_4_10 r2in_4_9 r2in_4_10 0 res_seg
xr2in_4_11 r2in_4_10 r2in_4_11 0 res_seg
xr2in_4_12 r2in_4_11 r2in_4_12 0 res_seg
xr2in_4_13 r2in_4_12 r2in_4_13 0 res_seg
xr2in_4_14 r2in_4_13 r2in_4_14 0 res_seg
xr2in_4_15 r2in_4_14 r2in_4_15 0 res_seg
xr2in_4_16 r2in_4_15 r2in_4_16 0 res_seg
xr2in_4_17 r2in_4_16 r2in_4_17 0 res_seg
xr2in_4_18 r2in_4_17 r2in_4_18 0 res_seg
xr2in_4_19 r2in_4_18 r2in_4_19 0 res_seg
xr2in_4_20 r2in_4_19 r2in_4_20 0 res_seg
xr2in_4_21 r2in_4_20 r2in_4_21 0 res_seg
xr2in_4_22 r2in_4_21 r2in_4_22 0 res_seg
xr2in_4_23 r2in_4_22 r2in_4_23 0 res_seg
xr2in_4_24 r2in_4_23 r2in_4_24 0 res_seg
xr2in_4_25 r2in_4_24 r2in_4_25 0 res_seg
xr2in_4_26 r2in_4_25 r2in_4_26 0 res_seg
xr2in_4_27 r2in_4_26 r2in_4_27 0 res_seg
xr2in_4_28 r2in_4_27 r2in_4_28 0 res_seg
xr2in_4_29 r2in_4_28 r2in_4_29 0 res_seg
xr2in_4_30 r2in_4_29 r2in_4_30 0 res_seg
xr2in_4_31 r2in_4_30 r2in_4_31 0 res_seg
xr2in_4_32 r2in_4_31 r2in_4_32 0 res_seg
xr2in_4_33 r2in_4_32 r2in_4_33 0 res_seg
xr2in_4_34 r2in_4_33 r2in_4_34 0 res_seg
xr2in_4_35 r2in_4_34 x2 0 res_seg
xs1_n1 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n2 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n3 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n4 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n5 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n6 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n7 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n8 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n9 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n10 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n11 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n12 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n13 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n14 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n15 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n16 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n17 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n18 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n19 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n20 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n21 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n22 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n23 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n24 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n25 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_n26 x1 s1_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_p1 x1 s1_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_p2 x1 s1_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_p3 x1 s1_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_p4 x1 s1_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_p5 x1 s1_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_p6 x1 s1_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_p7 x1 s1_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n1 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n2 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n3 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n4 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n5 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n6 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n7 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n8 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n9 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n10 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n11 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n12 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n13 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n14 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n15 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n16 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n17 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n18 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n19 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n20 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n21 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n22 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n23 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n24 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n25 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_n26 x2 s2_n vg 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_p1 x2 s2_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_p2 x2 s2_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_p3 x2 s2_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_p4 x2 s2_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_p5 x2 s2_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_p6 x2 s2_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_p7 x2 s2_p vg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
xjoin0 vg bit0 top0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshort0_n top0 bit0_b out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort0_p top0 bit0 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1_1 top1 out mim_unit
xc1_2 top1 out mim_unit
xc1_3 top1 out mim_unit
xc1_4 top1 out mim_unit
xjoin1 vg bit1 top1 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xshort1_n top1 bit1_b out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort1_p top1 bit1 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2_1 top2 out mim_unit
xc2_2 top2 out mim_unit
xc2_3 top2 out mim_unit
xc2_4 top2 out mim_unit
xc2_5 top2 out mim_unit
xc2_6 top2 out mim_unit
xc2_7 top2 out mim_unit
xc2_8 top2 out mim_unit
xjoin2 vg bit2 top2 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xshort2_n top2 bit2_b out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort2_p top2 bit2 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
xjoin3 vg bit3 top3 0 sky130_fd_pr__nfet_01v8 w=110 l=0.15 ad=31.9 as=31.9 pd=220.58 ps=220.58
xshort3_n top3 bit3_b out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshort3_p top3 bit3 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends feedback
* s1, code 6
iref_s1_6 vdd iref_s1_6 10e-6
xdut_s1_6 cm inn_s1_6 out_s1_6 iref_s1_6 vdd 0 opamp
vinj_s1_6 inn_s1_6 vg_s1_6 dc 0 ac 1
iinj_s1_6 0 vg_s1_6 dc 0 ac 0
vsignal_s1_6 vin_s1_6 cm dc 0 ac 0
xfeedback_s1_6 out_s1_6 vg_s1_6 vin_s1_6 cm vdd vdd 0 0 vdd 0 vdd vdd 0 vdd 0 0 vdd feedback
.nodeset v(out_s1_6)={vdd/2} v(vg_s1_6)={vdd/2}
* s2, code 6
iref_s2_6 vdd iref_s2_6 10e-6
xdut_s2_6 cm inn_s2_6 out_s2_6 iref_s2_6 vdd 0 opamp
vinj_s2_6 inn_s2_6 vg_s2_6 dc 0 ac 1
iinj_s2_6 0 vg_s2_6 dc 0 ac 0
vsignal_s2_6 vin_s2_6 cm dc 0 ac 0
xfeedback_s2_6 out_s2_6 vg_s2_6 vin_s2_6 cm vdd 0 vdd vdd 0 0 vdd vdd 0 vdd 0 0 vdd feedback
.nodeset v(out_s2_6)={vdd/2} v(vg_s2_6)={vdd/2}
* gap, code 6
iref_gap_6 vdd iref_gap_6 10e-6
xdut_gap_6 cm inn_gap_6 out_gap_6 iref_gap_6 vdd 0 opamp
vinj_gap_6 inn_gap_6 vg_gap_6 dc 0 ac 1
iinj_gap_6 0 vg_gap_6 dc 0 ac 0
vsignal_gap_6 vin_gap_6 cm dc 0 ac 0
xfeedback_gap_6 out_gap_6 vg_gap_6 vin_gap_6 cm vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 vdd feedback
.nodeset v(out_gap_6)={vdd/2} v(vg_gap_6)={vdd/2}
* s1, code 15
iref_s1_15 vdd iref_s1_15 10e-6
xdut_s1_15 cm inn_s1_15 out_s1_15 iref_s1_15 vdd 0 opamp
vinj_s1_15 inn_s1_15 vg_s1_15 dc 0 ac 1
iinj_s1_15 0 vg_s1_15 dc 0 ac 0
vsignal_s1_15 vin_s1_15 cm dc 0 ac 0
xfeedback_s1_15 out_s1_15 vg_s1_15 vin_s1_15 cm vdd vdd 0 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 feedback
.nodeset v(out_s1_15)={vdd/2} v(vg_s1_15)={vdd/2}
* s2, code 15
iref_s2_15 vdd iref_s2_15 10e-6
xdut_s2_15 cm inn_s2_15 out_s2_15 iref_s2_15 vdd 0 opamp
vinj_s2_15 inn_s2_15 vg_s2_15 dc 0 ac 1
iinj_s2_15 0 vg_s2_15 dc 0 ac 0
vsignal_s2_15 vin_s2_15 cm dc 0 ac 0
xfeedback_s2_15 out_s2_15 vg_s2_15 vin_s2_15 cm vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 feedback
.nodeset v(out_s2_15)={vdd/2} v(vg_s2_15)={vdd/2}
* gap, code 15
iref_gap_15 vdd iref_gap_15 10e-6
xdut_gap_15 cm inn_gap_15 out_gap_15 iref_gap_15 vdd 0 opamp
vinj_gap_15 inn_gap_15 vg_gap_15 dc 0 ac 1
iinj_gap_15 0 vg_gap_15 dc 0 ac 0
vsignal_gap_15 vin_gap_15 cm dc 0 ac 0
xfeedback_gap_15 out_gap_15 vg_gap_15 vin_gap_15 cm vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 feedback
.nodeset v(out_gap_15)={vdd/2} v(vg_gap_15)={vdd/2}
.control
set num_threads=1
ac dec 20 1k 3g
alter @vinj_s1_6[acmag]=0
alter @iinj_s1_6[acmag]=1
alter @vinj_s2_6[acmag]=0
alter @iinj_s2_6[acmag]=1
alter @vinj_gap_6[acmag]=0
alter @iinj_gap_6[acmag]=1
alter @vinj_s1_15[acmag]=0
alter @iinj_s1_15[acmag]=1
alter @vinj_s2_15[acmag]=0
alter @iinj_s2_15[acmag]=1
alter @vinj_gap_15[acmag]=0
alter @iinj_gap_15[acmag]=1
ac dec 20 1k 3g
* s1, code 6
let tv = -ac1.v(vg_s1_6) / ac1.v(inn_s1_6)
let ti = -(1 + i(vinj_s1_6)) / i(vinj_s1_6)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let tv_db = db(tv)
let tv_phase = 180 / pi * cph(tv)
meas ac crossing find loop_phase when loop_db=0
meas ac crossing_tv find tv_phase when tv_db=0
meas ac unity_hz when loop_db=0
let phase_margin_deg = 180 + crossing
let phase_margin_tv_deg = 180 + crossing_tv
print phase_margin_deg phase_margin_tv_deg
* s2, code 6
let tv = -ac1.v(vg_s2_6) / ac1.v(inn_s2_6)
let ti = -(1 + i(vinj_s2_6)) / i(vinj_s2_6)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let tv_db = db(tv)
let tv_phase = 180 / pi * cph(tv)
meas ac crossing find loop_phase when loop_db=0
meas ac crossing_tv find tv_phase when tv_db=0
meas ac unity_hz when loop_db=0
let phase_margin_deg = 180 + crossing
let phase_margin_tv_deg = 180 + crossing_tv
print phase_margin_deg phase_margin_tv_deg
* gap, code 6
let tv = -ac1.v(vg_gap_6) / ac1.v(inn_gap_6)
let ti = -(1 + i(vinj_gap_6)) / i(vinj_gap_6)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let tv_db = db(tv)
let tv_phase = 180 / pi * cph(tv)
meas ac crossing find loop_phase when loop_db=0
meas ac crossing_tv find tv_phase when tv_db=0
meas ac unity_hz when loop_db=0
let phase_margin_deg = 180 + crossing
let phase_margin_tv_deg = 180 + crossing_tv
print phase_margin_deg phase_margin_tv_deg
* s1, code 15
let tv = -ac1.v(vg_s1_15) / ac1.v(inn_s1_15)
let ti = -(1 + i(vinj_s1_15)) / i(vinj_s1_15)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let tv_db = db(tv)
let tv_phase = 180 / pi * cph(tv)
meas ac crossing find loop_phase when loop_db=0
meas ac crossing_tv find tv_phase when tv_db=0
meas ac unity_hz when loop_db=0
let phase_margin_deg = 180 + crossing
let phase_margin_tv_deg = 180 + crossing_tv
print phase_margin_deg phase_margin_tv_deg
* s2, code 15
let tv = -ac1.v(vg_s2_15) / ac1.v(inn_s2_15)
let ti = -(1 + i(vinj_s2_15)) / i(vinj_s2_15)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let tv_db = db(tv)
let tv_phase = 180 / pi * cph(tv)
meas ac crossing find loop_phase when loop_db=0
meas ac crossing_tv find tv_phase when tv_db=0
meas ac unity_hz when loop_db=0
let phase_margin_deg = 180 + crossing
let phase_margin_tv_deg = 180 + crossing_tv
print phase_margin_deg phase_margin_tv_deg
* gap, code 15
let tv = -ac1.v(vg_gap_15) / ac1.v(inn_gap_15)
let ti = -(1 + i(vinj_gap_15)) / i(vinj_gap_15)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let tv_db = db(tv)
let tv_phase = 180 / pi * cph(tv)
meas ac crossing find loop_phase when loop_db=0
meas ac crossing_tv find tv_phase when tv_db=0
meas ac unity_hz when loop_db=0
let phase_margin_deg = 180 + crossing
let phase_margin_tv_deg = 180 + crossing_tv
print phase_margin_deg phase_margin_tv_deg
alter @iinj_s1_6[acmag]=0
alter @vsignal_s1_6[acmag]=1
alter @iinj_s2_6[acmag]=0
alter @vsignal_s2_6[acmag]=1
alter @iinj_gap_6[acmag]=0
alter @iinj_s1_15[acmag]=0
alter @iinj_s2_15[acmag]=0
alter @iinj_gap_15[acmag]=0
ac lin 3 1 100
* s1, code 6
let gain_db = db(-v(out_s1_6) / v(inn_s1_6))
meas ac dc_gain_db find gain_db at=10
* s2, code 6
let gain_db = db(-v(out_s2_6) / v(inn_s2_6))
meas ac dc_gain_db find gain_db at=10
.endc
.end
