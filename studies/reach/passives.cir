Switched-2R integrator strings and trimmed C at one corner
.include corner.spice
.include network.spice
.include case.spice

.param vcm_level={vdd/2} probe_volts=10m
.csparam probe_volts={probe_volts}

* COMMON MODE
vcm vcm 0 {vcm_level}

* RESISTOR STRINGS
vr1in r1in 0 {vcm_level+probe_volts}
xr1in r1in vcm string_r1in
vr1fb r1fb 0 {vcm_level+probe_volts}
xr1fb r1fb vcm string_r1fb
vr2in r2in 0 {vcm_level+probe_volts}
xr2in r2in vcm string_r2in
vr2fb r2fb 0 {vcm_level+probe_volts}
xr2fb r2fb vcm string_r2fb

* TRIMMED C
* The top plate is driven, as vg is in the integrator, and the bottom plate sits at the common mode.
vc_set c_set 0 dc {vcm_level} ac 1
xc_set c_set vcm trim_bank code={code_set}
vc_clear c_clear 0 dc {vcm_level} ac 1
xc_clear c_clear vcm trim_bank code={code_clear}
vc_nominal c_nominal 0 dc {vcm_level} ac 1
xc_nominal c_nominal vcm trim_bank code={code_nominal}

.control
set num_threads=1

op
let r1in = probe_volts/(-i(vr1in))
let r1fb = probe_volts/(-i(vr1fb))
let r2in = probe_volts/(-i(vr2in))
let r2fb = probe_volts/(-i(vr2fb))
print r1in
print r1fb
print r2in
print r2fb

ac lin 1 1meg 1meg
let c_set = real(abs(imag(i(vc_set)))/(2*pi*frequency))
let c_clear = real(abs(imag(i(vc_clear)))/(2*pi*frequency))
let c_nominal = real(abs(imag(i(vc_nominal)))/(2*pi*frequency))
print c_set
print c_clear
print c_nominal
.endc

.end
