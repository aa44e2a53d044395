* written by atisr emit from designs/sw2r.tcl
.subckt phases clk phi1 phi1b phi2 phi2b vdd vss
* non-overlapping two-phase generator, 3 inverters in each delay chain
xclkb clk clkb vdd vss inv
xnand1 clk fb2 n1 vdd vss nand2
xnand2 clkb fb1 n2 vdd vss nand2
xa1 n1 a1 vdd vss inv
xa2 n2 a2 vdd vss inv
xd1_1 a1 d1_1 vdd vss inv
xd1_2 d1_1 d1_2 vdd vss inv
xd1_3 d1_2 fb1 vdd vss inv
xd2_1 a2 d2_1 vdd vss inv
xd2_2 d2_1 d2_2 vdd vss inv
xd2_3 d2_2 fb2 vdd vss inv
* driver of phi1, 1, 3, 9, 27 units
xphi1_s1_1 a1 phi1_1 vdd vss inv
xphi1_s2_1 phi1_1 phi1_2 vdd vss inv
xphi1_s2_2 phi1_1 phi1_2 vdd vss inv
xphi1_s2_3 phi1_1 phi1_2 vdd vss inv
xphi1_s3_1 phi1_2 phi1_3 vdd vss inv
xphi1_s3_2 phi1_2 phi1_3 vdd vss inv
xphi1_s3_3 phi1_2 phi1_3 vdd vss inv
xphi1_s3_4 phi1_2 phi1_3 vdd vss inv
xphi1_s3_5 phi1_2 phi1_3 vdd vss inv
xphi1_s3_6 phi1_2 phi1_3 vdd vss inv
xphi1_s3_7 phi1_2 phi1_3 vdd vss inv
xphi1_s3_8 phi1_2 phi1_3 vdd vss inv
xphi1_s3_9 phi1_2 phi1_3 vdd vss inv
xphi1_s4_1 phi1_3 phi1 vdd vss inv
xphi1_s4_2 phi1_3 phi1 vdd vss inv
xphi1_s4_3 phi1_3 phi1 vdd vss inv
xphi1_s4_4 phi1_3 phi1 vdd vss inv
xphi1_s4_5 phi1_3 phi1 vdd vss inv
xphi1_s4_6 phi1_3 phi1 vdd vss inv
xphi1_s4_7 phi1_3 phi1 vdd vss inv
xphi1_s4_8 phi1_3 phi1 vdd vss inv
xphi1_s4_9 phi1_3 phi1 vdd vss inv
xphi1_s4_10 phi1_3 phi1 vdd vss inv
xphi1_s4_11 phi1_3 phi1 vdd vss inv
xphi1_s4_12 phi1_3 phi1 vdd vss inv
xphi1_s4_13 phi1_3 phi1 vdd vss inv
xphi1_s4_14 phi1_3 phi1 vdd vss inv
xphi1_s4_15 phi1_3 phi1 vdd vss inv
xphi1_s4_16 phi1_3 phi1 vdd vss inv
xphi1_s4_17 phi1_3 phi1 vdd vss inv
xphi1_s4_18 phi1_3 phi1 vdd vss inv
xphi1_s4_19 phi1_3 phi1 vdd vss inv
xphi1_s4_20 phi1_3 phi1 vdd vss inv
xphi1_s4_21 phi1_3 phi1 vdd vss inv
xphi1_s4_22 phi1_3 phi1 vdd vss inv
xphi1_s4_23 phi1_3 phi1 vdd vss inv
xphi1_s4_24 phi1_3 phi1 vdd vss inv
xphi1_s4_25 phi1_3 phi1 vdd vss inv
xphi1_s4_26 phi1_3 phi1 vdd vss inv
xphi1_s4_27 phi1_3 phi1 vdd vss inv
* driver of phi1b, 1, 3, 7 units
xphi1b_s1_1 a1 phi1b_1 vdd vss inv
xphi1b_s2_1 phi1b_1 phi1b_2 vdd vss inv
xphi1b_s2_2 phi1b_1 phi1b_2 vdd vss inv
xphi1b_s2_3 phi1b_1 phi1b_2 vdd vss inv
xphi1b_s3_1 phi1b_2 phi1b vdd vss inv
xphi1b_s3_2 phi1b_2 phi1b vdd vss inv
xphi1b_s3_3 phi1b_2 phi1b vdd vss inv
xphi1b_s3_4 phi1b_2 phi1b vdd vss inv
xphi1b_s3_5 phi1b_2 phi1b vdd vss inv
xphi1b_s3_6 phi1b_2 phi1b vdd vss inv
xphi1b_s3_7 phi1b_2 phi1b vdd vss inv
* driver of phi2, 1, 3, 9, 27 units
xphi2_s1_1 a2 phi2_1 vdd vss inv
xphi2_s2_1 phi2_1 phi2_2 vdd vss inv
xphi2_s2_2 phi2_1 phi2_2 vdd vss inv
xphi2_s2_3 phi2_1 phi2_2 vdd vss inv
xphi2_s3_1 phi2_2 phi2_3 vdd vss inv
xphi2_s3_2 phi2_2 phi2_3 vdd vss inv
xphi2_s3_3 phi2_2 phi2_3 vdd vss inv
xphi2_s3_4 phi2_2 phi2_3 vdd vss inv
xphi2_s3_5 phi2_2 phi2_3 vdd vss inv
xphi2_s3_6 phi2_2 phi2_3 vdd vss inv
xphi2_s3_7 phi2_2 phi2_3 vdd vss inv
xphi2_s3_8 phi2_2 phi2_3 vdd vss inv
xphi2_s3_9 phi2_2 phi2_3 vdd vss inv
xphi2_s4_1 phi2_3 phi2 vdd vss inv
xphi2_s4_2 phi2_3 phi2 vdd vss inv
xphi2_s4_3 phi2_3 phi2 vdd vss inv
xphi2_s4_4 phi2_3 phi2 vdd vss inv
xphi2_s4_5 phi2_3 phi2 vdd vss inv
xphi2_s4_6 phi2_3 phi2 vdd vss inv
xphi2_s4_7 phi2_3 phi2 vdd vss inv
xphi2_s4_8 phi2_3 phi2 vdd vss inv
xphi2_s4_9 phi2_3 phi2 vdd vss inv
xphi2_s4_10 phi2_3 phi2 vdd vss inv
xphi2_s4_11 phi2_3 phi2 vdd vss inv
xphi2_s4_12 phi2_3 phi2 vdd vss inv
xphi2_s4_13 phi2_3 phi2 vdd vss inv
xphi2_s4_14 phi2_3 phi2 vdd vss inv
xphi2_s4_15 phi2_3 phi2 vdd vss inv
xphi2_s4_16 phi2_3 phi2 vdd vss inv
xphi2_s4_17 phi2_3 phi2 vdd vss inv
xphi2_s4_18 phi2_3 phi2 vdd vss inv
xphi2_s4_19 phi2_3 phi2 vdd vss inv
xphi2_s4_20 phi2_3 phi2 vdd vss inv
xphi2_s4_21 phi2_3 phi2 vdd vss inv
xphi2_s4_22 phi2_3 phi2 vdd vss inv
xphi2_s4_23 phi2_3 phi2 vdd vss inv
xphi2_s4_24 phi2_3 phi2 vdd vss inv
xphi2_s4_25 phi2_3 phi2 vdd vss inv
xphi2_s4_26 phi2_3 phi2 vdd vss inv
xphi2_s4_27 phi2_3 phi2 vdd vss inv
* driver of phi2b, 1, 3, 7 units
xphi2b_s1_1 a2 phi2b_1 vdd vss inv
xphi2b_s2_1 phi2b_1 phi2b_2 vdd vss inv
xphi2b_s2_2 phi2b_1 phi2b_2 vdd vss inv
xphi2b_s2_3 phi2b_1 phi2b_2 vdd vss inv
xphi2b_s3_1 phi2b_2 phi2b vdd vss inv
xphi2b_s3_2 phi2b_2 phi2b vdd vss inv
xphi2b_s3_3 phi2b_2 phi2b vdd vss inv
xphi2b_s3_4 phi2b_2 phi2b vdd vss inv
xphi2b_s3_5 phi2b_2 phi2b vdd vss inv
xphi2b_s3_6 phi2b_2 phi2b vdd vss inv
xphi2b_s3_7 phi2b_2 phi2b vdd vss inv
.ends phases
