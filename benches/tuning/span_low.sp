* written by atisr emit from designs/sw2r.tcl
* cutoff of the Switched-2R integrator, span_low: m = 0.2, trim code 6
.option reltol=0.001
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
.nodeset v(out)={vdd/2} v(xdut.vg)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2}
.nodeset v(xdut.xamp.pgate)={vdd-0.7} v(xdut.xamp.ngate)=0.8 v(xdut.xamp.diode)={vdd-1.2} v(xdut.xamp.tail)=0.15
.option gminsteps=0
vunit unit 0 pulse(0 1 1e-09 2e-11 2e-11 4.98e-09 1e-08)
vlow vin tone 0 sin(0 0.2 5000000)
vhigh tone cm 0 sin(0 0.2 20000000)
.control
set num_threads=1
alter @vunit[pulse] = [ 0 1 1e-09 2e-11 2e-11 1.98e-09 1e-08 ]
alter vbit0 dc=0
alter vbit1 dc=1
alter vbit2 dc=1
alter vbit3 dc=0
tran 1e-09 6e-07 0 1e-09
let vi = v(vin) - v(cm)
let vo = v(out) - v(cm)
let pi_sin = vi * sin(2 * pi * 5000000 * time)
let po_sin = vo * sin(2 * pi * 5000000 * time)
let pi_cos = vi * cos(2 * pi * 5000000 * time)
let po_cos = vo * cos(2 * pi * 5000000 * time)
meas tran i_sin_a integ pi_sin from=2e-07 to=4e-07
meas tran i_cos_a integ pi_cos from=2e-07 to=4e-07
meas tran o_sin_a integ po_sin from=2e-07 to=4e-07
meas tran o_cos_a integ po_cos from=2e-07 to=4e-07
let low_a = sqrt(o_sin_a^2 + o_cos_a^2) / sqrt(i_sin_a^2 + i_cos_a^2)
meas tran i_sin_b integ pi_sin from=4e-07 to=6e-07
meas tran i_cos_b integ pi_cos from=4e-07 to=6e-07
meas tran o_sin_b integ po_sin from=4e-07 to=6e-07
meas tran o_cos_b integ po_cos from=4e-07 to=6e-07
let low_b = sqrt(o_sin_b^2 + o_cos_b^2) / sqrt(i_sin_b^2 + i_cos_b^2)
let low_gain = sqrt((o_sin_a + o_sin_b)^2 + (o_cos_a + o_cos_b)^2) / sqrt((i_sin_a + i_sin_b)^2 + (i_cos_a + i_cos_b)^2)
let low_input = sqrt((i_sin_a + i_sin_b)^2 + (i_cos_a + i_cos_b)^2) / 4e-08
let pi_sin = vi * sin(2 * pi * 20000000 * time)
let po_sin = vo * sin(2 * pi * 20000000 * time)
let pi_cos = vi * cos(2 * pi * 20000000 * time)
let po_cos = vo * cos(2 * pi * 20000000 * time)
meas tran i_sin_a integ pi_sin from=2e-07 to=4e-07
meas tran i_cos_a integ pi_cos from=2e-07 to=4e-07
meas tran o_sin_a integ po_sin from=2e-07 to=4e-07
meas tran o_cos_a integ po_cos from=2e-07 to=4e-07
let high_a = sqrt(o_sin_a^2 + o_cos_a^2) / sqrt(i_sin_a^2 + i_cos_a^2)
meas tran i_sin_b integ pi_sin from=4e-07 to=6e-07
meas tran i_cos_b integ pi_cos from=4e-07 to=6e-07
meas tran o_sin_b integ po_sin from=4e-07 to=6e-07
meas tran o_cos_b integ po_cos from=4e-07 to=6e-07
let high_b = sqrt(o_sin_b^2 + o_cos_b^2) / sqrt(i_sin_b^2 + i_cos_b^2)
let high_gain = sqrt((o_sin_a + o_sin_b)^2 + (o_cos_a + o_cos_b)^2) / sqrt((i_sin_a + i_sin_b)^2 + (i_cos_a + i_cos_b)^2)
let high_input = sqrt((i_sin_a + i_sin_b)^2 + (i_cos_a + i_cos_b)^2) / 4e-08
meas tran mean_a integ vo from=2e-07 to=4e-07
meas tran mean_b integ vo from=4e-07 to=6e-07
let missing = (abs(low_input - 1) gt 0.01) or (abs(high_input - 1) gt 0.01)
let unsettled = (abs(low_b - low_a) gt 0.015 * low_gain) or (abs(high_b - high_a) gt 0.015 * high_gain) or (abs(mean_b - mean_a) gt 3.76991118e-09 * low_gain)
let ratio = (low_gain / high_gain)^2
let square = (20000000^2 - ratio * 5000000^2) / (ratio - 1)
if missing
print low_input high_input
echo "error: the input of span_low lacks a tone"
else
if unsettled
print low_a low_b high_a high_b mean_a mean_b
echo "error: the gains of span_low have not settled"
else
if (ratio le 1) or (square le 0)
echo "error: the gains of span_low fit no first-order low-pass"
else
let fc_span_low_mhz = sqrt(square) / 1e6
print low_gain high_gain fc_span_low_mhz
end
end
end
.endc
.end
