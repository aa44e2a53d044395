* written by atisr emit from designs/sw2r.tcl
.subckt res_array vin vout x1 x2 b
* R1in, R1fb, R2in and R2fb as strings of res_seg, bodies on b
xr1in_1_1 vin r1in_1_1 b res_seg
xr1in_1_2 r1in_1_1 r1in_1_2 b res_seg
xr1in_1_3 r1in_1_2 r1in_1_3 b res_seg
xr1in_1_4 r1in_1_3 r1in_1_4 b res_seg
xr1in_1_5 r1in_1_4 r1in_1_5 b res_seg
xr1in_1_6 r1in_1_5 r1in_1_6 b res_seg
xr1in_1_7 r1in_1_6 r1in_1_7 b res_seg
xr1in_1_8 r1in_1_7 r1in_1_8 b res_seg
xr1in_1_9 r1in_1_8 r1in_1_9 b res_seg
xr1in_1_10 r1in_1_9 r1in_1_10 b res_seg
xr1in_1_11 r1in_1_10 r1in_1_11 b res_seg
xr1in_1_12 r1in_1_11 r1in_1_12 b res_seg
xr1in_1_13 r1in_1_12 r1in_1_13 b res_seg
xr1in_1_14 r1in_1_13 r1in_1_14 b res_seg
xr1in_1_15 r1in_1_14 r1in_1_15 b res_seg
xr1in_1_16 r1in_1_15 r1in_1_16 b res_seg
xr1in_1_17 r1in_1_16 r1in_1_17 b res_seg
xr1in_1_18 r1in_1_17 r1in_1_18 b res_seg
xr1in_1_19 r1in_1_18 r1in_1_19 b res_seg
xr1in_1_20 r1in_1_19 x1 b res_seg
xr1in_2_1 vin r1in_2_1 b res_seg
xr1in_2_2 r1in_2_1 r1in_2_2 b res_seg
xr1in_2_3 r1in_2_2 r1in_2_3 b res_seg
xr1in_2_4 r1in_2_3 r1in_2_4 b res_seg
xr1in_2_5 r1in_2_4 r1in_2_5 b res_seg
xr1in_2_6 r1in_2_5 r1in_2_6 b res_seg
xr1in_2_7 r1in_2_6 r1in_2_7 b res_seg
xr1in_2_8 r1in_2_7 r1in_2_8 b res_seg
xr1in_2_9 r1in_2_8 r1in_2_9 b res_seg
xr1in_2_10 r1in_2_9 r1in_2_10 b res_seg
xr1in_2_11 r1in_2_10 r1in_2_11 b res_seg
xr1in_2_12 r1in_2_11 r1in_2_12 b res_seg
xr1in_2_13 r1in_2_12 r1in_2_13 b res_seg
xr1in_2_14 r1in_2_13 r1in_2_14 b res_seg
xr1in_2_15 r1in_2_14 r1in_2_15 b res_seg
xr1in_2_16 r1in_2_15 r1in_2_16 b res_seg
xr1in_2_17 r1in_2_16 r1in_2_17 b res_seg
xr1in_2_18 r1in_2_17 r1in_2_18 b res_seg
xr1in_2_19 r1in_2_18 r1in_2_19 b res_seg
xr1in_2_20 r1in_2_19 x1 b res_seg
xr1in_3_1 vin r1in_3_1 b res_seg
xr1in_3_2 r1in_3_1 r1in_3_2 b res_seg
xr1in_3_3 r1in_3_2 r1in_3_3 b res_seg
xr1in_3_4 r1in_3_3 r1in_3_4 b res_seg
xr1in_3_5 r1in_3_4 r1in_3_5 b res_seg
xr1in_3_6 r1in_3_5 r1in_3_6 b res_seg
xr1in_3_7 r1in_3_6 r1in_3_7 b res_seg
xr1in_3_8 r1in_3_7 r1in_3_8 b res_seg
xr1in_3_9 r1in_3_8 r1in_3_9 b res_seg
xr1in_3_10 r1in_3_9 r1in_3_10 b res_seg
xr1in_3_11 r1in_3_10 r1in_3_11 b res_seg
xr1in_3_12 r1in_3_11 r1in_3_12 b res_seg
xr1in_3_13 r1in_3_12 r1in_3_13 b res_seg
xr1in_3_14 r1in_3_13 r1in_3_14 b res_seg
xr1in_3_15 r1in_3_14 r1in_3_15 b res_seg
xr1in_3_16 r1in_3_15 r1in_3_16 b res_seg
xr1in_3_17 r1in_3_16 r1in_3_17 b res_seg
xr1in_3_18 r1in_3_17 r1in_3_18 b res_seg
xr1in_3_19 r1in_3_18 r1in_3_19 b res_seg
xr1in_3_20 r1in_3_19 x1 b res_seg
xr1in_4_1 vin r1in_4_1 b res_seg
xr1in_4_2 r1in_4_1 r1in_4_2 b res_seg
xr1in_4_3 r1in_4_2 r1in_4_3 b res_seg
xr1in_4_4 r1in_4_3 r1in_4_4 b res_seg
xr1in_4_5 r1in_4_4 r1in_4_5 b res_seg
xr1in_4_6 r1in_4_5 r1in_4_6 b res_seg
xr1in_4_7 r1in_4_6 r1in_4_7 b res_seg
xr1in_4_8 r1in_4_7 r1in_4_8 b res_seg
xr1in_4_9 r1in_4_8 r1in_4_9 b res_seg
xr1in_4_10 r1in_4_9 r1in_4_10 b res_seg
xr1in_4_11 r1in_4_10 r1in_4_11 b res_seg
xr1in_4_12 r1in_4_11 r1in_4_12 b res_seg
xr1in_4_13 r1in_4_12 r1in_4_13 b res_seg
xr1in_4_14 r1in_4_13 r1in_4_14 b res_seg
xr1in_4_15 r1in_4_14 r1in_4_15 b res_seg
xr1in_4_16 r1in_4_15 r1in_4_16 b res_seg
xr1in_4_17 r1in_4_16 r1in_4_17 b res_seg
xr1in_4_18 r1in_4_17 r1in_4_18 b res_seg
xr1in_4_19 r1in_4_18 r1in_4_19 b res_seg
xr1in_4_20 r1in_4_19 x1 b res_seg
xr1fb_1_1 vout r1fb_1_1 b res_seg
xr1fb_1_2 r1fb_1_1 r1fb_1_2 b res_seg
xr1fb_1_3 r1fb_1_2 r1fb_1_3 b res_seg
xr1fb_1_4 r1fb_1_3 r1fb_1_4 b res_seg
xr1fb_1_5 r1fb_1_4 r1fb_1_5 b res_seg
xr1fb_1_6 r1fb_1_5 r1fb_1_6 b res_seg
xr1fb_1_7 r1fb_1_6 r1fb_1_7 b res_seg
xr1fb_1_8 r1fb_1_7 r1fb_1_8 b res_seg
xr1fb_1_9 r1fb_1_8 r1fb_1_9 b res_seg
xr1fb_1_10 r1fb_1_9 r1fb_1_10 b res_seg
xr1fb_1_11 r1fb_1_10 r1fb_1_11 b res_seg
xr1fb_1_12 r1fb_1_11 r1fb_1_12 b res_seg
xr1fb_1_13 r1fb_1_12 r1fb_1_13 b res_seg
xr1fb_1_14 r1fb_1_13 r1fb_1_14 b res_seg
xr1fb_1_15 r1fb_1_14 r1fb_1_15 b res_seg
xr1fb_1_16 r1fb_1_15 x1 b res_seg
xr1fb_2_1 vout r1fb_2_1 b res_seg
xr1fb_2_2 r1fb_2_1 r1fb_2_2 b res_seg
xr1fb_2_3 r1fb_2_2 r1fb_2_3 b res_seg
xr1fb_2_4 r1fb_2_3 r1fb_2_4 b res_seg
xr1fb_2_5 r1fb_2_4 r1fb_2_5 b res_seg
xr1fb_2_6 r1fb_2_5 r1fb_2_6 b res_seg
xr1fb_2_7 r1fb_2_6 r1fb_2_7 b res_seg
xr1fb_2_8 r1fb_2_7 r1fb_2_8 b res_seg
xr1fb_2_9 r1fb_2_8 r1fb_2_9 b res_seg
xr1fb_2_10 r1fb_2_9 r1fb_2_10 b res_seg
xr1fb_2_11 r1fb_2_10 r1fb_2_11 b res_seg
xr1fb_2_12 r1fb_2_11 r1fb_2_12 b res_seg
xr1fb_2_13 r1fb_2_12 r1fb_2_13 b res_seg
xr1fb_2_14 r1fb_2_13 r1fb_2_14 b res_seg
xr1fb_2_15 r1fb_2_14 r1fb_2_15 b res_seg
xr1fb_2_16 r1fb_2_15 x1 b res_seg
xr1fb_3_1 vout r1fb_3_1 b res_seg
xr1fb_3_2 r1fb_3_1 r1fb_3_2 b res_seg
xr1fb_3_3 r1fb_3_2 r1fb_3_3 b res_seg
xr1fb_3_4 r1fb_3_3 r1fb_3_4 b res_seg
xr1fb_3_5 r1fb_3_4 r1fb_3_5 b res_seg
xr1fb_3_6 r1fb_3_5 r1fb_3_6 b res_seg
xr1fb_3_7 r1fb_3_6 r1fb_3_7 b res_seg
xr1fb_3_8 r1fb_3_7 r1fb_3_8 b res_seg
xr1fb_3_9 r1fb_3_8 r1fb_3_9 b res_seg
xr1fb_3_10 r1fb_3_9 r1fb_3_10 b res_seg
xr1fb_3_11 r1fb_3_10 r1fb_3_11 b res_seg
xr1fb_3_12 r1fb_3_11 r1fb_3_12 b res_seg
xr1fb_3_13 r1fb_3_12 r1fb_3_13 b res_seg
xr1fb_3_14 r1fb_3_13 r1fb_3_14 b res_seg
xr1fb_3_15 r1fb_3_14 r1fb_3_15 b res_seg
xr1fb_3_16 r1fb_3_15 x1 b res_seg
xr1fb_4_1 vout r1fb_4_1 b res_seg
xr1fb_4_2 r1fb_4_1 r1fb_4_2 b res_seg
xr1fb_4_3 r1fb_4_2 r1fb_4_3 b res_seg
xr1fb_4_4 r1fb_4_3 r1fb_4_4 b res_seg
xr1fb_4_5 r1fb_4_4 r1fb_4_5 b res_seg
xr1fb_4_6 r1fb_4_5 r1fb_4_6 b res_seg
xr1fb_4_7 r1fb_4_6 r1fb_4_7 b res_seg
xr1fb_4_8 r1fb_4_7 r1fb_4_8 b res_seg
xr1fb_4_9 r1fb_4_8 r1fb_4_9 b res_seg
xr1fb_4_10 r1fb_4_9 r1fb_4_10 b res_seg
xr1fb_4_11 r1fb_4_10 r1fb_4_11 b res_seg
xr1fb_4_12 r1fb_4_11 r1fb_4_12 b res_seg
xr1fb_4_13 r1fb_4_12 r1fb_4_13 b res_seg
xr1fb_4_14 r1fb_4_13 r1fb_4_14 b res_seg
xr1fb_4_15 r1fb_4_14 r1fb_4_15 b res_seg
xr1fb_4_16 r1fb_4_15 x1 b res_seg
xr2in_1_1 vin r2in_1_1 b res_seg
xr2in_1_2 r2in_1_1 r2in_1_2 b res_seg
xr2in_1_3 r2in_1_2 r2in_1_3 b res_seg
xr2in_1_4 r2in_1_3 r2in_1_4 b res_seg
xr2in_1_5 r2in_1_4 r2in_1_5 b res_seg
xr2in_1_6 r2in_1_5 r2in_1_6 b res_seg
xr2in_1_7 r2in_1_6 r2in_1_7 b res_seg
xr2in_1_8 r2in_1_7 r2in_1_8 b res_seg
xr2in_1_9 r2in_1_8 r2in_1_9 b res_seg
xr2in_1_10 r2in_1_9 r2in_1_10 b res_seg
xr2in_1_11 r2in_1_10 r2in_1_11 b res_seg
xr2in_1_12 r2in_1_11 r2in_1_12 b res_seg
xr2in_1_13 r2in_1_12 r2in_1_13 b res_seg
xr2in_1_14 r2in_1_13 r2in_1_14 b res_seg
xr2in_1_15 r2in_1_14 r2in_1_15 b res_seg
xr2in_1_16 r2in_1_15 r2in_1_16 b res_seg
xr2in_1_17 r2in_1_16 r2in_1_17 b res_seg
xr2in_1_18 r2in_1_17 r2in_1_18 b res_seg
xr2in_1_19 r2in_1_18 r2in_1_19 b res_seg
xr2in_1_20 r2in_1_19 r2in_1_20 b res_seg
xr2in_1_21 r2in_1_20 r2in_1_21 b res_seg
xr2in_1_22 r2in_1_21 r2in_1_22 b res_seg
xr2in_1_23 r2in_1_22 r2in_1_23 b res_seg
xr2in_1_24 r2in_1_23 r2in_1_24 b res_seg
xr2in_1_25 r2in_1_24 r2in_1_25 b res_seg
xr2in_1_26 r2in_1_25 r2in_1_26 b res_seg
xr2in_1_27 r2in_1_26 r2in_1_27 b res_seg
xr2in_1_28 r2in_1_27 r2in_1_28 b res_seg
xr2in_1_29 r2in_1_28 r2in_1_29 b res_seg
xr2in_1_30 r2in_1_29 r2in_1_30 b res_seg
xr2in_1_31 r2in_1_30 r2in_1_31 b res_seg
xr2in_1_32 r2in_1_31 r2in_1_32 b res_seg
xr2in_1_33 r2in_1_32 r2in_1_33 b res_seg
xr2in_1_34 r2in_1_33 r2in_1_34 b res_seg
xr2in_1_35 r2in_1_34 r2in_1_35 b res_seg
xr2in_1_36 r2in_1_35 r2in_1_36 b res_seg
xr2in_1_37 r2in_1_36 r2in_1_37 b res_seg
xr2in_1_38 r2in_1_37 r2in_1_38 b res_seg
xr2in_1_39 r2in_1_38 r2in_1_39 b res_seg
xr2in_1_40 r2in_1_39 r2in_1_40 b res_seg
xr2in_1_41 r2in_1_40 r2in_1_41 b res_seg
xr2in_1_42 r2in_1_41 r2in_1_42 b res_seg
xr2in_1_43 r2in_1_42 r2in_1_43 b res_seg
xr2in_1_44 r2in_1_43 r2in_1_44 b res_seg
xr2in_1_45 r2in_1_44 x2 b res_seg
xr2in_2_1 vin r2in_2_1 b res_seg
xr2in_2_2 r2in_2_1 r2in_2_2 b res_seg
xr2in_2_3 r2in_2_2 r2in_2_3 b res_seg
xr2in_2_4 r2in_2_3 r2in_2_4 b res_seg
xr2in_2_5 r2in_2_4 r2in_2_5 b res_seg
xr2in_2_6 r2in_2_5 r2in_2_6 b res_seg
xr2in_2_7 r2in_2_6 r2in_2_7 b res_seg
xr2in_2_8 r2in_2_7 r2in_2_8 b res_seg
xr2in_2_9 r2in_2_8 r2in_2_9 b res_seg
xr2in_2_10 r2in_2_9 r2in_2_10 b res_seg
xr2in_2_11 r2in_2_10 r2in_2_11 b res_seg
xr2in_2_12 r2in_2_11 r2in_2_12 b res_seg
xr2in_2_13 r2in_2_12 r2in_2_13 b res_seg
xr2in_2_14 r2in_2_13 r2in_2_14 b res_seg
xr2in_2_15 r2in_2_14 r2in_2_15 b res_seg
xr2in_2_16 r2in_2_15 r2in_2_16 b res_seg
xr2in_2_17 r2in_2_16 r2in_2_17 b res_seg
xr2in_2_18 r2in_2_17 r2in_2_18 b res_seg
xr2in_2_19 r2in_2_18 r2in_2_19 b res_seg
xr2in_2_20 r2in_2_19 r2in_2_20 b res_seg
xr2in_2_21 r2in_2_20 r2in_2_21 b res_seg
xr2in_2_22 r2in_2_21 r2in_2_22 b res_seg
xr2in_2_23 r2in_2_22 r2in_2_23 b res_seg
xr2in_2_24 r2in_2_23 r2in_2_24 b res_seg
xr2in_2_25 r2in_2_24 r2in_2_25 b res_seg
xr2in_2_26 r2in_2_25 r2in_2_26 b res_seg
xr2in_2_27 r2in_2_26 r2in_2_27 b res_seg
xr2in_2_28 r2in_2_27 r2in_2_28 b res_seg
xr2in_2_29 r2in_2_28 r2in_2_29 b res_seg
xr2in_2_30 r2in_2_29 r2in_2_30 b res_seg
xr2in_2_31 r2in_2_30 r2in_2_31 b res_seg
xr2in_2_32 r2in_2_31 r2in_2_32 b res_seg
xr2in_2_33 r2in_2_32 r2in_2_33 b res_seg
xr2in_2_34 r2in_2_33 r2in_2_34 b res_seg
xr2in_2_35 r2in_2_34 r2in_2_35 b res_seg
xr2in_2_36 r2in_2_35 r2in_2_36 b res_seg
xr2in_2_37 r2in_2_36 r2in_2_37 b res_seg
xr2in_2_38 r2in_2_37 r2in_2_38 b res_seg
xr2in_2_39 r2in_2_38 r2in_2_39 b res_seg
xr2in_2_40 r2in_2_39 r2in_2_40 b res_seg
xr2in_2_41 r2in_2_40 r2in_2_41 b res_seg
xr2in_2_42 r2in_2_41 r2in_2_42 b res_seg
xr2in_2_43 r2in_2_42 r2in_2_43 b res_seg
xr2in_2_44 r2in_2_43 r2in_2_44 b res_seg
xr2in_2_45 r2in_2_44 x2 b res_seg
xr2in_3_1 vin r2in_3_1 b res_seg
xr2in_3_2 r2in_3_1 r2in_3_2 b res_seg
xr2in_3_3 r2in_3_2 r2in_3_3 b res_seg
xr2in_3_4 r2in_3_3 r2in_3_4 b res_seg
xr2in_3_5 r2in_3_4 r2in_3_5 b res_seg
xr2in_3_6 r2in_3_5 r2in_3_6 b res_seg
xr2in_3_7 r2in_3_6 r2in_3_7 b res_seg
xr2in_3_8 r2in_3_7 r2in_3_8 b res_seg
xr2in_3_9 r2in_3_8 r2in_3_9 b res_seg
xr2in_3_10 r2in_3_9 r2in_3_10 b res_seg
xr2in_3_11 r2in_3_10 r2in_3_11 b res_seg
xr2in_3_12 r2in_3_11 r2in_3_12 b res_seg
xr2in_3_13 r2in_3_12 r2in_3_13 b res_seg
xr2in_3_14 r2in_3_13 r2in_3_14 b res_seg
xr2in_3_15 r2in_3_14 r2in_3_15 b res_seg
xr2in_3_16 r2in_3_15 r2in_3_16 b res_seg
xr2in_3_17 r2in_3_16 r2in_3_17 b res_seg
xr2in_3_18 r2in_3_17 r2in_3_18 b res_seg
xr2in_3_19 r2in_3_18 r2in_3_19 b res_seg
xr2in_3_20 r2in_3_19 r2in_3_20 b res_seg
xr2in_3_21 r2in_3_20 r2in_3_21 b res_seg
xr2in_3_22 r2in_3_21 r2in_3_22 b res_seg
xr2in_3_23 r2in_3_22 r2in_3_23 b res_seg
xr2in_3_24 r2in_3_23 r2in_3_24 b res_seg
xr2in_3_25 r2in_3_24 r2in_3_25 b res_seg
xr2in_3_26 r2in_3_25 r2in_3_26 b res_seg
xr2in_3_27 r2in_3_26 r2in_3_27 b res_seg
xr2in_3_28 r2in_3_27 r2in_3_28 b res_seg
xr2in_3_29 r2in_3_28 r2in_3_29 b res_seg
xr2in_3_30 r2in_3_29 r2in_3_30 b res_seg
xr2in_3_31 r2in_3_30 r2in_3_31 b res_seg
xr2in_3_32 r2in_3_31 r2in_3_32 b res_seg
xr2in_3_33 r2in_3_32 r2in_3_33 b res_seg
xr2in_3_34 r2in_3_33 r2in_3_34 b res_seg
xr2in_3_35 r2in_3_34 r2in_3_35 b res_seg
xr2in_3_36 r2in_3_35 r2in_3_36 b res_seg
xr2in_3_37 r2in_3_36 r2in_3_37 b res_seg
xr2in_3_38 r2in_3_37 r2in_3_38 b res_seg
xr2in_3_39 r2in_3_38 r2in_3_39 b res_seg
xr2in_3_40 r2in_3_39 r2in_3_40 b res_seg
xr2in_3_41 r2in_3_40 r2in_3_41 b res_seg
xr2in_3_42 r2in_3_41 r2in_3_42 b res_seg
xr2in_3_43 r2in_3_42 r2in_3_43 b res_seg
xr2in_3_44 r2in_3_43 r2in_3_44 b res_seg
xr2in_3_45 r2in_3_44 x2 b res_seg
xr2in_4_1 vin r2in_4_1 b res_seg
xr2in_4_2 r2in_4_1 r2in_4_2 b res_seg
xr2in_4_3 r2in_4_2 r2in_4_3 b res_seg
xr2in_4_4 r2in_4_3 r2in_4_4 b res_seg
xr2in_4_5 r2in_4_4 r2in_4_5 b res_seg
xr2in_4_6 r2in_4_5 r2in_4_6 b res_seg
xr2in_4_7 r2in_4_6 r2in_4_7 b res_seg
xr2in_4_8 r2in_4_7 r2in_4_8 b res_seg
xr2in_4_9 r2in_4_8 r2in_4_9 b res_seg
xr2in_4_10 r2in_4_9 r2in_4_10 b res_seg
xr2in_4_11 r2in_4_10 r2in_4_11 b res_seg
xr2in_4_12 r2in_4_11 r2in_4_12 b res_seg
xr2in_4_13 r2in_4_12 r2in_4_13 b res_seg
xr2in_4_14 r2in_4_13 r2in_4_14 b res_seg
xr2in_4_15 r2in_4_14 r2in_4_15 b res_seg
xr2in_4_16 r2in_4_15 r2in_4_16 b res_seg
xr2in_4_17 r2in_4_16 r2in_4_17 b res_seg
xr2in_4_18 r2in_4_17 r2in_4_18 b res_seg
xr2in_4_19 r2in_4_18 r2in_4_19 b res_seg
xr2in_4_20 r2in_4_19 r2in_4_20 b res_seg
xr2in_4_21 r2in_4_20 r2in_4_21 b res_seg
xr2in_4_22 r2in_4_21 r2in_4_22 b res_seg
xr2in_4_23 r2in_4_22 r2in_4_23 b res_seg
xr2in_4_24 r2in_4_23 r2in_4_24 b res_seg
xr2in_4_25 r2in_4_24 r2in_4_25 b res_seg
xr2in_4_26 r2in_4_25 r2in_4_26 b res_seg
xr2in_4_27 r2in_4_26 r2in_4_27 b res_seg
xr2in_4_28 r2in_4_27 r2in_4_28 b res_seg
xr2in_4_29 r2in_4_28 r2in_4_29 b res_seg
xr2in_4_30 r2in_4_29 r2in_4_30 b res_seg
xr2in_4_31 r2in_4_30 r2in_4_31 b res_seg
xr2in_4_32 r2in_4_31 r2in_4_32 b res_seg
xr2in_4_33 r2in_4_32 r2in_4_33 b res_seg
xr2in_4_34 r2in_4_33 r2in_4_34 b res_seg
xr2in_4_35 r2in_4_34 r2in_4_35 b res_seg
xr2in_4_36 r2in_4_35 r2in_4_36 b res_seg
xr2in_4_37 r2in_4_36 r2in_4_37 b res_seg
xr2in_4_38 r2in_4_37 r2in_4_38 b res_seg
xr2in_4_39 r2in_4_38 r2in_4_39 b res_seg
xr2in_4_40 r2in_4_39 r2in_4_40 b res_seg
xr2in_4_41 r2in_4_40 r2in_4_41 b res_seg
xr2in_4_42 r2in_4_41 r2in_4_42 b res_seg
xr2in_4_43 r2in_4_42 r2in_4_43 b res_seg
xr2in_4_44 r2in_4_43 r2in_4_44 b res_seg
xr2in_4_45 r2in_4_44 x2 b res_seg
xr2fb_1_1 vout r2fb_1_1 b res_seg
xr2fb_1_2 r2fb_1_1 r2fb_1_2 b res_seg
xr2fb_1_3 r2fb_1_2 r2fb_1_3 b res_seg
xr2fb_1_4 r2fb_1_3 r2fb_1_4 b res_seg
xr2fb_1_5 r2fb_1_4 r2fb_1_5 b res_seg
xr2fb_1_6 r2fb_1_5 r2fb_1_6 b res_seg
xr2fb_1_7 r2fb_1_6 r2fb_1_7 b res_seg
xr2fb_1_8 r2fb_1_7 r2fb_1_8 b res_seg
xr2fb_1_9 r2fb_1_8 r2fb_1_9 b res_seg
xr2fb_1_10 r2fb_1_9 r2fb_1_10 b res_seg
xr2fb_1_11 r2fb_1_10 r2fb_1_11 b res_seg
xr2fb_1_12 r2fb_1_11 r2fb_1_12 b res_seg
xr2fb_1_13 r2fb_1_12 r2fb_1_13 b res_seg
xr2fb_1_14 r2fb_1_13 r2fb_1_14 b res_seg
xr2fb_1_15 r2fb_1_14 r2fb_1_15 b res_seg
xr2fb_1_16 r2fb_1_15 r2fb_1_16 b res_seg
xr2fb_1_17 r2fb_1_16 r2fb_1_17 b res_seg
xr2fb_1_18 r2fb_1_17 r2fb_1_18 b res_seg
xr2fb_1_19 r2fb_1_18 r2fb_1_19 b res_seg
xr2fb_1_20 r2fb_1_19 r2fb_1_20 b res_seg
xr2fb_1_21 r2fb_1_20 r2fb_1_21 b res_seg
xr2fb_1_22 r2fb_1_21 r2fb_1_22 b res_seg
xr2fb_1_23 r2fb_1_22 r2fb_1_23 b res_seg
xr2fb_1_24 r2fb_1_23 r2fb_1_24 b res_seg
xr2fb_1_25 r2fb_1_24 r2fb_1_25 b res_seg
xr2fb_1_26 r2fb_1_25 r2fb_1_26 b res_seg
xr2fb_1_27 r2fb_1_26 r2fb_1_27 b res_seg
xr2fb_1_28 r2fb_1_27 r2fb_1_28 b res_seg
xr2fb_1_29 r2fb_1_28 r2fb_1_29 b res_seg
xr2fb_1_30 r2fb_1_29 r2fb_1_30 b res_seg
xr2fb_1_31 r2fb_1_30 r2fb_1_31 b res_seg
xr2fb_1_32 r2fb_1_31 r2fb_1_32 b res_seg
xr2fb_1_33 r2fb_1_32 r2fb_1_33 b res_seg
xr2fb_1_34 r2fb_1_33 r2fb_1_34 b res_seg
xr2fb_1_35 r2fb_1_34 r2fb_1_35 b res_seg
xr2fb_1_36 r2fb_1_35 x2 b res_seg
xr2fb_2_1 vout r2fb_2_1 b res_seg
xr2fb_2_2 r2fb_2_1 r2fb_2_2 b res_seg
xr2fb_2_3 r2fb_2_2 r2fb_2_3 b res_seg
xr2fb_2_4 r2fb_2_3 r2fb_2_4 b res_seg
xr2fb_2_5 r2fb_2_4 r2fb_2_5 b res_seg
xr2fb_2_6 r2fb_2_5 r2fb_2_6 b res_seg
xr2fb_2_7 r2fb_2_6 r2fb_2_7 b res_seg
xr2fb_2_8 r2fb_2_7 r2fb_2_8 b res_seg
xr2fb_2_9 r2fb_2_8 r2fb_2_9 b res_seg
xr2fb_2_10 r2fb_2_9 r2fb_2_10 b res_seg
xr2fb_2_11 r2fb_2_10 r2fb_2_11 b res_seg
xr2fb_2_12 r2fb_2_11 r2fb_2_12 b res_seg
xr2fb_2_13 r2fb_2_12 r2fb_2_13 b res_seg
xr2fb_2_14 r2fb_2_13 r2fb_2_14 b res_seg
xr2fb_2_15 r2fb_2_14 r2fb_2_15 b res_seg
xr2fb_2_16 r2fb_2_15 r2fb_2_16 b res_seg
xr2fb_2_17 r2fb_2_16 r2fb_2_17 b res_seg
xr2fb_2_18 r2fb_2_17 r2fb_2_18 b res_seg
xr2fb_2_19 r2fb_2_18 r2fb_2_19 b res_seg
xr2fb_2_20 r2fb_2_19 r2fb_2_20 b res_seg
xr2fb_2_21 r2fb_2_20 r2fb_2_21 b res_seg
xr2fb_2_22 r2fb_2_21 r2fb_2_22 b res_seg
xr2fb_2_23 r2fb_2_22 r2fb_2_23 b res_seg
xr2fb_2_24 r2fb_2_23 r2fb_2_24 b res_seg
xr2fb_2_25 r2fb_2_24 r2fb_2_25 b res_seg
xr2fb_2_26 r2fb_2_25 r2fb_2_26 b res_seg
xr2fb_2_27 r2fb_2_26 r2fb_2_27 b res_seg
xr2fb_2_28 r2fb_2_27 r2fb_2_28 b res_seg
xr2fb_2_29 r2fb_2_28 r2fb_2_29 b res_seg
xr2fb_2_30 r2fb_2_29 r2fb_2_30 b res_seg
xr2fb_2_31 r2fb_2_30 r2fb_2_31 b res_seg
xr2fb_2_32 r2fb_2_31 r2fb_2_32 b res_seg
xr2fb_2_33 r2fb_2_32 r2fb_2_33 b res_seg
xr2fb_2_34 r2fb_2_33 r2fb_2_34 b res_seg
xr2fb_2_35 r2fb_2_34 r2fb_2_35 b res_seg
xr2fb_2_36 r2fb_2_35 x2 b res_seg
xr2fb_3_1 vout r2fb_3_1 b res_seg
xr2fb_3_2 r2fb_3_1 r2fb_3_2 b res_seg
xr2fb_3_3 r2fb_3_2 r2fb_3_3 b res_seg
xr2fb_3_4 r2fb_3_3 r2fb_3_4 b res_seg
xr2fb_3_5 r2fb_3_4 r2fb_3_5 b res_seg
xr2fb_3_6 r2fb_3_5 r2fb_3_6 b res_seg
xr2fb_3_7 r2fb_3_6 r2fb_3_7 b res_seg
xr2fb_3_8 r2fb_3_7 r2fb_3_8 b res_seg
xr2fb_3_9 r2fb_3_8 r2fb_3_9 b res_seg
xr2fb_3_10 r2fb_3_9 r2fb_3_10 b res_seg
xr2fb_3_11 r2fb_3_10 r2fb_3_11 b res_seg
xr2fb_3_12 r2fb_3_11 r2fb_3_12 b res_seg
xr2fb_3_13 r2fb_3_12 r2fb_3_13 b res_seg
xr2fb_3_14 r2fb_3_13 r2fb_3_14 b res_seg
xr2fb_3_15 r2fb_3_14 r2fb_3_15 b res_seg
xr2fb_3_16 r2fb_3_15 r2fb_3_16 b res_seg
xr2fb_3_17 r2fb_3_16 r2fb_3_17 b res_seg
xr2fb_3_18 r2fb_3_17 r2fb_3_18 b res_seg
xr2fb_3_19 r2fb_3_18 r2fb_3_19 b res_seg
xr2fb_3_20 r2fb_3_19 r2fb_3_20 b res_seg
xr2fb_3_21 r2fb_3_20 r2fb_3_21 b res_seg
xr2fb_3_22 r2fb_3_21 r2fb_3_22 b res_seg
xr2fb_3_23 r2fb_3_22 r2fb_3_23 b res_seg
xr2fb_3_24 r2fb_3_23 r2fb_3_24 b res_seg
xr2fb_3_25 r2fb_3_24 r2fb_3_25 b res_seg
xr2fb_3_26 r2fb_3_25 r2fb_3_26 b res_seg
xr2fb_3_27 r2fb_3_26 r2fb_3_27 b res_seg
xr2fb_3_28 r2fb_3_27 r2fb_3_28 b res_seg
xr2fb_3_29 r2fb_3_28 r2fb_3_29 b res_seg
xr2fb_3_30 r2fb_3_29 r2fb_3_30 b res_seg
xr2fb_3_31 r2fb_3_30 r2fb_3_31 b res_seg
xr2fb_3_32 r2fb_3_31 r2fb_3_32 b res_seg
xr2fb_3_33 r2fb_3_32 r2fb_3_33 b res_seg
xr2fb_3_34 r2fb_3_33 r2fb_3_34 b res_seg
xr2fb_3_35 r2fb_3_34 r2fb_3_35 b res_seg
xr2fb_3_36 r2fb_3_35 x2 b res_seg
xr2fb_4_1 vout r2fb_4_1 b res_seg
xr2fb_4_2 r2fb_4_1 r2fb_4_2 b res_seg
xr2fb_4_3 r2fb_4_2 r2fb_4_3 b res_seg
xr2fb_4_4 r2fb_4_3 r2fb_4_4 b res_seg
xr2fb_4_5 r2fb_4_4 r2fb_4_5 b res_seg
xr2fb_4_6 r2fb_4_5 r2fb_4_6 b res_seg
xr2fb_4_7 r2fb_4_6 r2fb_4_7 b res_seg
xr2fb_4_8 r2fb_4_7 r2fb_4_8 b res_seg
xr2fb_4_9 r2fb_4_8 r2fb_4_9 b res_seg
xr2fb_4_10 r2fb_4_9 r2fb_4_10 b res_seg
xr2fb_4_11 r2fb_4_10 r2fb_4_11 b res_seg
xr2fb_4_12 r2fb_4_11 r2fb_4_12 b res_seg
xr2fb_4_13 r2fb_4_12 r2fb_4_13 b res_seg
xr2fb_4_14 r2fb_4_13 r2fb_4_14 b res_seg
xr2fb_4_15 r2fb_4_14 r2fb_4_15 b res_seg
xr2fb_4_16 r2fb_4_15 r2fb_4_16 b res_seg
xr2fb_4_17 r2fb_4_16 r2fb_4_17 b res_seg
xr2fb_4_18 r2fb_4_17 r2fb_4_18 b res_seg
xr2fb_4_19 r2fb_4_18 r2fb_4_19 b res_seg
xr2fb_4_20 r2fb_4_19 r2fb_4_20 b res_seg
xr2fb_4_21 r2fb_4_20 r2fb_4_21 b res_seg
xr2fb_4_22 r2fb_4_21 r2fb_4_22 b res_seg
xr2fb_4_23 r2fb_4_22 r2fb_4_23 b res_seg
xr2fb_4_24 r2fb_4_23 r2fb_4_24 b res_seg
xr2fb_4_25 r2fb_4_24 r2fb_4_25 b res_seg
xr2fb_4_26 r2fb_4_25 r2fb_4_26 b res_seg
xr2fb_4_27 r2fb_4_26 r2fb_4_27 b res_seg
xr2fb_4_28 r2fb_4_27 r2fb_4_28 b res_seg
xr2fb_4_29 r2fb_4_28 r2fb_4_29 b res_seg
xr2fb_4_30 r2fb_4_29 r2fb_4_30 b res_seg
xr2fb_4_31 r2fb_4_30 r2fb_4_31 b res_seg
xr2fb_4_32 r2fb_4_31 r2fb_4_32 b res_seg
xr2fb_4_33 r2fb_4_32 r2fb_4_33 b res_seg
xr2fb_4_34 r2fb_4_33 r2fb_4_34 b res_seg
xr2fb_4_35 r2fb_4_34 r2fb_4_35 b res_seg
xr2fb_4_36 r2fb_4_35 x2 b res_seg
.ends res_array
