* written by atisr emit from designs/sw2r.tcl
* time constants tau1 and tau2 of the Switched-2R integrator, clock held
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
rload out cm 10000.0
cload out cm 1e-12
.nodeset v(out)={vdd/2} v(xdut.vg)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2} v(xdut.top0)={vdd/2} v(xdut.top1)={vdd/2} v(xdut.top2)={vdd/2} v(xdut.top3)={vdd/2} v(xdut.xamp.pgate)={vdd-0.7} v(xdut.xamp.ngate)=0.8 v(xdut.xamp.diode)={vdd-1.2} v(xdut.xamp.tail)=0.15
vunit unit 0 dc 1
vsignal vin cm dc 0 ac 1
.control
set num_threads=1
alter vbit0 dc=0
alter vbit1 dc=1
alter vbit2 dc=1
alter vbit3 dc=0
* clock held high
alter vunit dc=1
option rshunt=1e+12 gminsteps=0
op
let started = v(out) + v(xdut.vg) + v(xdut.x1) + v(xdut.x2) + v(xdut.top0) + v(xdut.top1) + v(xdut.top2) + v(xdut.top3) + v(xdut.xamp.pgate) + v(xdut.xamp.ngate) + v(xdut.xamp.diode) + v(xdut.xamp.tail)
let level1 = v(out) - v(cm)
if abs(level1) lt 0.3
let retried1 = 0
else
option gminsteps=1
op
let retried1 = 1
end
set retried1 = "$&retried1"
let level1 = v(out) - v(cm)
set level1 = "$&level1"
ac dec 200 100000 1e+09
let gain_db = db(v(out))
meas ac flat_db find gain_db at=100000
let corner_db = flat_db - 3.0103
meas ac f3db when gain_db=corner_db
let tau1_ns = 1e9 / (2 * pi * f3db)
set flat1 = "$&flat_db"
set tau1 = "$&tau1_ns"
destroy all
* clock held low
alter vunit dc=0
option rshunt=1e+12 gminsteps=0
op
let started = v(out) + v(xdut.vg) + v(xdut.x1) + v(xdut.x2) + v(xdut.top0) + v(xdut.top1) + v(xdut.top2) + v(xdut.top3) + v(xdut.xamp.pgate) + v(xdut.xamp.ngate) + v(xdut.xamp.diode) + v(xdut.xamp.tail)
let level2 = v(out) - v(cm)
if abs(level2) lt 0.3
let retried2 = 0
else
option gminsteps=1
op
let retried2 = 1
end
set retried2 = "$&retried2"
let level2 = v(out) - v(cm)
set level2 = "$&level2"
ac dec 200 100000 1e+09
let gain_db = db(v(out))
meas ac flat_db find gain_db at=100000
let corner_db = flat_db - 3.0103
meas ac f3db when gain_db=corner_db
let tau2_ns = 1e9 / (2 * pi * f3db)
set flat2 = "$&flat_db"
set tau2 = "$&tau2_ns"
destroy all
* FIGURES
let level1 = $level1
let flat1 = $flat1
let retried1 = $retried1
let level2 = $level2
let flat2 = $flat2
let retried2 = $retried2
print level1 level2 flat1 flat2 retried1 retried2
if (abs(level1) lt 0.3) and (abs(level2) lt 0.3)
if (abs(flat1 - (-6.02059991)) le 0.5) and (abs(flat2 - (-6.02059991)) le 0.5)
let tau1_ns = $tau1
let tau2_ns = $tau2
let tau_ratio = tau1_ns / tau2_ns
print tau1_ns tau2_ns tau_ratio
else
echo "error: the gain with the clock held is not G within 0.5 dB, a false operating point"
end
else
echo "error: the output sits 0.3 V or more from mid-supply with the clock held, a false operating point"
end
.endc
.end
