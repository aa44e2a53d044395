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
.nodeset v(out)={vdd/2} v(xdut.vg)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2}
.nodeset v(xdut.xamp.pgate)={vdd-0.7} v(xdut.xamp.ngate)=0.8 v(xdut.xamp.diode)={vdd-1.2} v(xdut.xamp.tail)=0.15
.option gminsteps=0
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
ac dec 200 100000 1e+09
let gain_db = db(v(out))
meas ac flat_db find gain_db at=100000
if abs(flat_db - -1.93820026) gt 0.5
echo "error: the gain with the clock held high is not G, a false operating point"
end
let corner_db = flat_db - 3.0103
meas ac f3db when gain_db=corner_db
let tau1_ns = 1e9 / (2 * pi * f3db)
print tau1_ns
set tau1 = "$&tau1_ns"
destroy all
* clock held low
alter vunit dc=0
ac dec 200 100000 1e+09
let gain_db = db(v(out))
meas ac flat_db find gain_db at=100000
if abs(flat_db - -1.93820026) gt 0.5
echo "error: the gain with the clock held low is not G, a false operating point"
end
let corner_db = flat_db - 3.0103
meas ac f3db when gain_db=corner_db
let tau2_ns = 1e9 / (2 * pi * f3db)
print tau2_ns
set tau2 = "$&tau2_ns"
destroy all
let tau_ratio = $tau1 / $tau2
print tau_ratio
.endc
.end
