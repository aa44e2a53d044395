* written by atisr emit from designs/sw2r.tcl
* cutoff of the Switched-2R integrator, low: m = 0.2, trim code 15
.option reltol=0.001 method=gear
vsupply vdd 0 {vdd}
vmid cm 0 {vdd/2}
iref vdd iref 10e-6
eclk clk 0 unit 0 {vdd}
vbit0 b0 0 dc 0
ebit0 trim0 0 b0 0 {vdd}
vbit1 b1 0 dc 0
ebit1 trim1 0 b1 0 {vdd}
vbit2 b2 0 dc 0
ebit2 trim2 0 b2 0 {vdd}
vbit3 b3 0 dc 0
ebit3 trim3 0 b3 0 {vdd}
xdut vin out cm clk iref trim0 trim1 trim2 trim3 vdd 0 sw2r
rload out cm {rload}
cload out cm {cload}
.nodeset v(out)={vdd/2} v(xdut.vg)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2} v(xdut.top0)={vdd/2} v(xdut.top1)={vdd/2} v(xdut.top2)={vdd/2} v(xdut.top3)={vdd/2} v(xdut.xamp.pgate)={vdd-0.7} v(xdut.xamp.ngate)=0.8 v(xdut.xamp.diode)={vdd-1.2} v(xdut.xamp.tail)=0.15
vunit unit 0 pulse(0 1 1e-09 2e-11 2e-11 4.98e-09 1e-08)
vflat vin flat dc 0
vstep flat stepped pwl(0 0 1 0)
vhigh stepped tones sin(0 0 100000000)
vlow tones confirmed sin(0 0 100000000)
vconfirm confirmed cm sin(0 0 100000000)
.control
set num_threads=1
alter @vunit[pulse] = [ 0 1 1e-09 2e-11 2e-11 1.98e-09 1e-08 ]
alter vbit0 dc=1
alter vbit1 dc=1
alter vbit2 dc=1
alter vbit3 dc=1
* OPERATING POINTS
alter @vstep[pwl] = [ 0 0 1 0 ]
dc vflat 0 0.02 0.01
let started = v(out) + v(xdut.vg) + v(xdut.x1) + v(xdut.x2) + v(xdut.top0) + v(xdut.top1) + v(xdut.top2) + v(xdut.top3) + v(xdut.xamp.pgate) + v(xdut.xamp.ngate) + v(xdut.xamp.diode) + v(xdut.xamp.tail)
let level = v(out)[0] - v(cm)[0]
let moved = v(out)[2] - v(cm)[2]
let flat = (level - moved) / 0.02
print level flat
if abs(level) lt 0.3
if (flat gt 0) and (abs(20 * log10(flat / 0.5)) le 0.5)
set flat = "$&flat"
* STEP
alter @vstep[pwl] = [ 0 0 1.1e-08 0 1.102e-08 0.2 ]
tran 1e-09 7.1e-08 0 1e-09
meas tran y0 avg v(out) from=1e-09 to=1.1e-08
meas tran y1 avg v(out) from=1.1e-08 to=2.1e-08
meas tran y2 avg v(out) from=2.1e-08 to=3.1e-08
meas tran y3 avg v(out) from=3.1e-08 to=4.1e-08
meas tran y4 avg v(out) from=4.1e-08 to=5.1e-08
meas tran y5 avg v(out) from=5.1e-08 to=6.1e-08
meas tran y6 avg v(out) from=6.1e-08 to=7.1e-08
let rho_late = (y6 - y3) / (y5 - y2)
let rho_early = (y4 - y2) / (y3 - y1)
let rho = rho_late
if (rho_early gt 0) and (rho_early lt 0.3)
let rho = rho_early
end
print rho_early rho_late
let flat = $flat
print rho
if (rho gt 0) and (rho lt 1)
let fc_step_mhz = -ln(rho) / (2 * pi * 1e-08) / 1e6
print fc_step_mhz
* TONES
let n = floor(100000000 / (fc_step_mhz * 1e6) + 0.5)
if n lt 3
let n = 3
end
let high_hz = 100000000 / n
let low_hz = high_hz / 2
let settle = ceil(ln(0.001) / ln(rho))
if settle lt 8
let settle = 8
end
let t1 = 1e-09 + settle * 1e-08
let t2 = t1 + n * 1e-08
let t3 = t2 + n * 1e-08
alter @vstep[pwl] = [ 0 0 1 0 ]
alter @vhigh[sin] = [ 0 0.1 $&high_hz ]
alter @vlow[sin] = [ 0 0.1 $&low_hz ]
set high_hz = "$&high_hz"
set low_hz = "$&low_hz"
set flat = "$&flat"
set fc_step_mhz = "$&fc_step_mhz"
set t1 = "$&t1"
set t2 = "$&t2"
set t3 = "$&t3"
option reltol=0.001
tran 1e-09 $t3 0 1e-09
let high_hz = $high_hz
let low_hz = $low_hz
let flat = $flat
let fc_step_mhz = $fc_step_mhz
let t1 = $t1
let t2 = $t2
let t3 = $t3
let pi_sin = (v(vin) - v(cm)) * sin(2 * pi * high_hz * time)
let pi_cos = (v(vin) - v(cm)) * cos(2 * pi * high_hz * time)
let po_sin = (v(out) - v(cm)) * sin(2 * pi * high_hz * time)
let po_cos = (v(out) - v(cm)) * cos(2 * pi * high_hz * time)
meas tran i_sin_high integ pi_sin from=$&t1 to=$&t3
meas tran i_cos_high integ pi_cos from=$&t1 to=$&t3
meas tran o_sin_high integ po_sin from=$&t1 to=$&t3
meas tran o_cos_high integ po_cos from=$&t1 to=$&t3
let gain_high = sqrt(o_sin_high^2 + o_cos_high^2) / sqrt(i_sin_high^2 + i_cos_high^2)
let pi_sin = (v(vin) - v(cm)) * sin(2 * pi * low_hz * time)
let pi_cos = (v(vin) - v(cm)) * cos(2 * pi * low_hz * time)
let po_sin = (v(out) - v(cm)) * sin(2 * pi * low_hz * time)
let po_cos = (v(out) - v(cm)) * cos(2 * pi * low_hz * time)
meas tran i_sin_low integ pi_sin from=$&t1 to=$&t3
meas tran i_cos_low integ pi_cos from=$&t1 to=$&t3
meas tran o_sin_low integ po_sin from=$&t1 to=$&t3
meas tran o_cos_low integ po_cos from=$&t1 to=$&t3
let gain_low = sqrt(o_sin_low^2 + o_cos_low^2) / sqrt(i_sin_low^2 + i_cos_low^2)
let under_db = 20 * log10(flat / gain_high)
print high_hz gain_high gain_low under_db
if (under_db ge 1.5) and (under_db le 6) and (gain_low gt gain_high)
let fit_mhz = sqrt((gain_high^2 * high_hz^2 - gain_low^2 * low_hz^2) / (gain_low^2 - gain_high^2)) / 1e6
print fit_mhz
if abs(fit_mhz / fc_step_mhz - 1) le 0.3
if abs(fit_mhz / fc_step_mhz - 1) le 0.05
let fc_low_mhz = fit_mhz
print fc_low_mhz
else
* CONFIRMING TONE
let target = fit_mhz * 1e6
let best_error = 1e9
let best_p = 1
let best_q = 3
let q_last = floor(1.1 * 100000000 / target) + 1
if q_last lt 25
let q_last = 25
end
let q = 3
while q le q_last
let p = floor(target * q / 100000000 + 0.5)
if p ge 1
let off = abs(p * 100000000 / q / target - 1)
if off lt best_error
let best_error = off
let best_p = p
let best_q = q
end
end
let q = q + 1
end
let confirm_hz = best_p * 100000000 / best_q
let t4 = t1 + best_q * 1e-08
alter @vhigh[sin] = [ 0 0 100000000 ]
alter @vlow[sin] = [ 0 0 100000000 ]
alter @vconfirm[sin] = [ 0 0.1 $&confirm_hz ]
set confirm_hz = "$&confirm_hz"
set flat = "$&flat"
set t1 = "$&t1"
set t4 = "$&t4"
tran 1e-09 $t4 0 1e-09
let confirm_hz = $confirm_hz
let flat = $flat
let t1 = $t1
let t4 = $t4
let pi_sin = (v(vin) - v(cm)) * sin(2 * pi * confirm_hz * time)
let pi_cos = (v(vin) - v(cm)) * cos(2 * pi * confirm_hz * time)
let po_sin = (v(out) - v(cm)) * sin(2 * pi * confirm_hz * time)
let po_cos = (v(out) - v(cm)) * cos(2 * pi * confirm_hz * time)
meas tran i_sin_confirm integ pi_sin from=$&t1 to=$&t4
meas tran i_cos_confirm integ pi_cos from=$&t1 to=$&t4
meas tran o_sin_confirm integ po_sin from=$&t1 to=$&t4
meas tran o_cos_confirm integ po_cos from=$&t1 to=$&t4
let gain_confirm = sqrt(o_sin_confirm^2 + o_cos_confirm^2) / sqrt(i_sin_confirm^2 + i_cos_confirm^2)
let under_confirm_db = 20 * log10(flat / gain_confirm)
print confirm_hz gain_confirm under_confirm_db
if (under_confirm_db ge 1.5) and (under_confirm_db le 6)
let fc_low_mhz = confirm_hz / sqrt(10^(under_confirm_db / 10) - 1) / 1e6
print fc_low_mhz
else
echo "error: the confirming tone of low lies too far from the -3 dB point"
end
end
else
echo "error: the tones and the step of low disagree by more than 30 %"
end
else
echo "error: the high tone of low lies too far from the -3 dB point for a first-order fit"
end
else
echo "error: the step of low does not decay geometrically"
end
else
echo "error: the flat gain of low is not G within 0.5 dB, a false operating point"
end
else
echo "error: the output of low sits 0.3 V or more from mid-supply, a false operating point"
end
.endc
.end
