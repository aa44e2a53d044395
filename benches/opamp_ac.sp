* written by atisr emit from designs/sw2r.tcl
* op-amp loop gain and DC gain in the integrator's feedback
vsupply vdd 0 {vdd}
vmid cm 0 {vdd/2}
.subckt feedback out vg vin cm vdd s1_n s1_p s2_n s2_p trim0 trim1 trim2 trim3
* with both switches open only C closes the loop, so 1 Mohm holds the DC point
rhold out vg 1meg
rload out cm 10e3
cload out cm 1e-12
xres vin out x1 x2 0 res_array
xs1 x1 vg s1_n s1_p vdd 0 tgate
xs2 x2 vg s2_n s2_p vdd 0 tgate
xcap vg out top0 top1 top2 top3 mim_array
xtrim vg out top0 top1 top2 top3 trim0 trim1 trim2 trim3 vdd 0 trim
.ends feedback
* s1, code 6
iref_s1_6 vdd iref_s1_6 10e-6
xdut_s1_6 cm inn_s1_6 out_s1_6 iref_s1_6 vdd 0 opamp
vinj_s1_6 inn_s1_6 vg_s1_6 dc 0 ac 1
iinj_s1_6 0 vg_s1_6 dc 0 ac 0
vsignal_s1_6 vin_s1_6 cm dc 0 ac 0
xfeedback_s1_6 out_s1_6 vg_s1_6 vin_s1_6 cm vdd vdd 0 0 vdd 0 vdd vdd 0 feedback
.nodeset v(out_s1_6)={vdd/2} v(vg_s1_6)={vdd/2} v(xfeedback_s1_6.x1)={vdd/2} v(xfeedback_s1_6.x2)={vdd/2} v(xfeedback_s1_6.top0)={vdd/2} v(xfeedback_s1_6.top1)={vdd/2} v(xfeedback_s1_6.top2)={vdd/2} v(xfeedback_s1_6.top3)={vdd/2} v(xdut_s1_6.pgate)={vdd-0.7} v(xdut_s1_6.ngate)=0.8 v(xdut_s1_6.diode)={vdd-1.2} v(xdut_s1_6.tail)=0.15
* s2, code 6
iref_s2_6 vdd iref_s2_6 10e-6
xdut_s2_6 cm inn_s2_6 out_s2_6 iref_s2_6 vdd 0 opamp
vinj_s2_6 inn_s2_6 vg_s2_6 dc 0 ac 1
iinj_s2_6 0 vg_s2_6 dc 0 ac 0
vsignal_s2_6 vin_s2_6 cm dc 0 ac 0
xfeedback_s2_6 out_s2_6 vg_s2_6 vin_s2_6 cm vdd 0 vdd vdd 0 0 vdd vdd 0 feedback
.nodeset v(out_s2_6)={vdd/2} v(vg_s2_6)={vdd/2} v(xfeedback_s2_6.x1)={vdd/2} v(xfeedback_s2_6.x2)={vdd/2} v(xfeedback_s2_6.top0)={vdd/2} v(xfeedback_s2_6.top1)={vdd/2} v(xfeedback_s2_6.top2)={vdd/2} v(xfeedback_s2_6.top3)={vdd/2} v(xdut_s2_6.pgate)={vdd-0.7} v(xdut_s2_6.ngate)=0.8 v(xdut_s2_6.diode)={vdd-1.2} v(xdut_s2_6.tail)=0.15
* gap, code 6
iref_gap_6 vdd iref_gap_6 10e-6
xdut_gap_6 cm inn_gap_6 out_gap_6 iref_gap_6 vdd 0 opamp
vinj_gap_6 inn_gap_6 vg_gap_6 dc 0 ac 1
iinj_gap_6 0 vg_gap_6 dc 0 ac 0
vsignal_gap_6 vin_gap_6 cm dc 0 ac 0
xfeedback_gap_6 out_gap_6 vg_gap_6 vin_gap_6 cm vdd 0 vdd 0 vdd 0 vdd vdd 0 feedback
.nodeset v(out_gap_6)={vdd/2} v(vg_gap_6)={vdd/2} v(xfeedback_gap_6.x1)={vdd/2} v(xfeedback_gap_6.x2)={vdd/2} v(xfeedback_gap_6.top0)={vdd/2} v(xfeedback_gap_6.top1)={vdd/2} v(xfeedback_gap_6.top2)={vdd/2} v(xfeedback_gap_6.top3)={vdd/2} v(xdut_gap_6.pgate)={vdd-0.7} v(xdut_gap_6.ngate)=0.8 v(xdut_gap_6.diode)={vdd-1.2} v(xdut_gap_6.tail)=0.15
* s1, code 15
iref_s1_15 vdd iref_s1_15 10e-6
xdut_s1_15 cm inn_s1_15 out_s1_15 iref_s1_15 vdd 0 opamp
vinj_s1_15 inn_s1_15 vg_s1_15 dc 0 ac 1
iinj_s1_15 0 vg_s1_15 dc 0 ac 0
vsignal_s1_15 vin_s1_15 cm dc 0 ac 0
xfeedback_s1_15 out_s1_15 vg_s1_15 vin_s1_15 cm vdd vdd 0 0 vdd vdd vdd vdd vdd feedback
.nodeset v(out_s1_15)={vdd/2} v(vg_s1_15)={vdd/2} v(xfeedback_s1_15.x1)={vdd/2} v(xfeedback_s1_15.x2)={vdd/2} v(xfeedback_s1_15.top0)={vdd/2} v(xfeedback_s1_15.top1)={vdd/2} v(xfeedback_s1_15.top2)={vdd/2} v(xfeedback_s1_15.top3)={vdd/2} v(xdut_s1_15.pgate)={vdd-0.7} v(xdut_s1_15.ngate)=0.8 v(xdut_s1_15.diode)={vdd-1.2} v(xdut_s1_15.tail)=0.15
* s2, code 15
iref_s2_15 vdd iref_s2_15 10e-6
xdut_s2_15 cm inn_s2_15 out_s2_15 iref_s2_15 vdd 0 opamp
vinj_s2_15 inn_s2_15 vg_s2_15 dc 0 ac 1
iinj_s2_15 0 vg_s2_15 dc 0 ac 0
vsignal_s2_15 vin_s2_15 cm dc 0 ac 0
xfeedback_s2_15 out_s2_15 vg_s2_15 vin_s2_15 cm vdd 0 vdd vdd 0 vdd vdd vdd vdd feedback
.nodeset v(out_s2_15)={vdd/2} v(vg_s2_15)={vdd/2} v(xfeedback_s2_15.x1)={vdd/2} v(xfeedback_s2_15.x2)={vdd/2} v(xfeedback_s2_15.top0)={vdd/2} v(xfeedback_s2_15.top1)={vdd/2} v(xfeedback_s2_15.top2)={vdd/2} v(xfeedback_s2_15.top3)={vdd/2} v(xdut_s2_15.pgate)={vdd-0.7} v(xdut_s2_15.ngate)=0.8 v(xdut_s2_15.diode)={vdd-1.2} v(xdut_s2_15.tail)=0.15
* gap, code 15
iref_gap_15 vdd iref_gap_15 10e-6
xdut_gap_15 cm inn_gap_15 out_gap_15 iref_gap_15 vdd 0 opamp
vinj_gap_15 inn_gap_15 vg_gap_15 dc 0 ac 1
iinj_gap_15 0 vg_gap_15 dc 0 ac 0
vsignal_gap_15 vin_gap_15 cm dc 0 ac 0
xfeedback_gap_15 out_gap_15 vg_gap_15 vin_gap_15 cm vdd 0 vdd 0 vdd vdd vdd vdd vdd feedback
.nodeset v(out_gap_15)={vdd/2} v(vg_gap_15)={vdd/2} v(xfeedback_gap_15.x1)={vdd/2} v(xfeedback_gap_15.x2)={vdd/2} v(xfeedback_gap_15.top0)={vdd/2} v(xfeedback_gap_15.top1)={vdd/2} v(xfeedback_gap_15.top2)={vdd/2} v(xfeedback_gap_15.top3)={vdd/2} v(xdut_gap_15.pgate)={vdd-0.7} v(xdut_gap_15.ngate)=0.8 v(xdut_gap_15.diode)={vdd-1.2} v(xdut_gap_15.tail)=0.15
.control
set num_threads=1
ac dec 20 1k 3g
let started = v(out_s1_6) + v(vg_s1_6) + v(xfeedback_s1_6.x1) + v(xfeedback_s1_6.x2) + v(xfeedback_s1_6.top0) + v(xfeedback_s1_6.top1) + v(xfeedback_s1_6.top2) + v(xfeedback_s1_6.top3) + v(xdut_s1_6.pgate) + v(xdut_s1_6.ngate) + v(xdut_s1_6.diode) + v(xdut_s1_6.tail) + v(out_s2_6) + v(vg_s2_6) + v(xfeedback_s2_6.x1) + v(xfeedback_s2_6.x2) + v(xfeedback_s2_6.top0) + v(xfeedback_s2_6.top1) + v(xfeedback_s2_6.top2) + v(xfeedback_s2_6.top3) + v(xdut_s2_6.pgate) + v(xdut_s2_6.ngate) + v(xdut_s2_6.diode) + v(xdut_s2_6.tail) + v(out_gap_6) + v(vg_gap_6) + v(xfeedback_gap_6.x1) + v(xfeedback_gap_6.x2) + v(xfeedback_gap_6.top0) + v(xfeedback_gap_6.top1) + v(xfeedback_gap_6.top2) + v(xfeedback_gap_6.top3) + v(xdut_gap_6.pgate) + v(xdut_gap_6.ngate) + v(xdut_gap_6.diode) + v(xdut_gap_6.tail) + v(out_s1_15) + v(vg_s1_15) + v(xfeedback_s1_15.x1) + v(xfeedback_s1_15.x2) + v(xfeedback_s1_15.top0) + v(xfeedback_s1_15.top1) + v(xfeedback_s1_15.top2) + v(xfeedback_s1_15.top3) + v(xdut_s1_15.pgate) + v(xdut_s1_15.ngate) + v(xdut_s1_15.diode) + v(xdut_s1_15.tail) + v(out_s2_15) + v(vg_s2_15) + v(xfeedback_s2_15.x1) + v(xfeedback_s2_15.x2) + v(xfeedback_s2_15.top0) + v(xfeedback_s2_15.top1) + v(xfeedback_s2_15.top2) + v(xfeedback_s2_15.top3) + v(xdut_s2_15.pgate) + v(xdut_s2_15.ngate) + v(xdut_s2_15.diode) + v(xdut_s2_15.tail) + v(out_gap_15) + v(vg_gap_15) + v(xfeedback_gap_15.x1) + v(xfeedback_gap_15.x2) + v(xfeedback_gap_15.top0) + v(xfeedback_gap_15.top1) + v(xfeedback_gap_15.top2) + v(xfeedback_gap_15.top3) + v(xdut_gap_15.pgate) + v(xdut_gap_15.ngate) + v(xdut_gap_15.diode) + v(xdut_gap_15.tail)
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
