* written by atisr emit from designs/sw2r.tcl
.subckt opamp_bias iref tail top bottom sink source vdd vss
* iref diode and the units it sets
XN1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT1 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT2 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT3 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT4 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT5 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT6 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT7 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT8 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT9 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT10 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT11 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB1 bottom iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB2 bottom iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS1 sink iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS2 sink iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS3 sink iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS4 sink iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XR1 reference iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pfet reference and its sources
XP1 reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XU1 top reference vdd vdd sky130_fd_pr__pfet_01v8 w=21.20 l=4 ad=6.148 as=6.148 pd=42.98 ps=42.98
XU2 top reference vdd vdd sky130_fd_pr__pfet_01v8 w=21.20 l=4 ad=6.148 as=6.148 pd=42.98 ps=42.98
XV1 source reference vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XV2 source reference vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XV3 source reference vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XV4 source reference vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends opamp_bias

.subckt opamp_cascode source_a source_b drain_a drain_b gate vss
XA1 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA2 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA3 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA4 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA5 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA6 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA7 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA8 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA9 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA10 drain_a gate source_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB1 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB2 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB3 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB4 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB5 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB6 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB7 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB8 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB9 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB10 drain_b gate source_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends opamp_cascode

.subckt opamp_mirror diode out vdd
XA1 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=17.15 l=2 ad=4.973 as=4.973 pd=34.88 ps=34.88
XA2 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=17.15 l=2 ad=4.973 as=4.973 pd=34.88 ps=34.88
XA3 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=17.15 l=2 ad=4.973 as=4.973 pd=34.88 ps=34.88
XA4 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=17.15 l=2 ad=4.973 as=4.973 pd=34.88 ps=34.88
XB1 out diode vdd vdd sky130_fd_pr__pfet_01v8 w=17.15 l=2 ad=4.973 as=4.973 pd=34.88 ps=34.88
XB2 out diode vdd vdd sky130_fd_pr__pfet_01v8 w=17.15 l=2 ad=4.973 as=4.973 pd=34.88 ps=34.88
XB3 out diode vdd vdd sky130_fd_pr__pfet_01v8 w=17.15 l=2 ad=4.973 as=4.973 pd=34.88 ps=34.88
XB4 out diode vdd vdd sky130_fd_pr__pfet_01v8 w=17.15 l=2 ad=4.973 as=4.973 pd=34.88 ps=34.88
.ends opamp_mirror

.subckt opamp_class_ab pgate ngate bias_p bias_n vdd vss
* floating pair
XFP1 ngate bias_p pgate vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XFN1 pgate bias_n ngate vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stacks that set the quiescent current
XRP1 stack_p stack_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.42 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP2 stack_p stack_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.42 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP3 stack_p stack_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.42 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP4 stack_p stack_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.42 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQP1 bias_p bias_p stack_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP2 bias_p bias_p stack_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP3 bias_p bias_p stack_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP4 bias_p bias_p stack_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQN1 bias_n bias_n stack_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQN2 bias_n bias_n stack_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQN3 bias_n bias_n stack_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQN4 bias_n bias_n stack_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN1 stack_n stack_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 stack_n stack_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN3 stack_n stack_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN4 stack_n stack_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends opamp_class_ab

.subckt opamp_output pgate ngate out vdd vss
XP1 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP2 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP3 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP4 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP5 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP6 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP7 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP8 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP9 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP10 out pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.00 l=0.42 ad=4.35 as=4.35 pd=30.58 ps=30.58
XN1 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN3 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN4 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN5 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN6 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN7 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN8 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN9 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN10 out ngate vss vss sky130_fd_pr__nfet_01v8 w=6.00 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends opamp_output

.subckt opamp inp inn out iref vdd vss
xbias iref tail pgate ngate bias_p bias_n vdd vss opamp_bias
xpair inp inn pair_a pair_b tail vss pair
xcascode pair_a pair_b pgate diode inp vss opamp_cascode
xmirror diode pgate vdd opamp_mirror
xcontrol pgate ngate bias_p bias_n vdd vss opamp_class_ab
xoutput pgate ngate out vdd vss opamp_output
* nulling resistor and Cc
xrz_1_1 pgate rz_1_1 vss res_null
xrz_1_2 rz_1_1 rz_1_2 vss res_null
xrz_1_3 rz_1_2 cc_top vss res_null
xrz_2_1 pgate rz_2_1 vss res_null
xrz_2_2 rz_2_1 rz_2_2 vss res_null
xrz_2_3 rz_2_2 cc_top vss res_null
xcc1 cc_top out mim_unit
xcc2 cc_top out mim_unit
xcc3 cc_top out mim_unit
xcc4 cc_top out mim_unit
xcc5 cc_top out mim_unit
xcc6 cc_top out mim_unit
xcc7 cc_top out mim_unit
xcc8 cc_top out mim_unit
xcc9 cc_top out mim_unit
xcc10 cc_top out mim_unit
xcc11 cc_top out mim_unit
.ends opamp
