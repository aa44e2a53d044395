* written by atisr emit from designs/sw2r.tcl
.subckt res_array vin vout x1 x2 b
* R1in, R1fb, R2in and R2fb as strings of res_seg, bodies on b
xr1in_1_1 vin r1in_1_1 b res_seg
xr1in_1_2 r1in_1_1 x1 b res_seg
xr1in_2_1 vin r1in_2_1 b res_seg
xr1in_2_2 r1in_2_1 x1 b res_seg
xr1in_3_1 vin r1in_3_1 b res_seg
xr1in_3_2 r1in_3_1 x1 b res_seg
xr1in_4_1 vin r1in_4_1 b res_seg
xr1in_4_2 r1in_4_1 x1 b res_seg
xr1fb_1_1 vout x1 b res_seg
xr1fb_2_1 vout x1 b res_seg
xr1fb_3_1 vout x1 b res_seg
xr1fb_4_1 vout x1 b res_seg
xr2in_1_1 vin r2in_1_1 b res_seg
xr2in_1_2 r2in_1_1 r2in_1_2 b res_seg
xr2in_1_3 r2in_1_2 r2in_1_3 b res_seg
xr2in_1_4 r2in_1_3 r2in_1_4 b res_seg
xr2in_1_5 r2in_1_4 r2in_1_5 b res_seg
xr2in_1_6 r2in_1_5 x2 b res_seg
xr2in_2_1 vin r2in_2_1 b res_seg
xr2in_2_2 r2in_2_1 r2in_2_2 b res_seg
xr2in_2_3 r2in_2_2 r2in_2_3 b res_seg
xr2in_2_4 r2in_2_3 r2in_2_4 b res_seg
xr2in_2_5 r2in_2_4 r2in_2_5 b res_seg
xr2in_2_6 r2in_2_5 x2 b res_seg
xr2in_3_1 vin r2in_3_1 b res_seg
xr2in_3_2 r2in_3_1 r2in_3_2 b res_seg
xr2in_3_3 r2in_3_2 r2in_3_3 b res_seg
xr2in_3_4 r2in_3_3 r2in_3_4 b res_seg
xr2in_3_5 r2in_3_4 r2in_3_5 b res_seg
xr2in_3_6 r2in_3_5 x2 b res_seg
xr2in_4_1 vin r2in_4_1 b res_seg
xr2in_4_2 r2in_4_1 r2in_4_2 b res_seg
xr2in_4_3 r2in_4_2 r2in_4_3 b res_seg
xr2in_4_4 r2in_4_3 r2in_4_4 b res_seg
xr2in_4_5 r2in_4_4 r2in_4_5 b res_seg
xr2in_4_6 r2in_4_5 x2 b res_seg
xr2fb_1_1 vout r2fb_1_1 b res_seg
xr2fb_1_2 r2fb_1_1 r2fb_1_2 b res_seg
xr2fb_1_3 r2fb_1_2 x2 b res_seg
xr2fb_2_1 vout r2fb_2_1 b res_seg
xr2fb_2_2 r2fb_2_1 r2fb_2_2 b res_seg
xr2fb_2_3 r2fb_2_2 x2 b res_seg
xr2fb_3_1 vout r2fb_3_1 b res_seg
xr2fb_3_2 r2fb_3_1 r2fb_3_2 b res_seg
xr2fb_3_3 r2fb_3_2 x2 b res_seg
xr2fb_4_1 vout r2fb_4_1 b res_seg
xr2fb_4_2 r2fb_4_1 r2fb_4_2 b res_seg
xr2fb_4_3 r2fb_4_2 x2 b res_seg
.ends res_array
